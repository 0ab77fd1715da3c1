# The ramp nodes carried unequal wiring

## Symptom

In the second drawn ft_vsdg the extracted wiring on the ramp nodes was 57 fF on rampm, 80 fF on rampa and 90 fF on rampb. On a 0.4 pF ramp capacitor the 23 fF between the main ramp and replica A alone shifts the main span by about 5%, against the 2% that delay_span allows.

## Cause

Each ramp net ran from its capacitor to its source, its reset switch and its comparator input over tracks and left-hand spines of different lengths, because the three comparators sat in rows of their own at different heights and the ramp parts were placed one after another.

## Fix

The ramps are drawn in columns of equal pitch (72 um), each a translated copy of the others: capacitor, source and cascode, reset switch and driver, and the comparator's input stage and the rest of the comparator above it. A dummy column with a shorted capacitor and source sits at each end. The ramp and input pair nets of each column are joined by a metal4 spine at the same place left of the column, and tracks that serve one row or a few consecutive rows stay inside them instead of running to the left edge. The three comparators are translated copies rather than mirror images, since mirroring the middle one changed its internal wiring. The extracted ramp wiring is now 40.4 fF, 41.1 fF and 41.1 fF, so the main ramp and replica A differ by 0.7 fF (0.17%).
