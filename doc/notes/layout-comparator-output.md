# The extracted delay generator's t0 stayed over 4 ns

## Symptom

On the extracted ft_vsdg at tt the timing bench gave t0 of 4.24 ns against the 4 ns of delay_t0, after the drawn comparators had already been reworked once (see the note on the comparator wiring). The open-loop bench benches/vsdg.sp, which locks by two trial frames and then steps the code once a frame, shows the same gap in a minute of CPU: 4.260 ns extracted against 3.392 ns on the schematic at tt.

The open-loop figures in this note come from `signoff sim CONFIG vsdg --corner tt`, where CONFIG is a temporary copy of signoff/fretrace.toml that adds benches/vsdg.sp as a bench and names that attempt's layout and merged extraction for ft_vsdg (see doc/vsdg_layout.md). All are extracted views unless marked.

## Cause

Removing the wiring capacitance of chosen nets from the extracted netlist shows where the time goes. On the layout as it was, removing it from o, ob, ob2 and ob3 gave t0 of 3.651 ns, and from every net inside the three comparators 3.407 ns, close to the schematic. On the fourth attempt below, o alone (4.2 fF) was worth 0.14 ns, fp and fm together 0.19 ns, and the 0.48 fF between o and ob alone 0.07 ns. The sense inverter Mt1 sits at its trip point until the crossing, so it multiplies the coupling from its output back to its input, and its own gate area was the largest load on o.

Every device had its own guard ring and every net its own channel track and drops, so each of the four nets from o to the output carried 4 to 10 fF. The drain and source drops started at the middle of each strip, and the input row, whose 60 um tail sets its height, put 20 to 30 um of drop on fp and fm.

## Fix

The output side of each comparator is one compact cell, ft_vsdg_output: the load Mlo over the cascode Mcm, the power-down switch Moff, the clamp follower Mclp and the four inverters, drawn without guard rings between one shared well tap and one substrate tap. Each column's drains are joined in metal2, each stage's gate is reached in metal1 between the two rows, and o crosses to the sense inverter over the empty upper row so that it stays clear of ob. Only dio, vcn, fm, pwrb, clps and the output leave the cell. Drain and source drops now leave from the lower end of each strip, and the input row is aligned at its lower edge.

The layout alone brought t0 to 3.903 ns at tt. The third attempt gave 4.084 ns at ss in the timing bench against 3.941 ns at tt in the open-loop bench, so this would have left about 4.04 ns at ss, an estimate that was not run. Mt1 was then taken from 0.84/0.5 to 0.42/0.25 um in ft_ctcomp. Its W/L, and with it its drive and the crowbar current before the crossing, are unchanged, and its gate area is a quarter. Mt1 had been widened to drive the 9 fF of wiring on ob, which is now 1.7 fF.

| Attempt | t0, tt | Wiring on o, ob, ob2, ob3 |
|---|---|---|
| layout as committed | 4.260 ns | 9.9, 8.1, 4.3, 6.8 fF |
| 1, compact cell with Mt1 and the first two buffers | 4.047 ns | 9.4, 3.5, 1.5, 4.5 fF |
| 2, with Moff and Mclp in the cell | 3.960 ns (3.887 ns at ff) | 5.8, 2.0, 1.5, 4.5 fF |
| 3, with the last buffer | 3.941 ns | 6.1, 1.9, 1.4, 1.6 fF |
| 4, with Mlo and Mcm | 3.909 ns | 4.2, 2.0, 1.4, 1.6 fF |
| 5, o routed over the upper row, away from ob | 3.903 ns | 4.2, 1.9, 1.4, 1.6 fF |
| 6, Mt1 0.42/0.25, drops from the strip ends | 3.750 ns | 4.1, 1.7, 1.4, 1.6 fF |
| 7, input row aligned at its lower edge | 3.732 ns | 4.1, 1.7, 1.4, 1.6 fF |

On the final layout, which also carries the bias shield from the note of that name, the timing bench (`signoff sim signoff/fretrace.toml timing --corner C`) gives t0 of 3.767, 3.946 and 3.727 ns at tt, ss and ff on the extracted netlist, and 3.301, 3.415 and 3.299 ns with `--schematic`. The margin at ss is 54 ps. On the schematic the faster comparator raises loop_gain at ff from 0.561 (the same run with Mt1 at 0.84/0.5) to 0.642, over its limit of 0.6, while the extracted netlist gives 0.560. The comparator bench (`signoff sim signoff/fretrace.toml ctcomp --corner C`, schematic) gives a spread of 16.1, 10.0 and 16.9 ps at tt, ss and ff, against 17.5, 11.6 and 11.7 ps in the last CI record, and a mean delay of 1.250, 1.490 and 1.113 ns.

The third attempt, run through the timing bench (`signoff sim CONFIG timing --corner ss`, extracted), gave t0 of 4.084 ns at ss. Other sizes of Mt1, each drawn and extracted on the fifth layout, gave 3.965 ns at 0.42/0.5, 3.804 ns at 0.84/0.35, 3.800 ns at 1.26/0.35, 3.770 ns at 0.84/0.25 and 3.766 ns at 0.6/0.25. The sizes with a larger W/L than 0.84/0.5 would raise the crowbar current and the active power for at most 0.015 ns, so 0.42/0.25 was kept.

fp and fm still carry 31 fF each, of which about 9 fF lie inside the pair and sink devices themselves.
