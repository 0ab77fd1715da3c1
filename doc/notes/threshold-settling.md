# The drawn threshold settles too slowly for the frame after a code change

## Symptom

The timing bench at tt on the extracted ft_vsdg gives a delay INL of 4.80 LSB, while the static threshold line of the same extracted netlist has an INL of 0.067 LSB (benches/vsdg_line.sp). The delay steps between the timing bench's codes alternate between 0.43 and 0.84 ns against 0.625 ns nominal, in step with the bits that change.

## Cause

The timing bench reads each code in the frame right after the one that latches it. A group that is switched off is dumped to ground, so a group switched on must first charge its node g from 0 V to the threshold with its own current, 0.4 uA for group 0. The drawn g nodes carry 4.2 to 28 fF of wiring, and the threshold node vth 146 fF, which roughly doubles the time they need. The unit drain nodes s3 and s6 carry 141 and 340 fF, because they run through every row of the unit array.

## Fix

Not fixed. The layout can shorten the group wiring only a little. A dump node held near the threshold, rather than at ground, would remove most of the swing, and the timing bench should read each code in the frame that the sequencer uses, as the design review's finding 19 asks.
