# The latch did not decide at ss and -40 C with typical or low resistors

## Symptom

In the crossing runs the decide bench found no decision at slow_cold (ss, 1.62 V, -40 C, typical passives) and at ss_passives_low (res and cap low), while the ss corner itself (res and cap high) decided with 0.41 ns to spare. In both failing runs the top case decided and the bottom case (probe and vrefm at 0 V) did not. The latch inputs at the bottom were 0.742 V and 0.633 V, against 0.845 V at ss. At ff_passives_high the highest latch input was 1.4226 V, over the 1.42 V of the latch_input_high row.

## Cause

Two effects met at the slow, cold corner.

The follower gate line was 20 uA from the ibias mirror in 42k of res_high_po, so the followers' source-gate voltage, and with it the latch input level, was a resistance times a fixed current. It followed the resistor's corner (325 Ohm per square, plus or minus 48) and its temperature coefficient. Over the corners and crossings the bottom input ran from 0.633 V to 0.993 V, so the window between the two latch input rows was used up by the resistor alone.

The latch also needed more input level at ss and -40 C than it used to. The boost capacitors (1.2 x 1.2, from clke to the held nodes) lift the held inputs as the tail turns on. When the input pair grew to 8/0.3 for offset, its gate became most of the held node, and the same capacitors lifted the inputs by about a third as much as before. Between the input pair's threshold and the 1.62 V supply, the held nodes then discharged slowly and the regeneration started late. A sweep of the bottom level with the first circuit, from plain ngspice runs on the decide deck with the cells that `signoff sim` writes (no start-up file), with probe, vrefm and vrefp moved together:

| Crossing | Latch input | Decision margin |
|---|---|---|
| slow_cold | 0.742 V | no decision |
| slow_cold | 0.789 V | 0.09 ns |
| slow_cold | 0.837 V | 0.26 ns |
| ss_passives_low | 0.822 V | no decision |
| ss_passives_low | 0.868 V | 0.06 ns |
| ss_passives_low | 0.915 V | 0.22 ns |

With low MIM capacitance (the cap corner alone changed) the latch was about 0.2 ns slower at the same input level.

## Fix

The follower gate line is now pulled from vdd by a diode-connected nfet_01v8 8/1 (Mfl) instead of the resistor pair. At 20 uA its gate-source voltage, body effect included, is 0.83 to 0.90 V at every corner and does not depend on the resistor corner. It moves with the supply by about 0.05 V, which the top of the window has room for.

The latch's boost capacitors C3, C4 are 1.5 x 1.5 and the capacitors to vss C1, C2 are 1.2 x 1.2 (the other way round before), so the held-node capacitance is nearly the same and the lift is larger. At ss the held inputs at the bottom of the range now rise by 0.32 V from before tck to the moment clke reaches 1 V, against 0.22 V before. A larger lift is faster but costs offset, because the input pair then decides at a larger overdrive and with less gain ahead of the regeneration pair. With the diode line in each case (decide on the crossing configuration, decide_window and offset with 30 samples from `signoff sim signoff/fretrace.toml BENCH`, schematic):

| C3, C4 | C1, C2 | decision_margin at ss_passives_low | decision_window at ss | Latch part of the offset at tt | comparator_offset at tt |
|---|---|---|---|---|---|
| 1.2 x 1.2 | 1.5 x 1.5 | 0.02 ns | no decision | 4.4 mV | 7.0 mV |
| 1.5 x 1.5 (built) | 1.2 x 1.2 | 0.40 ns | 0.12 ns | 5.0 mV | 7.5 mV |
| 1.9 x 1.9 | none | 0.51 ns | 0.48 ns | 6.6 mV | 8.6 mV |

The new decide_window bench runs the latch alone with one LSB at 0.62 V and at 1.42 V, the two ends that the latch input rows allow, each behind 1 kOhm and 13 fF. Its row, decision_window, fails at ss on the first circuit (no decision at 0.62 V), so CI holds the latch to the whole window at the slow corner without a crossing corner of its own.

Figures from the schematic, `signoff sim signoff/fretrace.toml decide --corner tt,ss,ff` and the decide bench of a crossing configuration written by scripts/crossings.py's configuration() into build/:

| Run | Margin before | Margin after | Lowest input, before and after | Highest input, before and after |
|---|---|---|---|---|
| tt | 0.91 ns | 1.01 ns | 0.817, 0.854 V | 1.280, 1.314 V |
| ss | 0.41 ns | 0.53 ns | 0.845, 0.861 V | 1.311, 1.326 V |
| ff | 0.85 ns | 1.11 ns | 0.742, 0.855 V | 1.204, 1.310 V |
| slow_cold | no decision | 0.50 ns | 0.742, 0.861 V | 1.213, 1.326 V |
| fast_hot_low | 0.95 ns | 0.98 ns | 0.853, 0.796 V | 1.257, 1.222 V |
| ss_passives_low | no decision | 0.40 ns | 0.632, 0.861 V | 1.102, 1.326 V |
| ff_passives_high | 1.15 ns | 1.15 ns | 0.993, 0.855 V | 1.4226, 1.310 V |

decision_window (`signoff sim signoff/fretrace.toml decide_window --corner tt,ss,ff`) is 0.88, 0.12 and 0.91 ns, and the first circuit gives no decision at 0.62 V at ss (0.32 ns at tt, 0.39 ns at ff).

The other deciding benches at the two failing crossings, once each on the same crossing configuration, before and after. The first circuit made two wrong decisions in the history bench at ss_passives_low, where the bottom case held -9.9 LSB for a probe 1 LSB above the tap, because the follower at a 0.63 V level had not recovered from the 20 LSB step before it:

| Bench, figure | slow_cold before | slow_cold after | ss_passives_low before | ss_passives_low after |
|---|---|---|---|---|
| history, wrong (held_lsb) | 0 (0.74) | 0 (0.60) | 2 | 0 (0.51) |
| dc_probe, error_lsb | 0.17 | 0.14 | 0.36 | 0.14 |
| restart, wrong (held_lsb) | 0 (0.91) | 0 (0.88) | 0 (0.98) | 0 (0.91) |
| ladder_step, error27_lsb | 0.003 | 0.003 | 0.0001 | 0.0001 |

The follower current at tt, 27 C, probe at 0.5 V, rose from 141 uA to 166 uA each (an operating point on the probe_bw deck), and at ff, 85 C from 184 uA to 273 uA. probe_bandwidth at ss is 1.19 GHz at -40 C and 1.09 GHz at 85 C.

The larger follower current at ff moved the balance of the sampler kick that the 2 kOhm gate resistors set (latch-held-kickback.md). At tt, ss and ff the history bench's held difference at the top of the range is shifted by -0.18, -0.19 and -0.28 LSB (the mean of the held differences for the probe 1 LSB above and 1 LSB below the tap), against -0.16, -0.18 and -0.19 LSB before, and the dc_probe error is 0.17, 0.14 and 0.30 LSB against 0.17, 0.14 and 0.17 LSB. Dummy switches that cancel the kick over-cancelled it at the top of the range and were not kept (comparator-noise.md).

Halving the largest step, at ss on the decks that `signoff sim` writes and with its start-up file: decide gives 0.534 ns at 100 ps and 0.513 ns at 50 ps (3.0 CPU seconds at 100 ps). decide_window, which takes a 50 ps step, gives 0.117 ns, and 0.113 ns at 25 ps (1.1 CPU seconds).

The whole-macro capture at tt (`signoff sim signoff/fretrace.toml sine --corner tt`, schematic) reports transition code 141 for a crest at 140.5 (crest_error_lsb 0.5) in 12.7 CPU minutes. At ss and ff (`--corner ss,ff`) it reports 141 and 140, 0.5 LSB each, with the loop 54 ps and 32 ps from lock, in 26.9 CPU minutes for the two.

The rest of ft_bias is unchanged. At tt the cp bench gives the same imax, clamp and ceiling currents before and after (67.97, 45.54 and 40.88 uA), and vsdg_units without mismatch the same 3.917 mV step.
