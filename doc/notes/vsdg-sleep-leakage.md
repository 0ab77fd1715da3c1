# The delay generator drew 1.33 uA asleep at the fast hot corner

## Symptom

With en low and the clock running, ft_vsdg drew 1327 nA from vdd at ff, 1.98 V and 85 C (benches/vsdg_sleep.sp). Separate supplies put 900 nA in the three comparators and 480 nA in the code latch of ft_idac. The ramps and ft_iref drew under 1 nA.

## Cause

Every logic pfet_01v8 that is off in sleep sat at L = 0.15 um with the full supply across it. At ff and 85 C the kit's model leaks 57 nA per um of width in the 0.15 um bin, 1.4 nA at 0.18 um and 4.5 pA at 0.25 um. In each comparator the output driver Mb3p (4 um), the clamp supply switch Mcls (2 um) and the first buffer Mb1p (1 um) are off in sleep. In ft_idac every bit holds an off pfet in its nand, its feedback inverter and its output inverter.

## Fix

The logic pfets of the code latch are drawn at L = 0.25 um and the comparator's buffer pfets and Mcls at L = 0.18 um, which keeps the drive of the output edge. The code latch has 5 ns to settle while lat is high, so its timing is unchanged in practice. The same static run now gives the following currents (schematic, `signoff sim signoff/fretrace.toml vsdg_sleep --corner C`, with the code latch's clock buffers at 4 um and the comparator's sense inverter at 0.84 by 0.5 um).

| Corner | Sleep current of ft_vsdg |
|---|---|
| ff, 1.98 V, 85 C | 15.4 nA |
| ff, 1.62 V, 85 C | 9.7 nA |
| tt | 0.44 nA |
| ss | 0.26 nA |

The run's largest step is its 1 ns print step. Halving it at ff gave 15.435 nA against 15.435 nA, in 17 s of CPU.
