# The drawn comparators were twice as slow, and the loop could not lock

## Symptom

The timing bench at tt on the first extracted ft_vsdg never held the replica error inside the 2% band: the loop came within 0.2 ns of lock and then fell back to 4 to 5 ns of error every 300 ns or so. In the open-loop span bench the comparator delay from the ramp crossing to the output edge was 2.7 ns against 1.37 ns on the schematic, and the span error was 7%.

## Cause

t0, the code 0 delay, had grown to about 4.9 ns, so replica A fired at about 14.9 ns, after the clear at 15 ns, and the clamp pulled vctrl to the maximum current. The extra delay came from the wiring on the comparator's output side. Removing the wiring capacitance of single nodes from the extracted netlist gave back 0.57 ns on o (16 fF of wiring), 0.66 ns on ob (9 fF) and 0.3 ns on ob2 and ob3 together. The sense inverter Mt1 (0.42 by 1 um) that drives ob was sized for a few femtofarads. The code latch's clock buffers (1 um pfets at L = 0.25 um) also drove 0.14 pF of wire on latb and latt, so the latch opened late and the threshold had less time to settle.

## Fix

Mt1 is now 0.84 by 0.5 um. Its crowbar current before the crossing rises from about 10 to about 30 uA a comparator. The code latch's clock buffers are 4 um pfets and 2 um nfets. At tt the extracted loop now locks in 0.717 us with no reversal, and replica A fires at 14.28 ns, 0.7 ns before the clear.

The drawn comparators are still slower than the schematic ones. t0 is 4.35 ns at tt (the limit is 4 ns), and code 127 fires at 14.05 ns, 0.45 ns before the reset. A compact hand layout of the output stage, with the inverter chain joined in metal1, would remove most of the remaining wiring, and is the next step.
