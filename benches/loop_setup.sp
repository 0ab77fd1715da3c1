* delay loop as placed in ft_core
* included by the timing and loop decks, which set tclk_hold and tclk_resume

.include $ROOT/spice/ft_vsdg.spice

* KLU solves the loop's matrix in about 28% less CPU than the default sparse solver at the same
* figures. With the default trtol of 7 the step control lets the pump's pulses through on 100 ps
* steps, and at ss the loop then came in some 40 ps a frame behind a 25 ps run (doc/notes/bench-cost.md).
.options klu trtol=1

vdd vdd 0 {vdd}
vss vss 0 0

* 100 MHz clock through 50 ohm, held high from tclk_hold to tclk_resume
vclk clk_pulse 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
bclk clk_src 0 v = (time > tclk_hold && time < tclk_resume) ? vdd : v(clk_pulse)
rclk clk_src clk 50

* enable rises from low at 50 ns
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_src en 50
vdone done_src 0 0
rdone done_src done 500

* ibias sunk into the macro from a pfet_01v8 mirror on vdd
ibias_ref mirror 0 10u
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop blocks, wired as in ft_core
xbias vdd vss ibias pwr pwrb ibcp ibfp ibfr vbn vcn vbp vcp vbu vbc ft_bias
xclock vdd vss clk en done pwr pwrb run fclk ra rb clr lat pen ft_clkgen
xvsdg vdd vss pwr pwrb ra rb lat d0 d1 d2 d3 d4 d5 d6 vgr vcr tck fa fb vbn vcn vbp vcp vbu vbc ft_vsdg
xpfd vdd vss run fa fb clr up dn clamp ft_pfd
xcp vdd vss pwr pwrb pen up dn clamp ibcp vgr vcr vctrl ft_cp

* next stages: the followers as they are; the latch and the ladder by the gates
* that tck, run, lat and pwr drive in them, which keeps the run short
xprobe vdd vss pwr pwrb probe inp ibfp ft_pfe
xref vdd vss pwr pwrb tap inm ibfr ft_pfe
vprobe probe_src 0 0.3
rprobe probe_src probe 50
vtap tap_src 0 0.3
rtap tap_src tap 500
xlatch_load vdd vss run tck latch_gates
xladder_load vdd vss pwr lat ladder_gates

.subckt latch_gates vdd vss run tck
xclock_p clock_b tck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock_n clock_b tck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrack_p vdd tck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_n vss tck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_p run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_n run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* lat drives an inverter and the eight code latches' pass gates, pwr the reference switches
.subckt ladder_gates vdd vss pwr lat
xlat_p lat_b lat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_n lat_b lat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_n vss lat vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpass_p vdd lat vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpassb_n vss lat_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpassb_p vdd lat_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_switch vss pwr vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=24.4 as=25.2 pd=176 ps=182
xbit_power_n vss pwr vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xbit_power_p vdd pwr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* sequencer clock input on fclk
xfclk_p fclk_load fclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfclk_n fclk_load fclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates, as in ft_core
cw_tck tck vss 15f
cw_fa fa vss 10f
cw_fb fb vss 10f
cw_inp inp vss 8f
cw_inm inm vss 8f
cw_tap tap vss 10f
cw_lat lat vss 20f
cw_ra ra vss 15f
cw_rb rb vss 10f
cw_fclk fclk vss 50f

* delay code from the sequencer's outputs through 500 ohm
rd0 d0_src d0 500
rd1 d1_src d1 500
rd2 d2_src d2 500
rd3 d3_src d3 500
rd4 d4_src d4 500
rd5 d5_src d5 500
rd6 d6_src d6 500
