delay generator settling: each code held for two frames
* the main delay is read in the frame right after the code is latched and in the next one,
* whose difference is the settling error; codes 0 to 112 in steps of 16 and 127

.include $ROOT/spice/ft_vsdg.spice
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

* ramp bias from the pump's V-to-I converter, pump idle, vctrl near lock for the supply
Vctl ctls 0 {0.76 + (1.8 - vdd) * 0.4}
Rctl ctls vctrl 1k
Vidle idle 0 0
Xcp vdd 0 pwr pwrb idle idle idle idle ibcp vgr vcr vctrl ft_cp

* frames of 20 ns: ra at 2 ns, rb at 12 ns, reset at 17 and 27 ns, lat high from 17 to 21 ns
Vra ras 0 pwl(0 0 2n 0 2.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd} 37n {vdd} 37.1n 0
+ 42n 0 42.1n {vdd} 57n {vdd} 57.1n 0 62n 0 62.1n {vdd} 77n {vdd} 77.1n 0 82n 0 82.1n {vdd}
+ 97n {vdd} 97.1n 0 102n 0 102.1n {vdd} 117n {vdd} 117.1n 0 122n 0 122.1n {vdd} 137n {vdd}
+ 137.1n 0 142n 0 142.1n {vdd} 157n {vdd} 157.1n 0 162n 0 162.1n {vdd} 177n {vdd} 177.1n 0
+ 182n 0 182.1n {vdd} 197n {vdd} 197.1n 0 202n 0 202.1n {vdd} 217n {vdd} 217.1n 0 222n 0
+ 222.1n {vdd} 237n {vdd} 237.1n 0 242n 0 242.1n {vdd} 257n {vdd} 257.1n 0 262n 0
+ 262.1n {vdd} 277n {vdd} 277.1n 0 282n 0 282.1n {vdd} 297n {vdd} 297.1n 0 302n 0
+ 302.1n {vdd} 317n {vdd} 317.1n 0 322n 0 322.1n {vdd} 337n {vdd} 337.1n 0 342n 0
+ 342.1n {vdd} 357n {vdd} 357.1n 0)
Rra ras ra 50
Vrb rbs 0 pwl(0 0 12n 0 12.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 47n {vdd} 47.1n 0
+ 52n 0 52.1n {vdd} 67n {vdd} 67.1n 0 72n 0 72.1n {vdd} 87n {vdd} 87.1n 0 92n 0 92.1n {vdd}
+ 107n {vdd} 107.1n 0 112n 0 112.1n {vdd} 127n {vdd} 127.1n 0 132n 0 132.1n {vdd} 147n {vdd}
+ 147.1n 0 152n 0 152.1n {vdd} 167n {vdd} 167.1n 0 172n 0 172.1n {vdd} 187n {vdd} 187.1n 0
+ 192n 0 192.1n {vdd} 207n {vdd} 207.1n 0 212n 0 212.1n {vdd} 227n {vdd} 227.1n 0 232n 0
+ 232.1n {vdd} 247n {vdd} 247.1n 0 252n 0 252.1n {vdd} 267n {vdd} 267.1n 0 272n 0
+ 272.1n {vdd} 287n {vdd} 287.1n 0 292n 0 292.1n {vdd} 307n {vdd} 307.1n 0 312n 0
+ 312.1n {vdd} 327n {vdd} 327.1n 0 332n 0 332.1n {vdd} 347n {vdd} 347.1n 0 352n 0
+ 352.1n {vdd} 367n {vdd} 367.1n 0)
Rrb rbs rb 50
Vlat lats 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 17n 0 17.1n {vdd} 21n {vdd} 21.1n 0 37n 0
+ 37.1n {vdd} 41n {vdd} 41.1n 0 57n 0 57.1n {vdd} 61n {vdd} 61.1n 0 77n 0 77.1n {vdd}
+ 81n {vdd} 81.1n 0 97n 0 97.1n {vdd} 101n {vdd} 101.1n 0 117n 0 117.1n {vdd} 121n {vdd}
+ 121.1n 0 137n 0 137.1n {vdd} 141n {vdd} 141.1n 0 157n 0 157.1n {vdd} 161n {vdd} 161.1n 0
+ 177n 0 177.1n {vdd} 181n {vdd} 181.1n 0 197n 0 197.1n {vdd} 201n {vdd} 201.1n 0 217n 0
+ 217.1n {vdd} 221n {vdd} 221.1n 0 237n 0 237.1n {vdd} 241n {vdd} 241.1n 0 257n 0
+ 257.1n {vdd} 261n {vdd} 261.1n 0 277n 0 277.1n {vdd} 281n {vdd} 281.1n 0 297n 0
+ 297.1n {vdd} 301n {vdd} 301.1n 0 317n 0 317.1n {vdd} 321n {vdd} 321.1n 0 337n 0
+ 337.1n {vdd} 341n {vdd} 341.1n 0 357n 0 357.1n {vdd} 361n {vdd} 361.1n 0)
Rlat lats lat 50
Vd0 ds0 0 pwl(0 0 36.5n 0 36.6n 0 76.5n 0 76.6n 0 116.5n 0 116.6n 0 156.5n 0 156.6n 0
+ 196.5n 0 196.6n 0 236.5n 0 236.6n 0 276.5n 0 276.6n 0 316.5n 0 316.6n {vdd})
Rd0 ds0 d0 500
Vd1 ds1 0 pwl(0 0 36.5n 0 36.6n 0 76.5n 0 76.6n 0 116.5n 0 116.6n 0 156.5n 0 156.6n 0
+ 196.5n 0 196.6n 0 236.5n 0 236.6n 0 276.5n 0 276.6n 0 316.5n 0 316.6n {vdd})
Rd1 ds1 d1 500
Vd2 ds2 0 pwl(0 0 36.5n 0 36.6n 0 76.5n 0 76.6n 0 116.5n 0 116.6n 0 156.5n 0 156.6n 0
+ 196.5n 0 196.6n 0 236.5n 0 236.6n 0 276.5n 0 276.6n 0 316.5n 0 316.6n {vdd})
Rd2 ds2 d2 500
Vd3 ds3 0 pwl(0 0 36.5n 0 36.6n 0 76.5n 0 76.6n 0 116.5n 0 116.6n 0 156.5n 0 156.6n 0
+ 196.5n 0 196.6n 0 236.5n 0 236.6n 0 276.5n 0 276.6n 0 316.5n 0 316.6n {vdd})
Rd3 ds3 d3 500
Vd4 ds4 0 pwl(0 0 36.5n 0 36.6n {vdd} 76.5n {vdd} 76.6n 0 116.5n 0 116.6n {vdd} 156.5n {vdd}
+ 156.6n 0 196.5n 0 196.6n {vdd} 236.5n {vdd} 236.6n 0 276.5n 0 276.6n {vdd} 316.5n {vdd}
+ 316.6n {vdd})
Rd4 ds4 d4 500
Vd5 ds5 0 pwl(0 0 36.5n 0 36.6n 0 76.5n 0 76.6n {vdd} 116.5n {vdd} 116.6n {vdd} 156.5n {vdd}
+ 156.6n 0 196.5n 0 196.6n 0 236.5n 0 236.6n {vdd} 276.5n {vdd} 276.6n {vdd} 316.5n {vdd}
+ 316.6n {vdd})
Rd5 ds5 d5 500
Vd6 ds6 0 pwl(0 0 36.5n 0 36.6n 0 76.5n 0 76.6n 0 116.5n 0 116.6n 0 156.5n 0 156.6n {vdd}
+ 196.5n {vdd} 196.6n {vdd} 236.5n {vdd} 236.6n {vdd} 276.5n {vdd} 276.6n {vdd} 316.5n {vdd}
+ 316.6n {vdd})
Rd6 ds6 d6 500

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

.save v(ra) v(tck)

.control
set num_threads=1
tran 100p 364n
let half = vsup / 2
let nf = 18
let dly = vector(nf)
let good = 0
let k = 0
while k < nf
  let n = k + 1
  let tr = -1
  let tm = -1
  meas tran tr when v(ra) = $&half rise=$&n
  meas tran tm when v(tck) = $&half rise=$&n
  if tr > 0 & tm > tr & tm < tr + 15n
    let dly[k] = tm - tr
    let good = good + 1
  end
  let k = k + 1
end
if good = nf
  let first = vector(9)
  let settled = vector(9)
  let codes = vector(9) * 16
  let codes[8] = 127
  let j = 0
  while j < 9
    let first[j] = dly[2 * j]
    let settled[j] = dly[2 * j + 1]
    let j = j + 1
  end
  let step = (settled[8] - settled[0]) / 127
  let worst = vecmax(abs(first - settled)) / step
  let fit = settled[0] + codes * step
  let inl = vecmax(abs(settled - fit)) / step
  let stepps = step * 1e12
  print first settled
  echo "first_frame_lsb = $&worst"
  echo "settled_inl_lsb = $&inl"
  echo "step_ps = $&stepps"
end
.endc
.end
