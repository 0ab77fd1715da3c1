# Fretrace

Fretrace is an equivalent-time waveform monitor for SKY130, built as a hard macro for serial-link and optical-transceiver chips. It digitizes one probed node (0 to 0.5 V) in steps of 78.125 ps and 0.78 mV, locked to a 100 MHz reference clock, so that a chip can capture its own ground bounce, termination common mode and regulator outputs.

A StrongARM latch compares the probe with a reference from an 8-bit R-2R ladder, each through a source follower. The instant of each comparison is placed by a variable-step delay generator: a cascoded current charges a MIM capacitor from a clock edge, and a continuous-time comparator fires when the ramp crosses a threshold of n unit currents on a resistor. Two replica ramps share the ramp current, one against 128 units and one against none started a period later, and a delay-locked loop sets the current so that they fire together. Start and comparator delays then cancel, and each step is 1/128 of the clock period whatever the corner. One comparison is made every second clock edge (a 20 ns frame). The sequencer sweeps the reference at each delay code and reports the code at which the comparator bit falls.

```
 probe ──► pfe ─────────┐
                        ├──► latch ──► cmp ───────────────► sequencer ──► cmp, delay_code, ref_code, ready
 vrefp, vrefm ► ladder ─► pfe ─┘  ▲ tck                         │ codes, done
 clk ──► clkgen ──────────────► vsdg: main ramp, idac, comparator
                                 │   replica A (128 units), replica B (0 units, a period later)
                                 └── A, B edges ──► pfd ──► cp ──► vctrl ──► ramp current
 ibias ──► bias ──► every analog block
```

## Status

The whole macro runs as transistors at tt, ss and ff, with the sequencer in Icarus through d_cosim and the delay generator simulated from its extraction. The sine capture reports code 141 at every corner for a crest at 140.5 LSB, and so does a capture restarted by en in the middle of a sweep (doc/restart-capture.md). ft_vsdg is drawn in Magic and clean in DRC, LVS and extraction (signoff/vsdg.toml), and every bench that instantiates it, apart from the power bench, simulates that extraction, with the parallel unit devices merged into one device each (scripts/merge_parallel.py). The loop locks from above with no reversal, from 0 V, from half its typical lock value and after the clock stops for 0.5 us, and its static replica error stays within 6 ps. The real-number model (model/ft_model.sv) takes its parameters from block runs at each corner and gives the transistors' transition code at tt, ss and ff, and the sequencer's bench runs around it. The power bench simulates the sequencer's routed netlist. Four planted faults, two in circuits, one in the layout and one in the logic, are each caught. The loop gain misses its row at ss (0.142), where the V-to-I converter runs short of headroom, and the replica span misses 2% in 29 of 60 mismatch samples at ss and ff. The CI run took 25.3 minutes on eight cores and 156.3 CPU minutes on commit 5a2879b, within the 45 minutes and 180 CPU minutes of the budget, but 44 to 59 minutes and 273 to 341 CPU minutes in four earlier clean-clone runs with the same decks, as the machine's speed moved (signoff/pending, cpu_budget). Each of these stands in signoff/pending with its figures and attempts, so the current verdict is SIGNOFF OPEN.

| Block | Schematic | Corners closed | Drawn | Extracted in the macro's rows |
|---|---|---|---|---|
| front end (ft_bias, ft_pfe, ft_latch, ft_ladder) | yes | yes; at two crossings of doc/crossings.md the latch alone does not decide at the 0.62 V end of its input window, which the followers do not reach there | no | no |
| delay generator (ft_vsdg and its cells) | yes | span match under mismatch not met; code 0 delay over 4 ns at the two slow crossings | yes, DRC and LVS clean | yes, in every bench that instantiates ft_vsdg except the power bench |
| loop (ft_pfd, ft_cp, ft_clkgen) | yes | loop gain at ss not met | no | no |
| sequencer | SystemVerilog | synthesised and routed by the stock OpenROAD flow, no violation | routed | routed netlist (write_cdl) in the power bench |
| real-number model | SystemVerilog | agrees with the transistors at tt, ss and ff | | parameters from block runs that include the extraction |

## Results

Every figure below is from the clean-clone .ci/run of 2026-12-22 on commit 5a2879b (`signoff run signoff/fretrace.toml`), at the corners that each row names: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). The run of 2026-12-21 on commit b1967e4, which the datasheet cites, gave the same figures. The table is written by scripts/results_table.py from that run's values.csv and run folders. The view column says which netlist each bench simulated: the leaf blocks' schematics, and for the benches marked so the delay generator from its merged extraction (each run folder's cells.spice says 'ft_vsdg, extracted by the project'; signoff's own table calls these figures schematic, see signoff/pending). The power bench includes ft_core.spice directly, so it simulates ft_vsdg's schematic with wire capacitance estimated from the extraction, and the sequencer's routed netlist. The model bench compares the real-number model with the same sine capture on transistors. Mismatch rows give the worst, or the one sigma, of 30 samples. Stretch rows are printed and gate nothing. The last column is the CPU time of the bench's run at tt, ss and ff in minutes, as scripts/cpu_watch.py printed it in the same run (the sum of the samples for a mismatch bench, a dash where no row names the corner). A bench's rows share its run. These times were taken with eight runs at a time, which raises them by a third to a half against a run alone (doc/notes/bench-cost.md). The whole run took 25.3 minutes and 156.3 CPU minutes, within the 180 that CI allows; four earlier clean-clone runs, on commits b1967e4 and 41f3303 and on two commits that did not land, took 44 to 59 minutes and 273 to 341 CPU minutes with the same decks (only the power bench's script and logic deck have changed since), so the budget holds only when the machine runs fast (signoff/pending, cpu_budget).

| Row | Limit | tt | ss | ff | View | Bench | CPU min tt/ss/ff |
|---|---|---|---|---|---|---|---|
| acquire_tt | at most 2 LSB | 0.500 |  |  | schematic, ft_vsdg extracted | sine | 8.13/9.49/9.03 |
| acquire | at most 2 LSB | 0.500 | 0.500 | 0.500 | schematic, ft_vsdg extracted | sine | 8.13/9.49/9.03 |
| delay_span | 9.7216 to 10.1184 ns | 9.97 | 9.89 | 9.99 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| delay_inl | at most 1.5 LSB |  | 0.957 | 1.17 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| delay_inl_1lsb (stretch) | at most 1.0 LSB |  | 0.957 | 1.17 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| lock_time | at most 1.5 us | 0.596 | 0.586 | 0.576 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| lock_monotonic | at most 0 | 0 | 0 | 0 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| relock_time (stretch) | at most 0.3 us |  |  | 0.396 | routed sequencer, schematic | power | 9.24/-/5.55 |
| ladder_dnl | at most 0.9 LSB | 0.666 worst of 30 |  |  | schematic | ladder | 2.95/3.55/2.07 |
| probe_bandwidth | at least 1.0 GHz |  | 1.19 (temp=-40), 1.09 (temp=85) |  | schematic | probe_bw |  |
| comparator_offset (stretch) | reported | 7.45 one sigma |  |  | schematic | offset | 2.37/2.83/2.68 |
| comparator_noise (stretch) | reported | 863 | 684 | 1006 | schematic | noise | 0.030/0.030/0.030 |
| active_power | at most 2.0 mW | 1.90 |  |  | routed sequencer, schematic | power | 9.24/-/5.55 |
| sleep_current | at most 2.0 uA |  |  | 0.130 | routed sequencer, schematic | power | 9.24/-/5.55 |
| model_agreement | at most 2 LSB | 0 | 0 | 0 | model against schematic, ft_vsdg extracted | model | 15.0/10.8/10.7 |
| sequencer_bench | at most 0 | 0 |  |  | RTL around the model in Icarus | sequencer |  |
| sequencer_reset | at most 0 | 0 |  |  | RTL in Icarus | sequencer_reset |  |
| sequencer_route | at most 0 | 0 |  |  | routed layout in OpenROAD | sequencer_flow |  |
| sequencer_slack_slow | at least 0 ns | 1.02 |  |  | routed layout in OpenROAD | sequencer_flow |  |
| sequencer_slack_fast | at least 0 ns | 0.151 |  |  | routed layout in OpenROAD | sequencer_flow |  |
| ladder_dnl_corners | at most 0.9 LSB |  | 0.676 worst of 30 | 0.672 worst of 30 | schematic | ladder | 2.95/3.55/2.07 |
| comparator_offset_corners (stretch) | reported |  | 8.10 one sigma | 6.89 one sigma | schematic | offset | 2.37/2.83/2.68 |
| decision_margin | at least 0 ns | 1.01 | 0.534 | 1.11 | schematic | decide | 0.030/0.040/0.030 |
| decision_window | at least 0 ns | 0.877 | 0.117 | 0.909 | schematic | decide_window | 0/0/0.010 |
| latch_input_low | at least 0.62 V | 0.854 | 0.861 | 0.855 | schematic | decide | 0.030/0.040/0.030 |
| latch_input_high | at most 1.42 V | 1.31 | 1.33 | 1.31 | schematic | decide | 0.030/0.040/0.030 |
| ladder_step_settling | at most 0.5 LSB | 0.0045 | 0.018 | 0.00045 | schematic | ladder_step | 0.040/0.060/0.050 |
| decision_after_reversal | at most 0 | 0 | 0 | 0 | schematic | history | 0.110/0.100/0.100 |
| dc_probe_error | at most 0.5 LSB | 0.172 | 0.141 | 0.297 | schematic | dc_probe | 0.790/0.740/0.820 |
| restart_decision | at most 0 | 0 | 0 | 0 | schematic | restart | 0.360/0.380/0.350 |
| front_end_sleep | at most 0.35 uA | 0.00036 | 0.00017 | 0.015 | schematic | fe_sleep | 0.010/0.010/0 |
| loop_gain | 0.2 to 0.6 | 0.388 | 0.142 | 0.549 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| delay_t0 (from the ramp release) | 1 to 4 ns | 3.76 | 3.94 | 3.71 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| unit_start | at most 1 % | 0.110 | 0.138 | 0.047 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| static_error | -39 to 39 ps | 4.01 | -1.82 | -5.99 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| sweep_shift (stretch) | reported | 37.1 | 34.5 | 32.9 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| code_settling (stretch) | reported | 0.532 | 1.82 | 0.977 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| clamp_lock_zero | at most 1.5 us | 0.596 | 0.586 | 0.576 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| clamp_monotonic_zero | at most 0 | 0 | 0 | 0 | schematic, ft_vsdg extracted | timing | 6.07/6.09/6.77 |
| clamp_lock_half | at most 1.5 us |  | 0.586 | 0.556 | schematic, ft_vsdg extracted | loop_clamp | -/2.92/3.07 |
| clamp_monotonic_half | at most 0 |  | 0 | 0 | schematic, ft_vsdg extracted | loop_clamp | -/2.92/3.07 |
| clock_hold_relock | at most 1.5 us |  | 0.202 | 0.252 | schematic, ft_vsdg extracted | loop_hold | -/3.84/3.93 |
| clock_hold_monotonic | at most 0 |  | 0 | 0 | schematic, ft_vsdg extracted | loop_hold | -/3.84/3.93 |
| ctcomp_spread | at most 65 ps | 16.1 | 10.0 | 16.9 | schematic | ctcomp | 1.24/1.18/1.11 |
| converter_range | at least 28 uA | 68.0 | 32.4 | 108 | schematic | cp | 0.440/0.380/0.410 |
| clamp_current | at least 28 uA | 44.9 | 28.2 | 50.4 | schematic | cp | 0.440/0.380/0.410 |
| ceiling_current | at least 28 uA | 42.2 | 30.1 | 41.5 | schematic | cp | 0.440/0.380/0.410 |
| pump_gain | 0.2 to 0.6 | 0.469 | 0.277 | 0.564 | schematic | cp | 0.440/0.380/0.410 |
| vctrl_hold | -1 to 1 mV | -0.070 | -0.025 | -0.211 | schematic | cp | 0.440/0.380/0.410 |
| loop_sleep | at most 0.35 uA | 0.030 | 0.039 | 0.032 | schematic | loop_sleep | 0.050/0.060/0.060 |
| clkgen_runts | at most 0 | 0 | 0 | 0 | schematic | clkgen | 0.340/0.330/0.320 |
| clkgen_asleep | at most 0 | 0 | 0 | 0 | schematic | clkgen | 0.340/0.330/0.320 |
| clkgen_release | at least 5 ns | 9.93 | 9.86 | 9.94 | schematic | clkgen | 0.340/0.330/0.320 |
| start_skew | -20 to 20 ps | -1.18 | 1.19 | 0.346 | schematic | clkgen | 0.340/0.330/0.320 |
| done_sleeps | at most 0.18 V | 0.00071 | 0.00054 | 0.00087 | schematic | done | 0.270/0.290/0.260 |
| vsdg_sleep | at most 250 nA | 0.617 | 0.557 | 15.5 | schematic, ft_vsdg extracted | vsdg_sleep | 0.050/0.040/0.040 |
| vsdg_line_inl | at most 1.5 LSB |  | 1.08 worst of 30 | 0.781 worst of 30 | schematic | vsdg_units | -/4.02/2.74 |
| vsdg_span_match | at most 2 % |  | 5.75 worst of 30 | 6.20 worst of 30 | schematic | vsdg_span | -/1.30/1.36 |
| vsdg_span_match_aim (stretch) | at most 0.5 % |  | 5.75 worst of 30 | 6.20 worst of 30 | schematic | vsdg_span | -/1.30/1.36 |
| vsdg_first_frame (stretch) | at most 0.1 LSB | 0.495 | 2.67 | 0.979 | schematic, ft_vsdg extracted | vsdg_settle | 0.300/0.290/0.310 |

Outside CI, the records below add the crossings of the specification's ranges (doc/crossings.md, on the extracted delay generator: every row met at every crossing except the latch alone at the ends of its input window at two of them, delay_t0 at 4.08 and 4.25 ns at the two slow crossings, and the stretch INL of 1 LSB), a capture restarted by en at tt, ss and ff (doc/restart-capture.md, 0.5 LSB at each, extracted), ten mismatch samples of the timing bench (doc/timing-mismatch.md, on the schematic so that every unit keeps its own draw: the replica's static error spreads by 79 ps one sigma and the span leaves its window in 3 of 10 samples), and three records on the model (doc/model-capture.md, doc/model-linearity.md, doc/model-mismatch.md). Each names the command and commit that made it. doc/datasheet.md is the reference manual, doc/model.md describes the model, doc/design_review.rst gives the review findings with the rows that cover them, doc/vsdg_layout.md the delay generator's layout and its extraction, and doc/notes/ one note for each design failure met on the way, with its cause and fix.

## Sign-off

The project is judged by `signoff`, the sign-off tool that this project needs on the machine (read `signoff help`). `signoff run signoff/fretrace.toml` runs every row of the specification, which the project includes unchanged as signoff/fretrace.limits.toml, and the project's own rows at tt, ss and ff; `signoff run signoff/vsdg.toml` checks the drawn delay generator (DRC in Magic and KLayout, LVS in netgen, the extraction and a row on the extracted netlist). Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet, stand in signoff/pending with their figures and attempts, and CI prints that list first.

## Getting started

The machine needs the SKY130 PDK under PDK_ROOT, ngspice, xschem, Magic, netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and `signoff`. On a fresh machine two commands do the whole set-up and run:

| Command | What it does |
|---|---|
| `make capture` | builds the netlists, the layout and the sequencer, and runs the typical whole-macro capture of a 60 mVpp, 100 MHz sine on transistors (the sine bench at tt) |
| `make test` | installs the Python packages of requirements.txt, builds everything, runs the unit tests, then `signoff run signoff/vsdg.toml` and `signoff run signoff/fretrace.toml` |

.ci/run installs what CI uses, prints signoff/pending and calls `make test` under scripts/cpu_watch.py, which prints the CPU time of every bench run by corner.

Runs too long for CI are make targets whose results are committed in doc/ with the command that made them:

| Target | Record |
|---|---|
| `make crossings` | doc/crossings.md: each block's shortest bench at slow and cold, fast and hot at low supply, and with passives against transistors |
| `make restart-capture` | doc/restart-capture.md: the whole-macro capture restarted by en in the middle of a sweep, at tt, ss and ff |
| `make timing-mismatch` | doc/timing-mismatch.md: ten mismatch samples of the timing bench at tt, on the schematic so that every unit keeps its own draw |
| `make layout-plot` | doc/plots/ft_vsdg_layout.png, from the delay generator's layout |
| `make model-capture` | doc/model-capture.md: every delay code over every reference code of a ringing ground net, on the model |
| `make model-linearity` | doc/model-linearity.md: the model's delay at every code |
| `make model-mismatch` | doc/model-mismatch.md: 200 draws of the model's offset and unit line |
| `make model-check` | the model's transition code from block runs at tt, without the transistor capture; the planted ladder fault runs it |
| `make plots RUN_LABEL=...` | doc/plots/capture_lock.png, lock.png, delay_inl.png and ladder_dnl.png from the run folders of a whole signoff run (build/signoff/fretrace/spec) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| probe | analog in | probed node, 0 to 0.5 V, one gate only |
| clk | in | 100 MHz reference clock, rail to rail, duty 45 to 55% |
| vrefp, vrefm | analog in | ladder ends, 200 mV apart, vrefm 0 to 0.3 V; each driven from 50 ohm or less, since the ladder draws a current that depends on the code |
| ibias | analog in | 10 uA sunk into the macro, open in power-down |
| en | in | high acquires, low powers down and resets the core and the sequencer; en must be low after the supply is up, before the first capture |
| cfg_delay[6:0], cfg_points[6:0] | in | first delay code, and the number of delay codes less one |
| cfg_ref[7:0], cfg_span | in | first reference code, and a window of 16 codes (0) or of every code up to 255 (1) |
| cmp | out | comparator bit of the latest frame |
| delay_code[6:0], ref_code[7:0] | out | the point being reported |
| ready | out | high for one frame when ref_code holds the result at delay_code |
| vdd, vss | supply | 1.62 to 1.98 V |

The configuration pins must stay still while en is high. ready rises once for every delay code of a capture. ref_code is then the first code of the window at which the probe is below the reference. When the probe is already below the first code, ref_code is the first code, which means at or below the window. When it stays above the whole window, ref_code is the last code. After the last delay code the macro sleeps until en falls.

## Cells

| Cell | View | Contents |
|---|---|---|
| ft_bias | xschem | ibias input behind a series switch, NMOS and cascoded PMOS mirrors, the followers' shared gate line from an nfet diode, unit-line start-up pull-down |
| ft_pfe | xschem | pfet_01v8_lvt source follower in its own n-well, current source and power gate |
| ft_latch | xschem | NMOS-input StrongARM latch with boost capacitors, sleep footer, and the SR latch that holds cmp |
| ft_ladder | xschem | 8-bit R-2R ladder of 58 kOhm res_high_po units, leg switches, code latches, disconnect switches |
| ft_fe_bit | xschem | one transparent code latch with its leg drivers, used eight times by the ladder |
| ft_ramp | xschem | cascoded PMOS ramp source, 0.4 pF MIM capacitor, reset switch |
| ft_idac | xschem | 127 unit currents of 0.4 uA in binary groups, steered into a 10 kOhm threshold load, code latch |
| ft_iref | xschem | the replicas' thresholds, 128 units and none, on matched loads |
| ft_ctcomp | xschem | continuous-time comparator, lvt input pair with a folded cascode load |
| ft_pfd | xschem | phase-frequency detector with frame clear and the clamp flag |
| ft_cp | xschem | charge pump on a 1.6 pF hold capacitor, clamp to the maximum current of a converter replica, V-to-I converter |
| ft_clkgen | xschem | clock gate, core enable synchronizer, divide by two, ramp and latch phases, pump start delay |
| ft_vsdg | SPICE, Magic | three ramps and a dummy, the unit arrays and three comparators; drawn by layout/ft_vsdg.tcl and extracted by `make extract` (doc/vsdg_layout.md) |
| ft_core | SPICE | every analog block and the clock generator |
| ft_sequencer | SystemVerilog | acquisition sequencer, clocked by fclk; taken through the stock OpenROAD flow on sky130_fd_sc_hd, whose routed netlist the power bench simulates |
| ft_model | SystemVerilog | real-number model of ft_core, with parameters from block runs at each corner (doc/model.md); the sequencer's bench runs around it |

![ft_vsdg layout](doc/plots/ft_vsdg_layout.png)

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics |
| spice/ | the hand-written levels above them |
| layout/ | the delay generator's Magic script |
| rtl/ | the sequencer |
| model/ | the real-number model of the core |
| benches/ | ngspice decks and the d_cosim wrapper |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| flow/, scripts/ | the stock OpenROAD flow on the sequencer, and the scripts that benches and records use |
| tests/ | the sequencer's benches, the planted faults and the scripts' unit tests |
| doc/ | datasheet, design review table, records and design notes |
