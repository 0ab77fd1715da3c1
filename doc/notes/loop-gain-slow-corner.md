# Loop gain low at the slow corner

## Symptom

The loop_gain row (median fraction of the error that one frame removes near lock, 0.2 to 0.6) read 0.369 at tt, 0.114 at ss and 0.558 at ff in the CI timing runs on main (schematic, `signoff sim signoff/fretrace.toml timing --corner CORNER`, 100 ps step). After the changes in vctrl-wake-step.md and static-error-dn-tail.md the same bench gives 0.466, 0.088 and 0.526. The median at ss is noisy, because its steps of 30 to 70 ps a frame are not much larger than the 20 ps or so that the 100 ps step leaves on each edge, and the method below gives 0.34, 0.11 and 0.52 for the new runs. Lock is still monotonic and takes 0.59 us at ss.

## Cause

The gain per frame is the vctrl step per unit of error times the error's sensitivity to vctrl. Both were read from the CI runs on main, the first as the median vctrl step per unit of error and the second from a straight line fitted to error against vctrl, over the frames between the clamp and lock with errors under 0.4 ns.

| Corner | vctrl step per ns of error | Error per mV of vctrl | Ramp current's gm/I at lock | Gain |
|---|---|---|---|---|
| tt | 5.8 mV | 61 ps | 6.1 /V | 0.35 |
| ss | 4.5 mV | 31 ps | 3.1 /V | 0.14 |
| ff | 6.7 mV | 82 ps | 8.2 /V | 0.55 |

The pump explains a factor of 1.5 between ss and ff, the converter a factor of 2.6. At ss the lock current is about 23.4 uA, because the threshold resistors and the ramp capacitors are both high there, while the converter reaches only 32.4 uA. A dc sweep of the converter at ss (a copy of the cp deck with cell xa alone, vca swept) shows why. The cascode Mg2 needs 1.35 V from source to gate at 30 uA with its gate at vcr (0.13 V), so gx sits at 1.44 V and leaves Mg1 only 0.18 V, in triode. Above about 20 uA every further current step has to come from pulling vgr down, and vgr falls from 0.23 V at 21.5 uA to 0.16 V at 28 uA, where Mv also leaves saturation. The ramp sources in ft_ramp are the same stack on the same gates, so the converter cannot be changed alone.

## Fix

None in this change. A uniform change (hold capacitor, pump current) cannot help, since the spread from ss to ff is 3.9 times and the row allows 3. Headroom for the stack at ss is the cause, and it must be found in ft_ramp and ft_cp together, for example wider cascodes (Mg2 and each ramp cascode) so that gx falls, which moves the ramp's matching, span and t0 rows as well. A pump current taken from the converter's own output would make the gain follow gm rather than gm/I. At half the lock current (21.5, 23.4 and 16 uA) the table above gives about 0.41 at tt, 0.23 at ss and 0.41 at ff, but it changes the pump, the clamp and the static balance at every corner and was not tried.
