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
| fast_hot_low | | -11.9 ps | 0.2 ps | -38.3 ps |
| ss_passives_low | | -11.9 ps | 0.0 ps | -19.0 ps |
| slow_cold | | +0.7 ps | 0.3 ps | -48.0 ps |
| ff_passives_high | | +4.4 ps | 0.3 ps | -23.3 ps |

The W=1.0 column is `signoff sim signoff/fretrace.toml loop_static --corner CORNER --schematic` in its final form, and at the crossings the same bench in a copy of the crossing configuration. The last column is the timing bench on the same netlists, which still carries the static_error row. The CI crossing run on main had read 48.8 ps at ss_passives_low from the timing bench.

The timing bench reads lower than loop_static. At tt it settles at -16.4 ps when run at 50 ps, 16 ps below loop_static, and the difference comes from its clock generator (loop-bench-steps.md). At ss and at the slow_cold crossing (-48.0 ps) its figure is not a settled error. The loop there removes about a ninth of the error in a frame, and the five frames before the code sweep are still on their way in from -151 ps 13 frames earlier. At ff it alternates between -8 and -35 ps from frame to frame at its 100 ps step, and at fast_hot_low it reads -38.3 ps. The row is therefore missed at ss (-47.0 ps) and at slow_cold on a figure that measures the approach to lock. If the 16 ps of the clock generator hold at every corner, W=1.0 leaves the settled error between about -28 and -1 ps, and W=1.3 between about +24 and +40 ps. A width near 1.15 would centre the timing bench's settled figures better, but was not run. The same change moves the cp bench's overlap charge (up and dn together for 0.9 ns, vctrl held) from -0.88 to -0.13 fC at tt, from 0.22 to 0.55 fC at ss and from -0.35 to +0.11 fC at ff, although that bench's 1 ns largest step is too coarse for these charges.

## Loop rows

The change moves the pump's balance, so the timing, loop_clamp and loop_hold benches were run again at the three corners (`signoff sim signoff/fretrace.toml BENCH --corner CORNER --schematic`, with Mdh and Mcd of vctrl-wake-step.md in place). The first figure in each cell is the CI run on main, the second this change.

| Row | tt | ss | ff |
|---|---|---|---|
| lock_time | 0.576, 0.576 us | 0.586, 0.586 us | 0.575, 0.575 us |
| lock_monotonic | 0, 0 | 0, 0 | 0, 0 |
| loop_gain | 0.369, 0.466 | 0.114, 0.088 | 0.558, 0.526 |
| unit_start | 1.11, 0.087 % | 1.81, 0.005 % | 1.53, 0.067 % |
| delay_t0 | 3.317, 3.316 ns | 3.415, 3.412 ns | 3.155, 3.149 ns |
| delay_span | 9.952, 9.879 ns | 9.955, 9.949 ns | 9.986, 9.918 ns |
| delay_inl | 0.899, 1.054 LSB | 0.893, 0.936 LSB | 1.539, 1.136 LSB |
| clamp_lock_zero | 0.596, 0.596 us | 0.606, 0.606 us | 0.575, 0.575 us |
| clamp_monotonic_zero | 0, 0 | 0, 0 | 0, 0 |
| clamp_lock_half | 0.596, 0.596 us | 0.606, 0.606 us | 0.555, 0.555 us |
| clamp_monotonic_half | 0, 0 | 0, 0 | 0, 0 |
| clock_hold_relock | 0.211, 0.291 us | 0.221, 0.221 us | 0.251, 0.251 us |
| clock_hold_monotonic | 0, 0 | 0, 0 | 0, 0 |

The unit_start figures on main are the sample at -0.5 ns that unit-threshold-kickback.md replaces. At tt the clock stop of loop_hold now finds replica A's dn pulse on rather than the clamp, as it did at ff on main, so vctrl runs down to 0 V during the stop and relocks through three clamp frames. The span moves by -73, -6 and -68 ps and the INL by +0.16, +0.04 and -0.40 LSB at tt, ss and ff. The INL's step check in loop-bench-steps.md moved it by 0.08 LSB at tt. Of these three benches only the timing bench at tt was run again at half its step (tt at 50 ps: unit_start 0.087 %, static error -16.4 ps, loop gain 0.381, span 9.893 ns, INL 0.83 LSB, run by ngspice on the netlists that signoff wrote, with the bench's post script).
