# The comparator bench lost its ramp at the slow corner

## Symptom

benches/ctcomp.sp drove the comparator from a 50 Ohm source onto a copy of the ramp capacitor, so the input pair's kick on the real ramp node never entered the spread figure. Driving it from ft_ramp with the earlier bench bias stack gave no figure at ss: the ramp stopped near 0.2 V and the operating point needed source stepping.

## Cause

The stack set the cascode gate vcr through a 43 kOhm res_high_po carrying 20 uA, which left vcr near ground at ss, 1.62 V and -40 C, where a pfet_01v8 of 8/1 um needs a source-gate voltage of about 1.35 V for 22 uA. A narrower diode in its place was no better. The ramp slope against vctrl is also strongly bent at ss (16, 44 and 62 mV/ns at 0.7, 0.8 and 0.9 V) and flat above lock, so a secant search for 50 mV/ns overshot.

## Fix

The bench now takes the ramp bias from ft_cp itself, with the pump idle and vctrl set through 1 kOhm. vctrl is found by false position (Illinois) between 0.6 and 1.1 V for 50 mV/ns measured 2 to 7 ns after release, and the figure is printed only when the slope is within 1 mV/ns of that. The comparator then sees the real ramp node of ft_ramp with its cascoded source.

Results on the schematic, `signoff sim signoff/fretrace.toml ctcomp --corner C`, with the sense inverter Mt1 at 0.84 by 0.5 um:

| Corner | Spread, 0.08 to 0.70 V | Mean delay | CPU |
|---|---|---|---|
| tt | 22.3 ps | 1.27 ns | 95 s |
| ss | 13.7 ps | 1.56 ns | 87 s |
| ff | 25.4 ps | 1.01 ns | 79 s |

The sweep's largest step is its 2 ps print step. Halving it to 1 ps at tt gave 22.289 ps against 22.287 ps, in 154 s of CPU.
