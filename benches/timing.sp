fretrace timing: delay loop lock from enable, then span and INL of the main delay
* codes 0, 8, ... 120, 127 from 1.0 us, each held for two frames as the sequencer holds it
* figures come from scripts/timing_figures.py, which reads timing.dat

.param tclk_hold=0 tclk_resume=0
.include $ROOT/benches/loop_setup.sp

vd0 d0_src 0 pwl(0 0 1655n 0 1655.1n {vdd})
vd1 d1_src 0 pwl(0 0 1655n 0 1655.1n {vdd})
vd2 d2_src 0 pwl(0 0 1655n 0 1655.1n {vdd})
vd3 d3_src 0 pwl(0 0 1055n 0 1055.1n {vdd} 1095n {vdd} 1095.1n 0 1135n 0 1135.1n {vdd} 1175n
+ {vdd} 1175.1n 0 1215n 0 1215.1n {vdd} 1255n {vdd} 1255.1n 0 1295n 0 1295.1n {vdd} 1335n
+ {vdd} 1335.1n 0 1375n 0 1375.1n {vdd} 1415n {vdd} 1415.1n 0 1455n 0 1455.1n {vdd} 1495n
+ {vdd} 1495.1n 0 1535n 0 1535.1n {vdd} 1575n {vdd} 1575.1n 0 1615n 0 1615.1n {vdd})
vd4 d4_src 0 pwl(0 0 1095n 0 1095.1n {vdd} 1175n {vdd} 1175.1n 0 1255n 0 1255.1n {vdd} 1335n
+ {vdd} 1335.1n 0 1415n 0 1415.1n {vdd} 1495n {vdd} 1495.1n 0 1575n 0 1575.1n {vdd})
vd5 d5_src 0 pwl(0 0 1175n 0 1175.1n {vdd} 1335n {vdd} 1335.1n 0 1495n 0 1495.1n {vdd})
vd6 d6_src 0 pwl(0 0 1335n 0 1335.1n {vdd})

.save v(en) v(ra) v(rb) v(fa) v(fb) v(tck) v(lat) v(pen) v(clamp) v(vctrl)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xvsdg.rampa) v(xvsdg.vtha) v(xvsdg.vthb)

.control
set num_threads=1
tran 100p 1712n
let half = 0.5 * v(en)[length(v(en)) - 1]
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half)
let code = code + 16 * (v(d4) gt half) + 32 * (v(d5) gt half) + 64 * (v(d6) gt half)
let units = v(xvsdg.vtha) - v(xvsdg.vthb)
let ramp = v(xvsdg.rampa)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata timing.dat v(en) v(ra) v(rb) v(fa) v(fb) v(tck) v(lat) v(pen) v(clamp) v(vctrl) code units ramp
.endc
.end
