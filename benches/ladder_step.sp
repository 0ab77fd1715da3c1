ladder major-carry settling, code 127 to 128
* the code reaches the ladder while lat is high (15 to 20 ns); the next frame samples at 22 ns (delay code 0)
* and the frame after at 42 ns. Errors are taken after the reference follower, against the settled level.
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpwrb pwrb 0 0

* lat loads code 127 at the start, then is high again 15..20 ns; the bits switch at 14 ns
vlat lats 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0)
rlat lats lat 50
vlow lows 0 pwl(0 {vdd} 13.95n {vdd} 14.05n 0)
vhigh highs 0 pwl(0 0 13.95n 0 14.05n {vdd})
rb0 lows r0 50
rb1 lows r1 50
rb2 lows r2 50
rb3 lows r3 50
rb4 lows r4 50
rb5 lows r5 50
rb6 lows r6 50
rb7 highs r7 50

vrp vrp 0 0.2
vrm vrm 0 0
rrp vrp vrefp 50
rrm vrm vrefm 50
vrun runs 0 {vdd}
rrun runs run 50
vtck tcks 0 0
rtck tcks tck 50
* steady probe at 131.5 LSB
vprobe ps 0 0.102734375
rprobe ps probe 50

xladder vdd 0 pwr pwrb lat r0 r1 r2 r3 r4 r5 r6 r7 vrefp vrefm tap ft_ladder
xpr vdd 0 pwr pwrb tap inm ibfr ft_pfe
xpp vdd 0 pwr pwrb probe inp ibfp ft_pfe
xlatch vdd 0 run tck inp inm cmp ft_latch

* bias block, fed 10 uA from a pfet mirror on vdd
iref bp 0 10u
xmd bp bp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
xmo ibias bp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
xbias vdd 0 ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias

* The latch's regeneration nodes hold less charge than the default chgtol of 1e-14 C, so without a smaller one
* the truncation control lets a step run through the decision and the integration error picks the result.
.options chgtol=1e-16
.save v(inm) v(tap)
.control
set num_threads=1
tran 100p 150n
let v127 = -1
let v22 = -1
let v42 = -1
let vend = -1
meas tran v127 find v(inm) at=14n
meas tran v22 find v(inm) at=22n
meas tran v42 find v(inm) at=42n
meas tran vend find v(inm) at=149n

* one LSB after the follower, from the settled levels either side of the step
let lsb = vend - v127
echo follower step $&lsb V for one LSB
if v127 > 0 and v22 > 0 and v42 > 0 and lsb > 0.5m
  let e7 = abs(v22 - vend) / lsb
  let e27 = abs(v42 - vend) / lsb
  echo error7_lsb = $&e7
  echo error27_lsb = $&e27
end
.endc
.end
