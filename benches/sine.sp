fretrace sine capture, whole macro on transistors with the sequencer in d_cosim

* the crest sits at 140.5 LSB, so the ideal transition code is 141
.param vrefm_dc=0.2 vspan=0.2 crest_lsb=140.5 amplitude=0.03
.param vcrest={vrefm_dc + crest_lsb*vspan/256}

* largest time step, halved in the convergence run
.param step_scale=1
.csparam step_scale={step_scale}

.include $ROOT/spice/ft_core.spice

.options klu
* The latch's regeneration nodes hold a few fC, below the default chgtol of 1e-14 C, so the step
* control would let a step run through the regeneration and the integration error pick the bit.
* Device bypass trims part of the cost of the smaller bound; the run still takes about 9 to 10 CPU
* minutes a corner (doc/notes/transient-step.md).
.options chgtol=1e-15 bypass=1

vdd vdd 0 {vdd}
vss vss 0 0

* 100 MHz clock and enable through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_src en 50

* references and probe through 50 ohm
vrefp vrefp_src 0 {vrefm_dc + vspan}
rrefp vrefp_src vrefp 50
vrefm vrefm_src 0 {vrefm_dc}
rrefm vrefm_src vrefm 50
vprobe probe_src 0 sin({vcrest - amplitude} {amplitude} 100meg 0 0 0)
rprobe probe_src probe 50

.include $ROOT/benches/capture_macro.inc

.control
set num_threads=1
* keep trtol at 7: the bridges would otherwise drop it to 1 for the whole circuit and add about 40% to the time points
set xtrtol=7
save vdd fclk run cmp done ready q0 q1 q2 q3 q4 q5 q6 q7 xcore.fa xcore.fb xcore.tck xcore.vctrl
let code = 37
let crest = 140.5

* place the crest at the sampling instant of the code, from replica B's edge once locked
let tstep = 100p*step_scale
stop when time = 1.64u
tran $&tstep 2.3u
let half = v(vdd)[0] / 2
meas tran fb_edge when v(xcore.fb)=$&half rise=last from=1.50u to=1.64u
meas tran fa_edge when v(xcore.fa)=$&half rise=last from=1.50u to=1.64u
let lock_error_ps = (fa_edge - fb_edge) * 1e12
let sample_time = fb_edge - 10n + code * 78.125p
let phase = 90 - 360 * 100e6 * sample_time
let phase = phase - 360 * floor(phase / 360)
let sine = @vprobe[sin]
let offset = sine[0]
let amplitude = sine[1]
alter @vprobe[sin] = [ $&offset $&amplitude 100meg 0 0 $&phase ]

* the capture ends with done, one frame after the last ready
stop when v(done) > 1.4
resume

* the transition code, read while ready is high
meas tran ready_edge when v(ready)=$&half rise=1 from=1.64u
meas tran done_edge when v(done)=$&half rise=1 from=1.64u
let middle = ready_edge + 10n
meas tran b0 find v(q0) at=$&middle
meas tran b1 find v(q1) at=$&middle
meas tran b2 find v(q2) at=$&middle
meas tran b3 find v(q3) at=$&middle
meas tran b4 find v(q4) at=$&middle
meas tran b5 find v(q5) at=$&middle
meas tran b6 find v(q6) at=$&middle
meas tran b7 find v(q7) at=$&middle
let transition = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half)
let crest_error_lsb = abs(transition - crest)
let ready_us = ready_edge * 1e6
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(xcore.fa) v(xcore.fb) v(xcore.tck) v(xcore.vctrl) v(fclk) v(cmp) v(ready)
echo "transition_code = $&transition"
echo "lock_error_ps = $&lock_error_ps"
echo "ready_us = $&ready_us"
echo "crest_error_lsb = $&crest_error_lsb"
.endc

.end
