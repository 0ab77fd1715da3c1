unit line thresholds of ft_idac and ft_iref at the timing bench's codes
* operating points with the code latch transparent; INL is the endpoint fit of the main
* threshold over codes 0 to 120 in steps of 8 and 127, in LSB of the threshold step

.csparam vsup = {vdd}

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vpwrb pwrb 0 0

* bias from a pfet_01v8 mirror
Iref mirror 0 10u
Xmin mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmout ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcp ibcp 0 0.6
Vfp ibfp 0 0.6
Vfr ibfr 0 0.6
Xbias vdd 0 ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias

* code latch transparent
Vlat lats 0 {vdd}
Rlat lats lat 50
Vd0 ds0 0 0
Vd1 ds1 0 0
Vd2 ds2 0 0
Vd3 ds3 0 0
Vd4 ds4 0 0
Vd5 ds5 0 0
Vd6 ds6 0 0
Rd0 ds0 d0 500
Rd1 ds1 d1 500
Rd2 ds2 d2 500
Rd3 ds3 d3 500
Rd4 ds4 d4 500
Rd5 ds5 d5 500
Rd6 ds6 d6 500

Xidac vdd 0 pwr lat d0 d1 d2 d3 d4 d5 d6 vbu vbc vbp vcp vth ft_idac
Xiref vdd 0 vbu vbc vbp vcp vtha vthb ft_iref

.control
set num_threads=1
let codes = vector(17) * 8
let codes[16] = 127
let vth = vector(17) * 0
let top_a = 0
let top_b = 0
let good = 0
let k = 0
while k < 17
  let code = codes[k]
  let bit = 0
  while bit < 7
    let level = (floor(code / (2 ^ bit)) - 2 * floor(code / (2 ^ (bit + 1)))) * vsup
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.vth[k] = v(vth)
  if k = 16
    let const.top_a = v(vtha)
    let const.top_b = v(vthb)
  end
  let const.good = const.good + 1
  destroy all
  let k = k + 1
end
if good = 17
  let step = (vth[16] - vth[0]) / 127
  let fit = vth[0] + codes * step
  let inl = abs(vth - fit) / step
  let inlmax = vecmax(inl)
  let stepmv = step * 1e3
  let replica = (top_a - top_b) / (128 * step)
  print vth inl
  echo "inl_lsb = $&inlmax"
  echo "step_mv = $&stepmv"
  echo "replica_steps_per_unit = $&replica"
end
.endc
.end
