# Reference follower recovered slowly from the sampler kick

## Symptom

In the decision bench at tt with vrefm at 0.3 V, code 255 and the probe one LSB above the tap, the latch decided low. The bottom case (vrefm at 0 V, code 0) decided correctly. Before the change the held difference moved by -1.98 mV at the top and +0.16 mV at the bottom as the sampling switches opened, against a 0.78 mV input.

## Cause

When trackb rises, the sampling switches release their channel charge into the follower outputs, which rose by about 40 mV. The probe follower's gate is held by a 50 Ohm source, so its output recovers with the follower's own time constant. The reference follower's gate is the ladder tap, which has about 56 kOhm behind it and only a wire load. Its gate-source capacitance carried the kick onto the tap (26 mV), so inm stayed high while the switches were opening. The error grows with the input level because the switches hold more charge at 1.26 V than at 0.8 V.

## Fix

A 5 x 5 um MIM capacitor (about 50 fF) is placed on the tap, so the gate of the reference follower stays close to its DC level during the kick. The sampling switches were reduced from 2/0.35 to 1.5/0.35, which cuts the charge they release by a quarter. With the smaller hold capacitors described in follower-current.md, the held difference now moves by +0.16 mV at the bottom and -0.37 mV at the top, and both cases decide correctly with 1.08 ns to spare before the reset.

The capacitor slows the ladder. In the ladder step bench the 127 to 128 step at delay code 0 is 11 LSB off 7 ns after the code arrives and 0.14 LSB off in the second frame, which is the comparison the sequencer uses. The two errors give a time constant of about 4.6 ns. Large jumps of the reference code happen only when the delay code changes, and the sequencer then discards a frame, so a 255 code jump has 47 ns to settle. Estimated from the time constant, it is then within 0.01 LSB. A larger capacitor would cut the kick further but would spend this margin.

The switches are 2/0.35 again since a 2 kOhm gate resistor in each follower balances the kick between the two sides (latch-held-kickback.md). The settling figures above were taken with ngspice's default chgtol and read too low; with 1e-16 the 127 to 128 step was 1.0 LSB off at tt in the second frame, which the shorter ladder units mend (ladder-carry-settling.md).
