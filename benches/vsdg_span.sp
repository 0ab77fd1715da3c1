delay generator span from the replicas' match
* ramps A and B start together; where A - B is one period, the main span is that period
* plus the main delay less A's at code 127, less the main delay less B's at code 0

.csparam vsup = {vdd}

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vpwrb pwrb 0 0

* bias from a pfet_01v8 mirror
Iref mirror 0 10u
Xmin mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmout ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vfp ibfp 0 0.6
Vfr ibfr 0 0.6
Xbias vdd 0 ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias

* ramp bias from the pump's V-to-I converter, pump idle, vctrl set by the bench
Vctl ctls 0 0.8
Rctl ctls vctrl 1k
Vidle idle 0 0
Xcp vdd 0 pwr pwrb idle idle idle idle ibcp vgr vcr vctrl ft_cp

* both ramps released at 2 ns and 37 ns through 50 ohm; code 0 in the first frame and
* code 127 in the second, loaded while lat is high and left 16 ns to settle, as the
* sequencer discards the frame after a change of delay code
Vra ras 0 pwl(0 0 2n 0 2.1n {vdd} 20n {vdd} 20.1n 0 37n 0 37.1n {vdd})
Rra ras ra 50
Vrb rbs 0 pwl(0 0 2n 0 2.1n {vdd} 20n {vdd} 20.1n 0 37n 0 37.1n {vdd})
Rrb rbs rb 50
Vlat lats 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 17n 0 17.1n {vdd} 21n {vdd} 21.1n 0)
Rlat lats lat 50
Vcode codes 0 pwl(0 0 16.5n 0 16.6n {vdd})
Rd0 codes d0 500
Rd1 codes d1 500
Rd2 codes d2 500
Rd3 codes d3 500
Rd4 codes d4 500
Rd5 codes d5 500
Rd6 codes d6 500

* the cells of ft_vsdg wired as there, so that every group keeps its one mismatch draw
Xrampm vdd 0 vgr vcr ra rampm ft_ramp
Xrampa vdd 0 vgr vcr ra rampa ft_ramp
Xrampb vdd 0 vgr vcr rb rampb ft_ramp
Xrampd vdd 0 vdd vdd rb rampd ft_ramp
Xidac vdd 0 pwr lat d0 d1 d2 d3 d4 d5 d6 vbu vbc vbp vcp vth ft_idac
Xiref vdd 0 vbu vbc vbp vcp vtha vthb ft_iref
Xcompm vdd 0 pwrb rampm vth vbp vbn vcn tck ft_ctcomp
Xcompa vdd 0 pwrb rampa vtha vbp vbn vcn fa ft_ctcomp
Xcompb vdd 0 pwrb rampb vthb vbp vbn vcn fb ft_ctcomp

* next stages: latch clock on tck, pfd inputs on fa and fb
Xl1 0 tck 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl2 vdd tck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xla1 0 fa 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xla2 vdd fa vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlb1 0 fb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlb2 vdd fb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwtck tck 0 15f
Cwfa fa 0 10f
Cwfb fb 0 10f

.save v(ra) v(rb) v(tck) v(fa) v(fb)

.control
set num_threads=1
* the main delay less A's at code 127 and less B's at code 0, each from one frame, give the
* span as one period plus their difference, scaled to the lock current by A - B
let vc = 0.76 + (1.8 - vsup) * 0.4
alter vctl dc = $&vc
tran 100p 55n
let half = vsup / 2
meas tran ra1 when v(ra) = $&half rise=1
meas tran ra2 when v(ra) = $&half rise=2
meas tran tm0 when v(tck) = $&half rise=1
meas tran tb when v(fb) = $&half rise=1
meas tran ta when v(fa) = $&half rise=1
meas tran tm127 when v(tck) = $&half rise=2
meas tran ta2 when v(fa) = $&half rise=2
if tm0 > ra1 & tb > ra1 & ta > tb & ta < ra2 & tm127 > ra2 & ta2 > ra2
  let ka = ta - tb
  let d0 = tm0 - tb
  let d127 = tm127 - ta2
  let span = 10n + (d127 - d0) * 10n / ka
  let error = 100 * (span / (10n * 127 / 128) - 1)
  let error_abs = abs(error)
  let span_ns = span * 1e9
  let ka_ns = ka * 1e9
  echo "a_less_b_ns = $&ka_ns"
  echo "span_ns = $&span_ns"
  echo "span_error_pct = $&error_abs"
  echo "span_error_signed_pct = $&error"
end
.endc
.end
