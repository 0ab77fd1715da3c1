ct comparator delay against threshold, driven by ft_ramp
* vctrl is set in three short passes for 50 mV/ns on the ramp node; the threshold sits
* behind the 10 kohm that ft_idac presents

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vpwrb pwrb 0 0
Iref pd 0 10u
Xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpm ibias pd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vfp ibfp 0 0.6
Vfr ibfr 0 0.6
Xbias vdd 0 ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias

* ramp bias from the pump's V-to-I converter, pump idle, vctrl set by the bench
Vctl ctls 0 0.8
Rctl ctls vctrl 1k
Vidle idle 0 0
Xcp vdd 0 pwr pwrb idle idle idle idle ibcp vgr vcr vctrl ft_cp

* ramp released at 1 ns through 50 ohm
Vrel rels 0 pulse(0 {vdd} 1n 100p 100p 40n 80n)
Rrel rels rel 50
Xramp vdd 0 vgr vcr rel inp ft_ramp
Cwramp inp 0 15f

* threshold
Vth ts 0 0.08
Xrth ts inm 0 sky130_fd_pr__res_high_po W=0.69 L=20
Cwth inm 0 20f

Xdut vdd 0 pwrb inp inm vbp vbn vcn out ft_ctcomp

* latch clock load
Xl1 0 out 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl2 vdd out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl3 vdd out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwout out 0 5f

.save v(inp) v(inm) v(out) v(vdd)

.control
set num_threads=1

* vctrl for 50 mV/ns between 2 and 7 ns after release, by false position (Illinois),
* because the slope saturates above lock and a plain secant overshoots
alter vth dc = 0.9
let lo = 0.6
let hi = 1.1
let slo = 0
let shi = 0
let side = 0
let slope = 0
let vctl = 0
let ok = 1
let j = 0
while j < 8
  if j = 0
    let const.vctl = lo
  end
  if j = 1
    let const.vctl = hi
  end
  if j > 1
    let const.vctl = (lo * (shi - 5e7) - hi * (slo - 5e7)) / (shi - slo)
  end
  alter vctl dc = $&vctl
  tran 10p 8n
  meas tran va find v(inp) at=3n
  meas tran vb find v(inp) at=8n
  let const.slope = (vb - va) / 5n
  destroy all
  if j = 0
    let const.slo = slope
  end
  if j = 1
    let const.shi = slope
  end
  if j > 1
    if slope < 5e7
      let const.lo = vctl
      let const.slo = slope
      if side = -1
        let const.shi = (shi - 5e7) / 2 + 5e7
      end
      let const.side = -1
    else
      let const.hi = vctl
      let const.shi = slope
      if side = 1
        let const.slo = (slo - 5e7) / 2 + 5e7
      end
      let const.side = 1
    end
  end
  let j = j + 1
end
if slo > 5e7 | shi < 5e7
  let ok = 0
end
let slope = slope * 1e-6
alter vctl dc = $&vctl

let nth = 17
let thr = vector(17) * 0.04 + 0.08
let thr[16] = 0.70
let dly = vector(17) * 0
let good = 0
let k = 0
while k < nth
  let v = thr[k]
  alter vth dc = $&v
  let tstop = 5n + v / 5e7
  tran 2p $&tstop
  let half = v(vdd)[0] / 2
  let tin = -1
  let tout = -1
  meas tran tin when v(inp) = $&v rise=1
  meas tran tout when v(out) = $&half rise=1
  if tin > 0
    if tout > tin
      let const.dly[k] = tout - tin
      let const.good = const.good + 1
    end
  end
  destroy all
  let k = k + 1
end
if good = nth & ok = 1 & abs(slope - 50) < 1
  let spread = (vecmax(dly) - vecmin(dly)) * 1e12
  let mean = mean(dly) * 1e9
  print dly
  echo "spread_ps = $&spread"
  echo "delay_ns = $&mean"
  echo "slope_mv_ns = $&slope"
end
.endc
.end
