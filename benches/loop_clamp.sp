fretrace loop clamp: lock from vctrl at 0 V, then from half its lock value
* the operating point holds vctrl at vctrl_start with en low; the second run
* takes half of the first run's final vctrl

.param tclk_hold=0 tclk_resume=0 vctrl_start=0
.include $ROOT/benches/loop_setup.sp
.ic v(vctrl)={vctrl_start}

vd0 d0_src 0 0
vd1 d1_src 0 0
vd2 d2_src 0 0
vd3 d3_src 0 0
vd4 d4_src 0 0
vd5 d5_src 0 0
vd6 d6_src 0 0

.save v(en) v(ra) v(rb) v(fa) v(fb) v(tck) v(lat) v(pen) v(clamp) v(vctrl)
.save v(xvsdg.rampa) v(xvsdg.vtha) v(xvsdg.vthb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9

tran 100p 850n
let code = 0 * v(en)
let units = v(xvsdg.vtha) - v(xvsdg.vthb)
let ramp = v(xvsdg.rampa)
wrdata loop_zero.dat v(en) v(ra) v(rb) v(fa) v(fb) v(tck) v(lat) v(pen) v(clamp) v(vctrl) code units ramp
let start = v(vctrl)[0]
echo "zero_vctrl_start_v = $&start"
let start_half = 0.5 * v(vctrl)[length(v(vctrl)) - 1]

alterparam vctrl_start = $&start_half
reset
tran 100p 850n
let code = 0 * v(en)
let units = v(xvsdg.vtha) - v(xvsdg.vthb)
let ramp = v(xvsdg.rampa)
wrdata loop_half.dat v(en) v(ra) v(rb) v(fa) v(fb) v(tck) v(lat) v(pen) v(clamp) v(vctrl) code units ramp
let start = v(vctrl)[0]
echo "half_vctrl_start_v = $&start"
.endc
.end
