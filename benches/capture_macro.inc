* whole-macro capture harness; each deck gives its supplies, clock, en, references and probe

* ibias sunk into the macro from a pfet_01v8 mirror on vdd
ibias_ref mirror 0 10u
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xcore vdd vss en clk probe vrefp vrefm ibias d0 d1 d2 d3 d4 d5 d6
+ r0 r1 r2 r3 r4 r5 r6 r7 done cmp fclk run ft_core

* capture settings: delay code 37 (0100101, so a reversed bus samples at 82), one point, window 133 to 148
vhi hi 0 {vdd}
vlo lo 0 0
abridge_in [fclk en run cmp hi lo hi lo lo hi lo lo lo lo lo lo lo lo hi lo hi lo lo lo lo hi lo]
+ [dfclk den drun dcmp cd0 cd1 cd2 cd3 cd4 cd5 cd6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cr0 cr1 cr2 cr3 cr4 cr5 cr6 cr7 dspan] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)

asequencer [dfclk den drun dcmp cd0 cd1 cd2 cd3 cd4 cd5 cd6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cr0 cr1 cr2 cr3 cr4 cr5 cr6 cr7 dspan]
+ [sd0 sd1 sd2 sd3 sd4 sd5 sd6 sr0 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sready sdone] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/ft_sequencer_cosim.vvp"]

abridge_out [sd0 sd1 sd2 sd3 sd4 sd5 sd6 sr0 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sready sdone]
+ [ad0 ad1 ad2 ad3 ad4 ad5 ad6 ar0 ar1 ar2 ar3 ar4 ar5 ar6 ar7 q0 q1 q2 q3 q4 q5 q6 q7 ready adone] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* code and done lines driven through a standard-cell-like output resistance
rd0 ad0 d0 500
rd1 ad1 d1 500
rd2 ad2 d2 500
rd3 ad3 d3 500
rd4 ad4 d4 500
rd5 ad5 d5 500
rd6 ad6 d6 500
rr0 ar0 r0 500
rr1 ar1 r1 500
rr2 ar2 r2 500
rr3 ar3 r3 500
rr4 ar4 r4 500
rr5 ar5 r5 500
rr6 ar6 r6 500
rr7 ar7 r7 500
rdone adone done 500
