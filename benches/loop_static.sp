fretrace loop static: replica error at lock, from a short run at a fine step
* the clock generator's outputs come from pulse sources through 50 Ohm, so the pump runs from the first frame
* a first run at 100 ps locks from vctrl at 0 V through the clamp
* a second run at 25 ps starts from the vctrl reached and averages replica A less B over its last five frames

.param vctrl_start=0

* KLU, as in the timing and loop decks (doc/notes/bench-cost.md)
.options klu

vdd vdd 0 {vdd}
vss vss 0 0

* frame from 4 ns: ra 4 to 19 ns, rb 14 to 29 ns, clr and lat 19 to 24 ns
vra ra_src 0 pulse(0 {vdd} 4n 100p 100p 14.9n 20n)
vrb rb_src 0 pulse(0 {vdd} 14n 100p 100p 14.9n 20n)
vclr clr_src 0 pulse(0 {vdd} 19n 100p 100p 4.9n 20n)
rra ra_src ra 50
rrb rb_src rb 50
rclr clr_src clr 50
rlat clr_src lat 50
vrun run_src 0 {vdd}
vpen pen_src 0 {vdd}
vpwr pwr_src 0 {vdd}
vpwrb pwrb_src 0 0
rrun run_src run 50
rpen pen_src pen 50
rpwr pwr_src pwr 50
rpwrb pwrb_src pwrb 50

ibias_ref mirror 0 10u
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop blocks as in ft_core, delay code 0
.include $ROOT/spice/ft_vsdg.spice
xbias vdd vss ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias
xvsdg vdd vss pwr pwrb ra rb lat vss vss vss vss vss vss vss vgr vcr tck fa fb vbn vcn vbp vcp vbu vbc ft_vsdg
xpfd vdd vss run fa fb clr up dn clamp ft_pfd
xcp vdd vss pwr pwrb pen up dn clamp ibcp vgr vcr vctrl ft_cp
vfp ibfp 0 0.9
vfr ibfr 0 0.9

cw_tck tck vss 15f
cw_fa fa vss 10f
cw_fb fb vss 10f
cw_lat lat vss 20f
cw_ra ra vss 15f
cw_rb rb vss 10f

.ic v(vctrl)={vctrl_start} v(clamp)=0 v(xpfd.fired)=0 v(xpfd.aq)=0 v(xpfd.bq)=0

.save v(vdd) v(fa) v(fb) v(vctrl) v(clamp)

.control
set num_threads=1

* lock through the clamp at the timing bench's step
tran 100p 600n 0 100p
let vctrl_end = v(vctrl)[length(v(vctrl)) - 1]
let half = 0.5 * v(vdd)[0]
let lock_a = -1
let lock_b = -1
meas tran lock_a when v(fa)=$&half rise=LAST
meas tran lock_b when v(fb)=$&half rise=LAST
if lock_a < 0 or lock_b < 0
  echo "loop_static: no replica edge in the lock run"
  quit 1
end
let lock_error = (lock_a - lock_b) * 1e12
echo "lock_error_ps = $&lock_error"
echo "lock_vctrl_v = $&vctrl_end"

* twenty frames from the vctrl reached, as the loop removes only a fifth of the error a frame at ss
alterparam vctrl_start = $&vctrl_end
reset
tran 25p 404n 0 25p
let half = 0.5 * v(vdd)[0]
let sum = 0
let settle = 0
let k = 11
while k <= 20
  let edge_a = -1
  let edge_b = -1
  meas tran edge_a when v(fa)=$&half rise=$&k
  meas tran edge_b when v(fb)=$&half rise=$&k
  if edge_a < 0 or edge_b < 0
    echo "loop_static: no replica edge in frame $&k"
    quit 1
  end
  if k <= 15
    let settle = settle + (edge_a - edge_b)
  else
    let sum = sum + (edge_a - edge_b)
  end
  let k = k + 1
end
let static_error = sum / 5 * 1e12
let settle_shift = (sum - settle) / 5 * 1e12
echo "static_error_ps = $&static_error"
echo "settle_shift_ps = $&settle_shift"
.endc
.end
