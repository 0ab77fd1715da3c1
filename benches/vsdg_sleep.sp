delay generator asleep: supply current of ft_vsdg with en low and the clock running

.include $ROOT/spice/ft_vsdg.spice

vdd vdd 0 {vdd}
vdd_vsdg vdd_vsdg 0 {vdd}
vss vss 0 0

vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50
ven en_src 0 0
ren en_src en 50
vdone done_src 0 0
rdone done_src done 500

* ibias from a pfet_01v8 mirror on vdd
ibias_ref mirror 0 10u
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbias vdd vss ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias
xclock vdd vss clk en done pwr pwrb run fclk ra rb clr lat pen ft_clkgen
xvsdg vdd_vsdg vss pwr pwrb ra rb lat d0 d1 d2 d3 d4 d5 d6 vgr vcr tck fa fb vbn vcn vbp vcp vbu vbc ft_vsdg
xpfd vdd vss run fa fb clr up dn clamp ft_pfd
xcp vdd vss pwr pwrb pen up dn clamp ibcp vgr vcr vctrl ft_cp

* sequencer outputs held low in reset
vcode code_src 0 0
rd0 code_src d0 500
rd1 code_src d1 500
rd2 code_src d2 500
rd3 code_src d3 500
rd4 code_src d4 500
rd5 code_src d5 500
rd6 code_src d6 500

* latch clock and pfd loads
xtck_p tck_b tck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtck_n tck_b tck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tck tck vss 15f
cw_fa fa vss 10f
cw_fb fb vss 10f
cw_lat lat vss 20f
cw_ra ra vss 15f
cw_rb rb vss 10f

.save v(pwr) v(lat) v(ra) v(rb) i(vdd_vsdg)

.control
set num_threads=1
tran 1n 60n
meas tran i_vsdg avg i(vdd_vsdg) from=30n to=60n
meas tran pwr_max max v(pwr) from=30n to=60n
if pwr_max < 0.1
  let sleep = -i_vsdg * 1e9
  echo "sleep_na = $&sleep"
end
.endc
.end
