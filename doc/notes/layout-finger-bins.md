# Split devices in the first layout moved the thresholds by 19%

## Symptom

The first drawn ft_vsdg passed LVS, yet its extracted threshold base was 121.9 mV at tt against 102.8 mV on the schematic (benches/vsdg_line.sp through signoff/vsdg.toml), and 126.4 mV against 104.6 mV at ss.

## Cause

Every device wider than about 10 um had been drawn as parallel parts (the base sources Mbase and Mbasec of 20 um as four parts of 5 um, the comparator tails of 60 um as six of 10 um, and so on). LVS adds the widths of parallel devices, so the match held, but the kit's models are binned on width and a 5 um part is not a fifth of a 20 um device.

## Fix

Every device is drawn with the schematic's single finger and full width, and only the unit groups, which the schematic already describes as separate 1 um units, are drawn as separate devices. The extracted base is now 103.0 mV at tt, 104.8 mV at ss and 94.2 mV at ff, within 0.4 mV of the schematic.
