# Latch decisions followed the time step

## Symptom

In the history bench at ss the latch decided wrong with 18 LSB at its held nodes when the largest time step was 100 ps, and with 1 LSB when it was 50 ps. The gear method gave other wrong decisions. With a 20 ps step every decision was right. The ladder step bench gave 0.14 LSB at tt and 0.49 LSB at ss in its second frame, and the same deck with a tighter charge tolerance gave 1.0 and 2.8 LSB.

## Cause

ngspice bounds the local truncation error of each capacitor's charge by reltol times the charge or by chgtol, whichever is larger. The default chgtol is 1e-14 C. The StrongARM's regeneration nodes hold a few fF, so a few fC, and the error bound there was set by chgtol alone. The step control then let a 90 ps step run through the regeneration, and the integration error picked the result. The ladder's internal nodes are in the same range, and the slow tail of a carry was integrated too coarsely.

## Fix

Every front-end bench that decides or settles sets chgtol to 1e-16. The decision then no longer depends on the largest step, and the runs are shorter because the step control is trusted: the history bench at ss takes 7 CPU seconds with a 1 ns print step and 16 seconds with a 20 ps largest step, and both give the same decisions and held values within 0.01 LSB. The same setting is needed in any deck in which the latch decides, the whole-macro capture included.

Each transient figure was checked by halving the largest step (100 ps, the print step, against 50 ps), at ss, from the schematic, with ngspice run on the deck and cells that `signoff sim signoff/fretrace.toml BENCH --corner ss` writes and with signoff's start-up file:

| Bench, figure | 100 ps | 50 ps | Limit | CPU at 100 ps |
|---|---|---|---|---|
| decide, margin_ns | 0.414 | 0.389 | at least 0 | 3 s |
| history, wrong (held_lsb) | 0 (0.730) | 0 (0.741) | 0 | 10 s |
| dc_probe, error_lsb | 0.141 | 0.141 | 0.5 | 57 s |
| restart, wrong (held_lsb) | 0 (0.897) | 0 (0.903) | 0 | 29 s |
| ladder_step, error27_lsb | 0.0184 | 0.0184 | 0.5 | 4 s |
| offset, offset_mv, mismatch off | 0.058 | 0.058 | reported | 7 s a sample |

The typical whole-macro capture on these cells, with chgtol at 1e-16 and its own 100 ps step, reports transition code 141 for a crest at 140.5 (crest_error_lsb 0.5), but takes 30 CPU minutes against about 11 without the option, because the small charge bound holds back the step across the whole macro. A bound of 1e-15 C already keeps the history bench's decisions right at ss with a 100 ps step. On the same cells at tt, with bypass=1 in each case (the capture deck with one .options line added, run outside CI):

| Capture options | Transition code, crest at 140.5 | CPU |
|---|---|---|
| bypass=1 | 136 (4.5 LSB low) | 9.1 min |
| bypass=1, chgtol=1e-15 | 140 (0.5 LSB) | 13.7 min |
| chgtol=1e-16, no bypass | 141 (0.5 LSB) | 30 min |
