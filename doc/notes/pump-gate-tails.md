# Loop settled 0.38 ns from lock at ff

## Symptom

In the timing bench at ff the replica error settled at -0.38 ns, outside the 2% band, although the same pump balanced to -65 ps at tt and about +0.1 ns at ss. The pump bench with up and dn on together for 0.6 ns gave a net up charge of 1.4 fC at ss, 2.6 fC at tt and 4.3 fC at ff.

## Cause

The pump's switches sit on the supply side of the sources, so each pulse ends with a tail: node us (or ds) relaxes to the level at which its source cuts off, and the source carries that charge onto vctrl. The sources were pfet_01v8_lvt W=2 L=2 and nfet_01v8 W=1 L=2, whose gate-source capacitance (about 23 fF and 11 fF) dominates those nodes, and at ff us swings 0.63 V. The MIM capacitor Cds that evened the two tails at tt does not scale with the gate oxide over the corners, so the balance moved from corner to corner.

## Fix

The sources and their mirrors are drawn on small gates, pfet_01v8_lvt W=1 L=0.5 and nfet_01v8 W=0.5 L=0.5, which cuts the tails by about a factor of eight, and Cds is now a pfet_01v8 gate (W=1.3 L=0.6, about 7 fF) on ds, so that the dn tail tracks the up tail's gate capacitance. A MIM Cds of 1.5 um square left ss and ff 87 ps apart, and a wider switch for the up source made ss worse (-600 ps). The phase detector's overlap was lengthened to 0.9 ns at tt (two L=0.5 inverters in its reset path), so that both sources are fully on before a pulse ends and small errors are not lost at ss. The hold capacitor is 1.6 pF, down from 2 pF, to keep the loop gain at ss near 0.2.

| Corner | Static replica error | Loop gain |
|---|---|---|
| ss | +38.8 ps | 0.18 |
| tt | -2.6 ps | 0.41 |
| ff | +7.2 ps | 0.55 |

Figures from the timing bench on the schematic, `signoff sim signoff/fretrace.toml timing --corner CORNER`, read before the code sweep. With the largest step halved to 50 ps the typical static error moves to +19.0 ps, so this figure is not converged to a tenth of its limit (see the step note). Across the code sweep the replica error moves by a further 11 ps at tt and 50 ps at ss and ff, which is crosstalk from the main path into the replicas rather than the pump.
