# Static replica error over half an LSB at a fine step

## Symptom

At a 25 ps step (loop_static bench, first form with 15 frames, schematic) the replica error at lock read +40.4 ps at tt, +41.0 ps at ff and +41.5 ps at ss, where it had not settled (its last five frames were 14.9 ps above the five before). The static_error row allows 39 ps either way. At the timing bench's 100 ps step the same circuit had read +27.4, -3.7 and +23.8 ps (CI runs on main), inside the limit.

## Cause

A positive error means that replica B fires first at lock, so each frame's up pulse is longer than its dn pulse. The pump therefore needs extra up charge to balance, about 0.4 fC at 10 uA, which comes from the dn tail being larger than the up tail. The gate capacitor Mcds on ds was sized at the 100 ps step to even the two tails (pump-gate-tails.md). At 100 ps the tails, which last a few nanoseconds after each pulse, are integrated with steps near the largest step and their charge is misjudged by a few tenths of a femtocoulomb, so Mcds came out too large. The error is nearly the same at all three corners, because Mcds is a gate and tracks Mu across corners.

## Fix

Mcds is drawn at W=1.0 instead of 1.3 (L=0.6), which takes about 1.5 fF off ds. On loop_static at tt this moved the error from +40.4 ps to -0.2 ps.

| Corner | Mcds W=1.3, first form of the bench | Mcds W=1.0 | settle_shift_ps | Timing bench at 100 ps |
|---|---|---|---|---|
| tt | +40.4 ps | -0.2 ps | 0.0 ps | -15.7 ps |
| ss | +41.5 ps, not settled | +12.8 ps | 4.0 ps | -47.0 ps |
| ff | +41.0 ps | -10.4 ps | -0.8 ps | -24.3 ps |
| fast_hot_low | | -11.9 ps | 0.2 ps | |
| ss_passives_low | | -11.9 ps | 0.0 ps | |

The W=1.0 column is `signoff sim signoff/fretrace.toml loop_static --corner CORNER --schematic` in its final form, and at the crossings the same bench in a copy of the crossing configuration. The last column is the timing bench on the same netlists, and its spread shows why the row now takes its figure from loop_static. The CI crossing run on main had read 48.8 ps at ss_passives_low from the timing bench. The same change moves the cp bench's overlap charge (up and dn together for 0.9 ns, vctrl held) from -0.88 to -0.13 fC at tt, from 0.22 to 0.55 fC at ss and from -0.35 to +0.11 fC at ff, although that bench's 1 ns largest step is too coarse for these charges.
