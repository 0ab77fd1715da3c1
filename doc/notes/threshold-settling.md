# The drawn threshold moved within the frame and after a code change

## Symptom

The timing bench at tt on the extracted ft_vsdg gave a delay INL of 4.80 LSB, while the static threshold line of the same extracted netlist has an INL of 0.067 LSB (benches/vsdg_line.sp). An open-loop run of the extracted block at tt with each code held for two frames showed delay steps of 0.54 to 0.83 ns for eight codes (0.63 ns nominal) even in the second, settled frame, and vth swung by about 50 mV within each frame, against 4 mV on the schematic.

## Cause

vth was one long net. Its tracks ran through the seven code latch rows, where the group switches sat, to the threshold loads and the comparator, and it carried 146 fF of wiring, 48 fF of it to vdd. The kick of the comparator's input pair at each ramp reset and release then decayed over several nanoseconds, and the time it took depended on which groups were on.

## Fix

The cascodes, switches and dumps of all groups now sit in two rows beside the threshold loads, one for the main array and one for replica A, and vth and vtha are joined by spines beside their own drops. These rows are aligned at the lower edges of their devices, so that a tall cascode does not lengthen every drop. vth carries 59.6 fF of wiring, vtha 80.6 fF and vthb 45.5 fF. In the same open-loop run vth now moves by less than 5 mV within the frame, and the settled steps for eight codes lie between 0.60 and 0.68 ns.

The first frame after a code change is still off by 57 to 122 ps, early when groups switch off and late when group 3 switches on, where the schematic gives 2 to 3 ps. A group that is switched off is dumped to ground, so a group switched on must first charge its node g from 0 V with its own current, and the drawn g nodes carry 4.3 to 19.8 fF of wiring. The timing bench reads each code in the frame right after the one that latches it, while the sequencer discards that frame after a change of delay code (the design review, finding 19). A dump node held near the threshold would remove most of the swing.
