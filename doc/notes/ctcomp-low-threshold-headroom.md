# The comparator's input pair left saturation at low thresholds, fast and hot at 1.62 V

## Symptom

At the fast_hot_low crossing (ff, 1.62 V, 85 C, typical passives) the comparator's delay spread over thresholds of 0.08 to 0.70 V was 76.9 ps against the 65 ps of ctcomp_spread. The delay was 1.398 ns at 0.08 V and 1.366 ns at 0.12 V, while every threshold from 0.2 V up lay between 1.321 and 1.344 ns (benches/ctcomp.sp through build/crossings/crossings.toml from scripts/crossings.py, `signoff sim build/crossings/crossings.toml ctcomp --corner fast_hot_low`, schematic).

## Cause

The folding cascodes Mcp and Mcm (6 by 0.5 um) held the pair drains fp and fm at 0.213 V, while with both inputs at 0.08 V the pair's common source sat at 0.315 V. Each lvt pair device then had 0.10 V across it against a saturation voltage of 0.156 V (operating point of the same bench with the ramp input tied to the threshold). The pair's drain current then depends on its drain voltage, so the comparator slows down as the threshold falls. At ff with low-resistance passives the cascode bias vcn is lower and the drains sit lower, so the ff corner of CI (25.3 ps) did not show it, and with high-resistance passives (ff_passives_high, 38.8 ps) it was already near the limit.

## Fix

Mcp and Mcm are now 3 by 0.5 um. The higher gate-source voltage of the narrower cascodes lowers the pair drains to 0.160 V at fast_hot_low, so that a pair device at 0.08 V has 0.136 V across it against 0.144 V, near saturation, and 0.23 V at 0.2 V. The folding sinks keep 0.04 V above their saturation voltage there, and the spread at the slow crossings fell as well. The same change came together with the larger load mirror and ramp sources of the span match (see the note on the span mismatch), so the figures below are for all three.

| Corner or crossing | Spread before | Spread now | Delay now |
|---|---|---|---|
| tt | 22.3 ps | 17.4 ps | 1.379 ns |
| ss | 13.7 ps | 11.6 ps | 1.583 ns |
| ff | 25.3 ps | 11.7 ps | 1.210 ns |
| slow_cold | 13.3 ps | 6.7 ps | 1.591 ns |
| fast_hot_low | 76.9 ps | 35.5 ps | 1.464 ns |
| ss_passives_low | 11.5 ps | 4.7 ps | 1.623 ns |
| ff_passives_high | 38.8 ps | 12.6 ps | 1.171 ns |

The corners come from `signoff sim signoff/fretrace.toml ctcomp --corner tt,ss,ff`, and the crossings from the same crossing configuration as above, all on the schematic. The three corners took 348 s of CPU. The delay is 0.1 to 0.2 ns longer at tt and ff and within 0.08 ns at the slow corners, which set t0. The timing bench gives t0 of 3.42 ns at tt and 3.46 ns at ss (`signoff sim signoff/fretrace.toml timing --corner tt,ss`, schematic with the wire estimates).

The bench itself is unchanged, and its step was checked in the note on the comparator bench.
