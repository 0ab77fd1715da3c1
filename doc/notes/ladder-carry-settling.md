# The ladder settled slowly after a carry

## Symptom

With chgtol at 1e-16 the ladder step bench (code 127 to 128, judged in the second frame, 27 ns after the code arrives) gave 1.0 LSB at tt and 2.8 LSB at ss, against 0.5 LSB. The sequencer uses exactly this comparison, so a carry inside a capture window would be read with that error.

## Cause

After the latch opens, the tap first rises towards the MSB's new level, 21 mV (27 LSB) above the final value at ss, and only then falls back. The MSB leg reaches the tap through one 2R leg, while the lower bits arrive through a chain of R sections, each loaded by the body capacitance of its res_high_po units. The slow return is set by that distributed RC, which grows with the square of a unit's length at a fixed width. The switches are not the cause: every bit changes within 1 ns of lat.

## Fix

The units are 0.69 x 90 (about 43k) instead of 0.69 x 120, and the MSB leg is built of four parallel pairs (R24, R24b, R25, R25b, each two units with mult=2), so it has the resistance of two units at four times their area. The slower MSB leg lowers the overshoot, and its larger area reduces the mismatch that sets the 127 to 128 step. Ladder step and dnl, from the schematic (ss is the worst corner for both):

| Units | ladder_step error27 at ss | ladder_dnl, worst of 30 at ss |
|---|---|---|
| 0.69 x 120 | 2.8 LSB | not run with these benches |
| 0.69 x 60 | 0.005 LSB | 1.08 LSB |
| 0.69 x 75 | 0.067 LSB | 0.96 LSB |
| 0.69 x 90 | 0.36 LSB | 0.87 LSB |
| 0.69 x 90, MSB leg and R23 at four times the area | 0.95 LSB | 0.47 LSB |
| 0.69 x 90, MSB leg at four times the area | 0.20 LSB | 0.68 LSB |

The last line is the design. Its systematic dnl with mismatch off is 0.12 LSB at ss.

The settling figures in the table come from ngspice run without signoff's start-up file, and the dnl figures from signoff runs. With signoff's start-up file, which sets ngbehavior to hsa, a 0.69 x 90 unit has 8.1 fF of body capacitance at ss instead of 16.3 fF, and the design's ladder_step error at ss is 0.018 LSB instead of 0.20 LSB. The row holds under both readings, and the length was chosen on the slower one. Its worst dnl over 30 samples is 0.67, 0.68 and 0.67 LSB at tt, ss and ff (`signoff sim signoff/fretrace.toml ladder --corner tt,ss,ff`).
