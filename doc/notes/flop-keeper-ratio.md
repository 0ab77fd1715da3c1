# Lean flip-flop stuck at the slow corner

## Symptom

The first lean ft_clkgen (pass-gate flip-flops with weak keepers, 162 devices) passed the clkgen bench at tt and ff but gave no output pulse at ss. The master node of the first synchronizer flop stayed at 0.48 V with its input at pwr, and pwr itself was pulled down to 1.55 V.

## Cause

The keeper inverters were drawn at L=1.5 um to make them weak. At ss and -40 C a 0.42 um by 1.5 um nfet_01v8 still conducts 28 uA at 0.8 V, while the write path through a 0.84 um by 0.25 um pfet_01v8 gives 36 uA, so the pass gate could not write a one against the keeper. An earlier form fed each toggle flop from its own slave node, which is held only by a keeper, and failed the same way at tt.

## Fix

Each keeper's pull-down now has a series nfet that is on only while its latch holds, so a pass gate never fights it, and the remaining pull-up is a 0.42 um by 1.5 um pfet that loses to any write. Toggle flops take their input from an inverter on the output, never from a held node. Every flop is reset by one nfet on the slave's held node, and only where the flop's clock rests low during reset (synchronizer, divider, counter), so the device fights the weak keeper pfet alone. With these changes the clkgen bench runs at every corner (`signoff sim signoff/fretrace.toml clkgen --corner ss`, schematic).
