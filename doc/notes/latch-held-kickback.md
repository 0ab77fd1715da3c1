# The sampler kick moved the held difference at the top of the range

## Symptom

In a typical capture the sequencer reported the first code of its window, 7.5 LSB below the crest, and the capture at ss did the same. A rerun that saved the latch's nodes showed a held difference of +5 to +6 mV in the last frames before the result, with decisions both high and low. In the decision bench at ff the top case (vrefm 0.3 V, code 255, probe one LSB above the tap) decided low.

## Cause

Two effects were mixed in these runs.

The sampling switches release their channel charge and the trackb edge into the follower outputs while they turn off, and both outputs rise by 25 to 35 mV. The probe follower's gate is held by 50 Ohm, so its output recovers at once. The reference follower's gate is the ladder tap, which gives way through the follower's own gate-source capacitance (about 45 fF against 60 fF on the tap), so its output stays up longer. The held nodes follow the two outputs until the switches are fully off, and they keep a share of the difference. The kick grows with the switch charge, so it is small at the bottom of the range and largest at the top. Frames that decided high and frames that decided low moved alike, so the latch keeps no memory of the previous decision. The shift seen as the tail turns on was:

| Case, history bench layout | tt | ss | ff |
|---|---|---|---|
| bottom (vrefm 0 V, code 26) | +0.03 LSB | 0 LSB | 0 LSB |
| top (vrefm 0.3 V, code 230) | -0.45 LSB | -0.2 LSB | -0.8 LSB |

The rest was numerical. The regeneration nodes hold less charge than ngspice's default chgtol, so the time step was not held back through the decision, and decisions with up to 18 LSB at the held nodes came out wrong with a 50 ps or 100 ps largest step (see charge-tolerance.md).

## Fix

Each follower has a 2 kOhm res_high_po (0.69 x 4) in series with its gate, so the probe side's gate gives way under the kick as the tap does. Both followers keep the same cell, and the resistor adds nothing at dc. With 1 kOhm the top shift was -0.1 LSB at ff, and with 2 kOhm it is within 0.15 LSB at every corner and level. The sampling switches are 2/0.35 for bandwidth, and the kick stays balanced with them. Every deciding bench sets chgtol to 1e-16.

The shifts in the first table and the gate resistor trials were run with plain ngspice, without signoff's start-up file. The rows that cover it, from the schematic (`signoff sim signoff/fretrace.toml history dc_probe decide`, every corner):

| Row, bench | tt | ss | ff |
|---|---|---|---|
| decision_after_reversal, history: wrong decisions | 0 | 0 | 0 |
| smallest held difference as the tail turns on, history, for 1 LSB | 0.72 LSB | 0.73 LSB | 0.69 LSB |
| dc_probe_error, dc_probe | 0.17 LSB | 0.14 LSB | 0.17 LSB |
| decision_margin, decide | 0.91 ns | 0.41 ns | 0.85 ns |

At ff, 85 C and 1.62 V (`--corner ff --at vdd=1.62`), a crossing outside CI, the history bench decides right with 0.44 LSB left at the held nodes for 1 LSB at the top of the range, the dc probe error is 0.36 LSB and the decision margin 0.67 ns.
