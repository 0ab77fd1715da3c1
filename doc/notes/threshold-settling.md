# The drawn threshold moved within the frame and after a code change

## Symptom

The timing bench at tt on the extracted ft_vsdg gave a delay INL of 4.80 LSB, while the static threshold line of the same extracted netlist has an INL of 0.067 LSB (benches/vsdg_line.sp). With each code held for two frames, the delay steps for eight codes lay between 0.54 and 0.83 ns (0.63 ns nominal) even in the second, settled frame, and the first frame after a code change was off by up to 3.1 LSB against the second.

## Cause

vth was one long net. Its tracks ran through the seven code latch rows, where the group switches sat, to the threshold loads and the comparator, and it carried 146 fF of wiring, 48 fF of it to vdd. The kick of the comparator's input pair at each ramp reset and release then decayed over several nanoseconds, and the time it took depended on which groups were on. After a code change the edges of the switch drives q and xb also reached the cascode bias vbc and the unit drain nodes s (128 to 296 fF each, since they run through every row of the unit array) through the wiring. Removing the wiring capacitance of the s nodes, or of vbc and vbu, from the extracted netlist cut the first-frame error at tt to about 0.45 LSB.

## Fix

The cascodes, switches and dumps of all groups now sit in two rows beside the threshold loads, one for the main array and one for replica A, aligned at the lower edges of their devices, and vth and vtha are joined by spines beside their own drops. vth carries 61.6 fF of wiring, vtha 83.8 fF and vthb 47.1 fF. Signals and biases are kept apart by supply tracks in the channels and in the spine columns, and tall devices keep a wider gap. The settled steps are now even, and the first-frame error is smaller, but it is still several times the schematic's.

| Corner | First frame against the next, extracted | Schematic | Settled INL, extracted | Schematic |
|---|---|---|---|---|
| tt | 1.36 LSB | 0.21 LSB | 0.90 LSB | 0.69 LSB |
| ss | 2.69 LSB | 0.61 LSB | 0.44 LSB | 0.65 LSB |
| ff | 1.76 LSB | 0.09 LSB | 1.70 LSB | 1.76 LSB |

Figures from benches/vsdg_settle.sp (`signoff sim signoff/fretrace.toml vsdg_settle`, with `--schematic` for the schematic), codes 0 to 112 in steps of 16 and 127. The bench holds vctrl at a guess near lock, so its settled INL is read at a step of 60 to 79 ps, not at lock. The run took 220 s of CPU for the three corners on the extracted netlist and 68 s on the schematic. Its largest step is its 100 ps print step, and halving it at tt on the extracted netlist gave a first-frame error of 1.354 LSB against 1.362 LSB, in 87 s of CPU.

A group that is switched off is dumped to ground, so a group switched on must first charge its node g from 0 V with its own current. A dump node held near the threshold would remove that swing. The timing bench reads each code in the frame right after the one that latches it, while the sequencer discards that frame after a change of delay code (the design review, finding 19).

With the larger ramp sources and load mirror of the span match, the schematic with its wire estimates gives a first-frame error of 0.47, 0.60 and 0.20 LSB at tt, ss and ff (0.53, 0.73 and 0.12 LSB before the change), and a settled INL of 0.88, 0.54 and 0.88 LSB (0.93, 0.35 and 1.35 LSB before), from `signoff sim signoff/fretrace.toml vsdg_settle --corner tt,ss,ff` in 105 s of CPU. The extracted netlist was not run again.
