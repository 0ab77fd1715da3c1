# The drawn comparators were twice as slow, and the loop could not lock

## Symptom

The timing bench at tt on the first extracted ft_vsdg never held the replica error inside the 2% band: the loop came within 0.2 ns of lock and then fell back to 4 to 5 ns of error every 300 ns or so. In the open-loop span bench the comparator delay from the ramp crossing to the output edge was 2.7 ns against 1.37 ns on the schematic, and the span error was 7%.

## Cause

t0, the code 0 delay, had grown to about 4.9 ns, so replica A fired at about 14.9 ns, after the clear at 15 ns, and the clamp pulled vctrl to the maximum current. The extra delay came from the wiring on the comparator's output side. Removing the wiring capacitance of single nodes from the extracted netlist gave back 0.57 ns on o (16 fF of wiring), 0.66 ns on ob (9 fF) and 0.3 ns on ob2 and ob3 together. The sense inverter Mt1 (0.42 by 1 um) that drives ob was sized for a few femtofarads. The code latch's clock buffers (1 um pfets at L = 0.25 um) also drove 0.14 pF of wire on latb and latt, so the latch opened late and the threshold had less time to settle.

## Fix

Mt1 is now 0.84 by 0.5 um. Its crowbar current before the crossing rises from about 10 to about 30 uA a comparator (an estimate from the device sizes, not measured). The code latch's clock buffers are 4 um pfets and 2 um nfets. In each comparator the sense inverter and the second buffer are drawn upside down, so that a stage's drains and the next stage's gates meet in one channel without a spine, which brought the wiring on o from 16 to 11 fF and on ob2 and ob3 from 6.4 to 4.8 fF. The extracted comparator now takes 1.95 ns from the crossing at 0.1 V to its output edge (1.27 ns on the schematic).

At tt the extracted loop locks in 0.736 us with no reversal, replica A fires 14.07 ns into the frame, 0.93 ns before the clear, and code 127 fires at 13.89 ns, 0.61 ns before the reset. t0 is still 4.15 ns against the 4 ns limit. A compact hand layout of the output stage, with the inverter chain joined in metal1, would remove most of the remaining wiring.

The compact output cells and a smaller Mt1 (0.42/0.25 um) later took t0 under 4 ns at every corner on the extracted netlist (see the note on the comparator output).
