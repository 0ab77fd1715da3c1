fretrace loop hold: clk stopped high for 0.5 us just after the pump starts, then relock
* vctrl starts at the typical lock value (0.74 V in the timing bench). Frames start at the clk
* edges at 12 ns + k x 20 ns here, so clk stops 2.5 ns into a frame, before replica B is
* released: replica A fires and its dn pulse is never cleared. At ss, where 0.74 V is below
* lock, the clamp set in the frame before holds vctrl at the clamp level through the stop.

.param tclk_hold=414.5n tclk_resume=914.5n vctrl_lock=0.74
.include $ROOT/benches/loop_setup.sp
.ic v(vctrl)={vctrl_lock}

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
tran 100p 1400n
let code = 0 * v(en)
let units = v(xvsdg.vtha) - v(xvsdg.vthb)
let ramp = v(xvsdg.rampa)
meas tran vctrl_before find v(vctrl) at=410n
meas tran vctrl_after find v(vctrl) at=912n
let vctrl_drop = vctrl_before - vctrl_after
echo "vctrl_hold_drop_v = $&vctrl_drop"
wrdata loop_hold.dat v(en) v(ra) v(rb) v(fa) v(fb) v(tck) v(lat) v(pen) v(clamp) v(vctrl) code units ramp
.endc
.end
