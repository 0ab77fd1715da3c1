loop_sleep: clock generator, phase detector and pump asleep, each on its own supply
* en is low and the clock keeps running. The comparators are off, so fa and fb are low.

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddp vddp 0 {vdd}
Vddq vddq 0 {vdd}

Vck ckg 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rck ckg clk 50
Ven eng 0 0
Ren eng en 50
Vdone doneg 0 0
Rdone doneg done 500
Vfa fag 0 0
Rfa fag fa 50
Vfb fbg 0 0
Rfb fbg fb 50

* ibias sunk into the macro from a pfet_01v8 mirror on vdd
Ibias_ref mirror 0 10u
Xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror_out ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xclock vddc 0 clk en done pwr pwrb run fclk ra rb clr lat pen ft_clkgen
xpfd vddp 0 run fa fb clr up dn clamp ft_pfd
xbias vdd 0 ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias
xcp vddq 0 pwr pwrb pen up dn clamp ibcp vgr vcr vctrl ft_cp
.ic v(vctrl)=0.75

* next stages
.subckt gateload vdd vss in wn=1 wp=2 cw=1f
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xn out in vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Cw in vss {cw}
.ends
xra vdd 0 ra gateload wn=2 wp=4 cw=30f
xrb vdd 0 rb gateload wn=2 wp=4 cw=30f
xrun vdd 0 run gateload cw=40f
xfclk vdd 0 fclk gateload cw=50f
xlat vdd 0 lat gateload wn=4 wp=8 cw=20f

.subckt rampsrc vdd vgr vcr out
Xs x vgr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xc out vcr x vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
xr1 vdd vgr vcr 0 rampsrc
xr2 vdd vgr vcr 0 rampsrc
xr3 vdd vgr vcr 0 rampsrc

.control
set num_threads=1
tran 0.5n 300n 0 2n
let ic = 99
let ip = 99
let iq = 99
meas tran ic avg i(vddc) from=100n to=300n
meas tran ip avg i(vddp) from=100n to=300n
meas tran iq avg i(vddq) from=100n to=300n
if ic > 1 or ip > 1 or iq > 1
  echo "loop_sleep: a supply current was not measured"
  quit 1
end
let clkgen_ua = -ic*1e6
let pfd_ua = -ip*1e6
let cp_ua = -iq*1e6
let total_ua = clkgen_ua + pfd_ua + cp_ua
echo "clkgen_ua = $&clkgen_ua"
echo "pfd_ua = $&pfd_ua"
echo "cp_ua = $&cp_ua"
echo "total_ua = $&total_ua"
.endc
.end
