# Static pump balance depends on the time step

## Symptom

Each transient bench of the delay loop was rerun once at tt with its largest time step halved, to show that its figures are converged. Every row moved by less than a tenth of its limit except the static replica error, which moved from -2.6 ps to +19.0 ps against a limit of 39 ps.

| Bench | Figure | Step | Figure at half the step | Limit |
|---|---|---|---|---|
| timing | lock_us | 0.576 us at 100 ps | 0.576 us | 1.5 us |
| timing | span_ns | 9.931 ns | 9.940 ns | 9.7216 to 10.1184 ns |
| timing | inl_lsb | 1.056 LSB | 0.979 LSB | 1.5 LSB |
| timing | loop_gain | 0.414 | 0.407 | 0.2 to 0.6 |
| timing | unit_error_pct | 0.64 % | 0.68 % | 1 % |
| timing | static_error_ps | -2.6 ps | +19.0 ps | 39 ps |
| loop_clamp | zero_lock_us, half_lock_us | 0.596, 0.596 us at 100 ps | 0.596, 0.576 us | 1.5 us |
| loop_clamp | zero_reversals, half_reversals | 0, 0 | 0, 0 | 0 |
| loop_hold | hold_lock_us | 0.271 us at 100 ps | 0.271 us | 1.5 us |
| loop_hold | hold_reversals | 0 | 0 | 0 |
| clkgen | start_skew_ps | -1.18 ps at 0.5 ns | -1.50 ps | 20 ps |
| clkgen | runts, awake_after_sleep | 0, 0 | 0, 0 | 0 |
| cp | clamp_ua | 45.5 uA at 20 ns and 1 ns | 45.3 uA | 28 uA |
| cp | gain_est | 0.485 | 0.458 | 0.2 to 0.6 |
| cp | hold_drift_mv | -0.56 mV | -0.53 mV | 1 mV |
| loop_sleep | total_ua | 0.030 uA at 2 ns | 0.018 uA | 0.35 uA |
| done | done_awake_v | 0.0007 V at 2 ns | 0.0007 V | 0.18 V |

The runs at the bench's own step are `signoff sim signoff/fretrace.toml BENCH --corner tt`. The runs at half the step are the same decks with only the tran line changed, run by ngspice on the netlists that signoff wrote, followed by the bench's own post script. All figures are from the schematic.

## Cause

The static error is the pulse-width difference at which the up and dn charges balance, a fraction of a femtocoulomb out of about 10 fC a pulse. The tails that set it last a few nanoseconds after each pulse and are integrated with steps near the largest step, so at 100 ps their charge is resolved only to a few tenths of a femtocoulomb. The pump bench shows the same: its overlap charge moves from -0.47 fC to -1.99 fC at tt when its largest step is halved.

## Fix

The static error is also read from a short bench, loop_static (benches/loop_static.sp), which keeps the timing bench's circuit (ft_bias, ft_vsdg at delay code 0, ft_pfd, ft_cp) but drives ra, rb, clr, lat, run, pen and pwr from ideal sources with the clock generator's timing, so the pump runs from the first frame. A first run at the timing bench's 100 ps step starts from vctrl at 0 V and locks through the clamp in 30 frames. A second run at 25 ps starts from the vctrl that the first one reached and runs 20 frames. The figure is the mean of replica A's edge less replica B's over frames 16 to 20, and settle_shift_ps is that mean less the mean of frames 11 to 15. Twenty frames are needed at ss, where the loop removes only about a fifth of the error in a frame near lock (loop-gain-slow-corner.md), and the first run leaves it about 40 ps from the balance at 25 ps. The timing bench keeps its 100 ps step and all its rows, static_error among them. loop_static reports through a stretch row (static_error_fine), because the two benches do not read the same value. At tt, after the change in static-error-dn-tail.md, the timing bench rerun at 50 ps settles at -16.4 ps in every frame from 712 ns to the code sweep (-15.7 ps at 100 ps), while loop_static reads -0.2 ps. The same loop_static deck with the followers, the latch and ladder loads and the sequencer's fclk load of the timing bench in place of its fixed bias sources also reads -0.2 ps, so the 16 ps come from the clock generator's outputs, which loop_static replaces by ideal sources. Which of its edges moves the balance was not found.

| Steps (first run, second run) | static_error_ps | settle_shift_ps | CPU |
|---|---|---|---|
| 100 ps, 25 ps | -0.2 ps | 0.0 ps | 202 s |
| 50 ps, 12.5 ps | +0.7 ps | 0.0 ps | 322 s |

Both runs are at tt on the schematic, the first `signoff sim signoff/fretrace.toml loop_static --corner tt --schematic`, the second the same deck with both tran lines halved, run by ngspice on the netlists that signoff wrote. Halving moves the figure by 0.9 ps, under a tenth of the 39 ps limit. An earlier form of the bench (15 frames, before the change in static-error-dn-tail.md) read 39.9, 40.4 and 41.1 ps with its second run at 50, 25 and 12.5 ps. At ss the last five frames are still 4.0 ps above the five before them, and a run of 30 frames settles 2 ps higher (15.0 ps in frame 30). The bench takes 187 to 219 CPU seconds a corner.

The loop decks later moved to a truncation tolerance of 1, after which the timing bench itself holds the static error to a few picoseconds at every corner and moves it by 1.3 ps when its step is halved at ss (doc/notes/bench-cost.md). loop_static still reads about 18 ps at ss against 1.6 ps in the timing bench, for the reason above that was not found.
