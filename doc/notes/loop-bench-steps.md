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

None yet. The timing bench keeps its 100 ps step because halving it roughly doubles its CPU time, and the static error row is read with this caveat. A short bench that starts near lock and runs twenty frames at 25 ps would settle the figure within the CPU budget.
