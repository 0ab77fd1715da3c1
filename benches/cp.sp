cp: ft_cp converter range, pump steps and charge balance, clamp level, hold and sleep
* xa: vctrl ramped slowly from 0 V to vdd for the converter. xp: vctrl held, in a second run,
* where the converter gives 20 uA, for the pump charges. xf: vctrl free for the pump steps, then
* 10 us asleep and awake again. xk: vctrl free from 0 V into a clamp of three frames. xc: vctrl
* free from 1.6 V with the pump not started, against the ceiling. Each cell takes its pump bias
* from its own ft_bias, fed from a pfet_01v8 mirror on vdd.

.param tedge=100p

Vdd vdd 0 {vdd}

* ibias mirrors
Iref ref 0 20u
Xmr ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xma iba ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmp ibp ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmf ibf ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmk ibk ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmc ibc ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power control through 50 ohm; only xf sleeps, from 700 ns
Vpw pwg 0 {vdd}
Rpw pwg pw 50
Vpwb pwbg 0 0
Rpwb pwbg pwb 50
Vpwf pwfg 0 pwl(0 {vdd} 700n {vdd} 700.1n 0 10.7u 0 10.7001u {vdd})
Rpwf pwfg pwf 50
Vpwfb pwfbg 0 pwl(0 0 700n 0 700.1n {vdd} 10.7u {vdd} 10.7001u 0)
Rpwfb pwfbg pwfb 50

xba vdd 0 iba pw pwb ibcpa ibfpa ibfra vbna vcna vbpa vcpa vbua vbca ft_bias
xbp vdd 0 ibp pw pwb ibcpp ibfpp ibfrp vbnp vcnp vbpp vcpp vbup vbcp ft_bias
xbf vdd 0 ibf pwf pwfb ibcpf ibfpf ibfrf vbnf vcnf vbpf vcpf vbuf vbcf ft_bias
xbk vdd 0 ibk pw pwb ibcpk ibfpk ibfrk vbnk vcnk vbpk vcpk vbuk vbck ft_bias
xbc vdd 0 ibc pw pwb ibcpc ibfpc ibfrc vbnc vcnc vbpc vcpc vbuc vbcc ft_bias
Vfa1 ibfpa 0 0.9
Vfa2 ibfra 0 0.9
Vfp1 ibfpp 0 0.9
Vfp2 ibfrp 0 0.9
Vff1 ibfpf 0 0.9
Vff2 ibfrf 0 0.9
Vfk1 ibfpk 0 0.9
Vfk2 ibfrk 0 0.9
Vfc1 ibfpc 0 0.9
Vfc2 ibfrc 0 0.9

* pump and clamp drive through 50 ohm, as the pfd's output stage would
Vlo log 0 0
Rlo log lo 50
Vpen peng 0 pwl(0 0 20n 0 20.1n {vdd})
Rpen peng pen 50
Vup upg 0 pwl(0 0
+ 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0
+ 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0
+ 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0)
Rup upg up 50
Vdn dng 0 pwl(0 0
+ 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0 220n 0 220.1n {vdd} 230n {vdd} 230.1n 0
+ 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0
+ 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0)
Rdn dng dn 50
* up and dn together for 0.9 ns once a frame, as the pfd gives them at lock
Vupo upog 0 pulse(0 {vdd} 300n {tedge} {tedge} 0.9n 20n 20)
Rupo upog upo 50
Vdno dnog 0 pulse(0 {vdd} 300n {tedge} {tedge} 0.9n 20n 20)
Rdno dnog dno 50
Vcl clg 0 pwl(0 0 600n 0 600.1n {vdd} 660n {vdd} 660.1n 0)
Rcl clg clamp 50

* pfd output stage: the pulse sources meet in an or
.subckt or2 vdd vss a b y
Xpa x a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xpb yn b x vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xna yn a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnb yn b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpi y yn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xni y yn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
Vddl vddl 0 {vdd}
xou vddl 0 up upo upd or2
xod vddl 0 dn dno dnd or2

* ramp sources as in ft_ramp: three on each converter, two of xa's held at 0.3 V and 0.6 V
.subckt rampsrc vdd vgr vcr out
Xs x vgr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xc out vcr x vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
xr1 vdd vgra vcra r1 rampsrc
xr2 vdd vgra vcra r2 rampsrc
xr3 vdd vgra vcra r3 rampsrc
Vr1 r1 0 0.3
Vr2 r2 0 0.6
Vr3 r3 0 0
xr4 vdd vgrp vcrp 0 rampsrc
xr5 vdd vgrp vcrp 0 rampsrc
xr6 vdd vgrp vcrp 0 rampsrc
xr7 vdd vgrf vcrf 0 rampsrc
xr8 vdd vgrf vcrf 0 rampsrc
xr9 vdd vgrf vcrf 0 rampsrc
xr10 vdd vgrk vcrk 0 rampsrc
xr11 vdd vgrk vcrk 0 rampsrc
xr12 vdd vgrk vcrk 0 rampsrc
xr13 vdd vgrc vcrc 0 rampsrc
xr14 vdd vgrc vcrc 0 rampsrc
xr15 vdd vgrc vcrc 0 rampsrc

* xa: converter
xa vdd 0 pw pwb lo lo lo lo ibcpa vgra vcra vca ft_cp
Vca vca 0 pwl(0 0 200n 0 2.2u {vdd})

* xp: pump charge into a held vctrl
xp vdd 0 pw pwb pen upd dnd lo ibcpp vgrp vcrp vcp ft_cp
Vcp vcp 0 0.75

* xf: pump steps, then asleep with vctrl held; its own supply gives the sleep current
Vddf vddf 0 {vdd}
xf vddf 0 pwf pwfb pen upd dnd lo ibcpf vgrf vcrf vcf ft_cp
.ic v(vcf)=0.75

* xk: clamp from 0 V
xk vdd 0 pw pwb pen lo lo clamp ibcpk vgrk vcrk vck ft_cp
.ic v(vck)=0

* xc: ceiling
xc vdd 0 pw pwb lo lo lo lo ibcpc vgrc vcrc vcc ft_cp
.ic v(vcc)=1.6

.control
set num_threads=1
tran 0.5n 11u 0 20n
let iramp = i(vr1)
let iramp6 = i(vr2)
let vlock = -1
let vlow = -1
let imax = -1
let gmlock = -1
let i6lock = -1
meas tran vlock find v(vca) when iramp=20u
meas tran vlow find v(vca) when iramp=8u
meas tran imax find iramp at=2.19u
meas tran i6lock find iramp6 when iramp=20u
let vc = -1
meas tran vc find v(vcc) at=400n
let v095 = -1
let v195 = -1
let v295 = -1
let v715 = -1
let v10700 = -1
let vk = -1
let isleep = 1
meas tran v095 find v(vcf) at=95n
meas tran v195 find v(vcf) at=195n
meas tran v295 find v(vcf) at=295n
meas tran vk find v(vck) at=680n
meas tran v715 find v(vcf) at=699n
meas tran v10700 find v(vcf) at=11u
meas tran isleep avg i(vddf) from=1u to=10.6u
if vlock < 0 or vlow < 0 or imax < 0 or i6lock < 0
  echo "cp: the converter ramp gave no lock point"
  quit 1
end
let vhigh = vlock + 0.01
let vlow10 = vlock - 0.01
let ihigh = -1
let ilow = -1
meas tran ihigh find iramp when v(vca)=$&vhigh
meas tran ilow find iramp when v(vca)=$&vlow10
if ihigh < 0 or ilow < 0
  echo "cp: no slope at the lock point"
  quit 1
end
let gmlock = (ihigh - ilow)/0.02
if vc < 0 or v095 < 0 or v195 < 0 or v295 < 0 or vk < 0 or v715 < 0 or v10700 < 0
  echo "cp: a pump or hold sample is missing"
  quit 1
end
let clamp_i = -1
let ceiling_i = -1
set lock_level = "$&vlock"

meas tran clamp_i find iramp when v(vca)=$&vk
meas tran ceiling_i find iramp when v(vca)=$&vc
if clamp_i < 0 or ceiling_i < 0
  echo "cp: no ramp current at the clamp or ceiling level"
  quit 1
end

let gm_per_i = gmlock/20u
let vlock_v = vlock
let imax_ua = imax*1e6
let ramp_ro_pct = (20u - i6lock)/20u*100
let up_mv = (v195 - v095)/5*1e3
let dn_mv = (v195 - v295)/5*1e3
let gain_est = up_mv*1e-3*gm_per_i
let hold_drift_mv = (v10700 - v715)*1e3
let sleep_na = -isleep*1e9
let clamp_ua = clamp_i*1e6
let ceiling_ua = ceiling_i*1e6
echo "vlock_v = $&vlock_v"
echo "vlow_v = $&vlow"
echo "imax_ua = $&imax_ua"
echo "gm_per_i = $&gm_per_i"
echo "ramp_ro_pct = $&ramp_ro_pct"
echo "up_mv = $&up_mv"
echo "dn_mv = $&dn_mv"
echo "gain_est = $&gain_est"
echo "hold_drift_mv = $&hold_drift_mv"
echo "sleep_na = $&sleep_na"
echo "clamp_v = $&vk"
echo "clamp_ua = $&clamp_ua"
echo "ceiling_v = $&vc"
echo "ceiling_ua = $&ceiling_ua"

* pump charges with vctrl held where the converter gives 20 uA
alter vcp dc = $lock_level
tran 0.1n 710n 0 1n
let qup = 1
let qdn = 1
let qov = 1
meas tran qup integ i(vcp) from=95n to=195n
meas tran qdn integ i(vcp) from=195n to=295n
meas tran qov integ i(vcp) from=295n to=700n
if qup < 0 or qdn > 0 or qup > 0.99 or qdn > 0.99
  echo "cp: no pump charge"
  quit 1
end
let up_ua = qup/50n*1e6
let dn_ua = -qdn/50n*1e6
let overlap_fc = qov/20*1e15
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
echo "overlap_fc = $&overlap_fc"
.endc
.end
