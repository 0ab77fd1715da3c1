# Unit threshold read inside the comparators' kickback

## Symptom

The unit_start row (replica A's unit threshold at the first pump frame against its final value, at most 1 %) read 1.11 % at tt, 1.81 % at ss and 1.53 % at ff in the CI run of the timing bench on the schematic (`signoff sim signoff/fretrace.toml timing --corner CORNER`). Earlier runs gave 1.0 to 2.4 % at the corners and crossings, and moving the pump start later (pump-start-delay.md) did not bring it under 1 %.

## Cause

The figure took vtha less vthb 0.5 ns before a frame starts, assuming that no comparator disturbs the threshold lines there. In fact the lines swing by about 5 % of the 128-unit threshold within every frame, from the inputs of the replica comparators as their ramps are released, cross and reset. At tt the difference is 0.4923 V to 0.5169 V within one frame before the pump starts. At 0.5 ns before a frame, replica B's ramp is far above its threshold and the lines are still recovering from the reset at 15 ns, so the sample depends on which replicas fired in the frame before.

Before the pump starts, vctrl sits below lock and replica A does not fire. From the first pump frame on it fires in every frame. The sample therefore compared two different kickback patterns, not two levels of the unit current. At tt the sample fell from 0.4980 V to 0.4910 V over the first two pump frames, while the unit line itself had been flat since 330 ns.

The load is resistive, so in a periodic state the mean of the threshold over a frame is exactly its unit current times the load, whatever charge the comparators inject and take back. The frame mean at tt is flat within 0.01 % from 330 ns until the pump starts at 394 ns, and it stays within 0.07 % of its final value from then on.

## Fix

scripts/timing_figures.py now compares the mean of vtha less vthb over the first pump frame with its mean over the last whole frame. The limit is unchanged. A test with a zero-mean kick of 2 % in every pumped frame checks that the kickback no longer counts.

| Corner | Sample at -0.5 ns | Frame mean |
|---|---|---|
| tt | 1.11 % | 0.068 % |
| ss | 1.81 % | 0.006 % |
| ff | 1.53 % | 0.041 % |

Both columns are from the same CI timing runs on main (schematic), read again with the new script (`SIGNOFF_DIR=RUN python3 scripts/timing_figures.py`). With the pump changes of vctrl-wake-step.md and static-error-dn-tail.md the timing bench gives 0.087 % at tt, 0.005 % at ss and 0.067 % at ff (`signoff sim signoff/fretrace.toml timing --corner CORNER --schematic`), and 0.019 %, 0.003 % and 0.014 % at the fast_hot_low, slow_cold and ff_passives_high crossings, where the crossing runs on main had read 2.20 %, 1.46 % and 2.40 % on the old sample, and 0.047 % at ss_passives_low. Run again at a 50 ps step at tt, the bench gives 0.087 % as at 100 ps. The swing of the threshold lines within a frame belongs to ft_ctcomp and ft_iref. It is common to the replicas at lock, so the loop takes it up, but its size (about 12 mV on a 0.5 V threshold) was not known before.
