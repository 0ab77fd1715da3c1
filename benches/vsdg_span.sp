delay generator span from the replicas' match
* ramps A and B start together, so A - B and the main delay from code 0 to 127 both scale
* with the inverse ramp current; two currents give the main span where A - B is one period

.include $ROOT/spice/ft_vsdg.spice
.include $ROOT/build/netlist/ft_bias.spice
.include $ROOT/build/netlist/ft_cp.spice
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

* both ramps released at 2 ns and 32 ns through 50 ohm; code 127 in the first frame and
* code 0 in the second, loaded while lat is high
Vra ras 0 pulse(0 {vdd} 2n 100p 100p 25n 30n)
Rra ras ra 50
Vrb rbs 0 pulse(0 {vdd} 2n 100p 100p 25n 30n)
Rrb rbs rb 50
Vlat lats 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 27.5n 0 27.6n {vdd} 31.5n {vdd} 31.6n 0)
Rlat lats lat 50
Vcode codes 0 pwl(0 {vdd} 27n {vdd} 27.1n 0)
Rd0 codes d0 500
Rd1 codes d1 500
Rd2 codes d2 500
Rd3 codes d3 500
Rd4 codes d4 500
Rd5 codes d5 500
Rd6 codes d6 500

Xvsdg vdd 0 pwr pwrb ra rb lat d0 d1 d2 d3 d4 d5 d6 vgr vcr tck fa fb vbn vcn vbp vcp vbu vbc ft_vsdg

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
* vctrl guesses near lock for the supply of each corner
let vc = vector(2)
let vc[0] = 0.78 + (1.8 - vsup) * 0.4
let vc[1] = vc[0] + 0.06
let ka = vector(2)
let km = vector(2)
let good = 0
let j = 0
while j < 2
  let v = vc[j]
  alter vctl dc = $&v
  tran 20p 60n
  let half = vsup / 2
  meas tran ra1 when v(ra) = $&half rise=1
  meas tran ra2 when v(ra) = $&half rise=2
  meas tran rb1 when v(rb) = $&half rise=1
  meas tran tck1 when v(tck) = $&half rise=1
  meas tran tck2 when v(tck) = $&half rise=2
  meas tran fa1 when v(fa) = $&half rise=1
  meas tran fb1 when v(fb) = $&half rise=1
  if tck1 > ra1 & tck1 < ra2 & tck2 > ra2 & fa1 > fb1 & fa1 < ra2
    let const.ka[j] = (fa1 - ra1) - (fb1 - rb1)
    let const.km[j] = (tck1 - ra1) - (tck2 - ra2)
    let const.good = const.good + 1
  end
  destroy all
  let j = j + 1
end
if good = 2
  let span = km[0] + (10n - ka[0]) * (km[1] - km[0]) / (ka[1] - ka[0])
  let error = 100 * (span / (10n * 127 / 128) - 1)
  let error_abs = abs(error)
  let span_ns = span * 1e9
  let ka_ns = ka * 1e9
  print ka_ns
  echo "span_ns = $&span_ns"
  echo "span_error_pct = $&error_abs"
  echo "span_error_signed_pct = $&error"
end
.endc
.end
