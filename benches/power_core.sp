fretrace power: the core from sleep, acquiring and asleep again

* t_on, t_off, t_stop, t_max, clk_high and clk_period come from scripts/power_bench.py, with
* an .ic on vctrl where a run starts from a held value
.include $ROOT/spice/ft_core.spice

.param v_refp=0.4 v_refm=0.2
.csparam t_on={t_on} t_off={t_off} t_stop={t_stop} t_max={t_max}
.csparam v_refp={v_refp} v_refm={v_refm}

vdd vdd 0 {vdd}
vss vss 0 0

vclk clk_src 0 pulse(0 {clk_high} 2n 100p 100p {clk_period/2 - 100p} {clk_period})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_off} {vdd} {t_off + 100p} 0)
ren en_src en 50

vrefp vrefp_src 0 {v_refp}
rrefp vrefp_src vrefp 50
vrefm vrefm_src 0 {v_refm}
rrefm vrefm_src vrefm 50
vprobe probe_src 0 0.3
rprobe probe_src probe 50

* ibias from a pfet_01v8 mirror on its own copy of vdd
vdd_mirror vdd_mirror 0 {vdd}
ibias_ref mirror 0 10u
xmirror_in mirror mirror vdd_mirror vdd_mirror sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibias mirror vdd_mirror vdd_mirror sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias_meter ibias ibias_pin 0

xcore vdd vss en clk probe vrefp vrefm ibias_pin d0 d1 d2 d3 d4 d5 d6
+ r0 r1 r2 r3 r4 r5 r6 r7 done cmp fclk run ft_core

* the sequencer's outputs in its hold-off: delay code 64, reference code 120, done low
vlo lo 0 0
vhi hi 0 {vdd}
rd0 lo d0 500
rd1 lo d1 500
rd2 lo d2 500
rd3 lo d3 500
rd4 lo d4 500
rd5 lo d5 500
rd6 hi d6 500
rr0 lo r0 500
rr1 lo r1 500
rr2 lo r2 500
rr3 hi r3 500
rr4 hi r4 500
rr5 hi r5 500
rr6 hi r6 500
rr7 lo r7 500
rdone lo done 500

* the sequencer's clock input on fclk
xfclk_p fclk_load fclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfclk_n fclk_load fclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_fclk fclk vss 50f

.control
set num_threads=1
option klu
save vdd#branch vibias_meter#branch vrefp#branch vrefm#branch vdd xcore.fa xcore.fb xcore.vctrl
tran 100p $&t_stop 0 $&t_max
rusage trantime tranpoints totiter

* acquiring: the five frames before en falls
let t_active = t_off - 100n
if t_active > t_on and t_off <= t_stop
  let core_active = 1
  let ibias_active = 1
  let refp_active = 1
  let refm_active = 1
  meas tran core_active avg vdd#branch from=$&t_active to=$&t_off
  meas tran ibias_active avg vibias_meter#branch from=$&t_active to=$&t_off
  meas tran refp_active avg vrefp#branch from=$&t_active to=$&t_off
  meas tran refm_active avg vrefm#branch from=$&t_active to=$&t_off
  if core_active < 1 and ibias_active < 1 and refp_active < 1 and refm_active < 1
    let core_active_ua = -1e6*core_active
    let ibias_active_ua = 1e6*ibias_active
    let ref_active_uw = -1e6*(v_refp*refp_active + v_refm*refm_active)
    echo "core_active_ua = $&core_active_ua"
    echo "ibias_active_ua = $&ibias_active_ua"
    echo "ref_active_uw = $&ref_active_uw"
  end
end

let vctrl = v(xcore.vctrl)
let vctrl_start = vctrl[0]
let vctrl_end = vctrl[length(vctrl) - 1]
echo "vctrl_start = $&vctrl_start"
echo "vctrl_end = $&vctrl_end"
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata power_core.dat v(xcore.fa) v(xcore.fb) v(xcore.vctrl)
.endc

.end
