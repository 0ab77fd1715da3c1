fretrace restarted capture, whole macro on transistors with the sequencer in d_cosim

* dc probe at 140.5 LSB, so the ideal transition code is 141
.param vrefm_dc=0.2 vspan=0.2 probe_lsb=140.5
.param vprobe_dc={vrefm_dc + probe_lsb*vspan/256}

* en falls four codes into the first sweep and rises 0.3 us later
.param t_drop=1.8u t_back=2.1u
.csparam t_back={t_back}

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
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd} {t_drop} {vdd} {t_drop+0.1n} 0 {t_back} 0 {t_back+0.1n} {vdd})
ren en_src en 50

* references and probe through 50 ohm
vrefp vrefp_src 0 {vrefm_dc + vspan}
rrefp vrefp_src vrefp 50
vrefm vrefm_src 0 {vrefm_dc}
rrefm vrefm_src vrefm 50
vprobe probe_src 0 {vprobe_dc}
rprobe probe_src probe 50

.include $ROOT/benches/capture_macro.inc

.control
set num_threads=1
* keep trtol at 7: the bridges would otherwise drop it to 1 for the whole circuit and add about 40% to the time points
set xtrtol=7
save vdd en fclk run cmp done ready q0 q1 q2 q3 q4 q5 q6 q7 xcore.vctrl
let probe = 140.5
let tstep = 100p*step_scale

* the restarted capture ends with done, one frame after the last ready
stop when v(done) > 1.4
tran $&tstep 6u
let half = v(vdd)[0] / 2
let back = t_back

* no ready before the power-down, one after the restart
meas tran ready_before max v(ready) from=0 to=$&back
let early_ready = ready_before gt half
meas tran ready_edge when v(ready)=$&half rise=1 from=$&back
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
let restart_error_lsb = abs(transition - probe)
let ready_us = ready_edge * 1e6
echo "transition_code = $&transition"
echo "ready_us = $&ready_us"
echo "early_ready = $&early_ready"
echo "restart_error_lsb = $&restart_error_lsb"
.endc

.end
