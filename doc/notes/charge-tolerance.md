# Latch decisions followed the time step

## Symptom

In the history bench at ss the latch decided wrong with 18 LSB at its held nodes when the largest time step was 100 ps, and with 1 LSB when it was 50 ps. The gear method gave other wrong decisions. With a 20 ps step every decision was right. The ladder step bench gave 0.14 LSB at tt and 0.49 LSB at ss in its second frame, and the same deck with a tighter charge tolerance gave 1.0 and 2.8 LSB.

## Cause

ngspice bounds the local truncation error of each capacitor's charge by reltol times the charge or by chgtol, whichever is larger. The default chgtol is 1e-14 C. The StrongARM's regeneration nodes hold a few fF, so a few fC, and the error bound there was set by chgtol alone. The step control then let a 90 ps step run through the regeneration, and the integration error picked the result. The ladder's internal nodes are in the same range, and the slow tail of a carry was integrated too coarsely.

## Fix

Every front-end bench that decides or settles sets chgtol to 1e-16. The decision then no longer depends on the largest step, and the runs are shorter because the step control is trusted: the history bench at ss takes 7 CPU seconds with a 1 ns print step and 16 seconds with a 20 ps largest step, and both give the same decisions and held values within 0.01 LSB. The same setting is needed in any deck in which the latch decides, the whole-macro capture included.

Each transient figure was checked by halving the largest step (100 ps, the print step, against 50 ps). Runs at ss from the schematic, with `ngspice -b` on the deck as signoff writes it:

| Bench, figure | 100 ps | 50 ps | Limit |
|---|---|---|---|
| decide, margin_ns | 0.631 | 0.597 | at least 0 |
| history, wrong (held_lsb) | 0 (0.866) | 0 (0.872) | 0 |
| dc_probe, error_lsb | 0.297 | 0.297 | 0.5 |
| restart, wrong (held_lsb) | 0 (0.903) | 0 (0.911) | 0 |
| ladder_step, error27_lsb | 2.823 | 2.824 | 0.5 |
| offset, offset_mv (mismatch off) | 0.098 | 0.098 | reported |

The ladder step figure in this table is from the ladder before its units were shortened (see ladder-carry-settling.md).
