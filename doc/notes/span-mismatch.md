# The replicas match the main delay far worse than the plan's 0.5%

## Symptom

With mismatch on, the main span from code 0 to 127, taken where replica A less replica B is one period, is off by 2 to 3% one sigma, and by up to 14% in 30 samples (benches/vsdg_span.sp on the schematics of the cells, 30 samples at each corner). The plan gives main against replica 0.5% of the 2% that delay_span allows. Without mismatch the same bench gives +0.05% at tt.

| Corner | Mean of the error's size | One sigma | Largest of 30 |
|---|---|---|---|
| tt | 2.8% | 2.2% | 11.4% |
| ss | 2.3% | 1.6% | 6.5% |
| ff | 3.2% | 2.7% | 14.0% |

The unit line alone matches well. Its endpoint INL over the same codes is at most 0.65, 0.79 and 0.59 LSB at tt, ss and ff in 30 samples (benches/vsdg_units.sp), and replica A's 128 units equal the main array's 127 plus one to 0.01% without mismatch.

## Cause

The span error is the main comparator's delay less replica A's at code 127, less the main delay less replica B's at code 0. Across the 30 samples at tt these two differences scatter by 299 and 238 ps one sigma, that is 3 to 4% of a period. At the 50 to 60 mV/ns of the ramps that is an offset of about 10 mV one sigma between two comparators, several times what the input pair alone would give. The ramp sources (8 by 1 um each) add an estimated 1% between two ramps, about 125 ps at code 127. A trial with the comparator's load mirror (Mld and Mlo) four times larger in area, at 8 by 1 um, cut the code 0 difference to 161 ps and the code 127 one to 251 ps, but left the span error at 2.9% one sigma, so the spread is not in one device. The rest of the comparator and the ramp sources were not tried apart.

## Fix

Not fixed. The rows vsdg_span_match (2%) and vsdg_span_match_aim (0.5%, stretch) stay unmet. The comparators and the ramp sources need more area, or replica B a trim against replica A.

The bench takes one run of 55 ns with both ramps released together, code 0 in the first frame and code 127 in the second after 16 ns of settling. The 60 runs at three corners took 823 s of CPU together with the unit line's (`signoff sim signoff/fretrace.toml vsdg_units vsdg_span --corner tt,ss,ff -j 1`). Its largest step is its 100 ps print step, and halving it at tt without mismatch moved the error from +0.049% to -0.054%, a tenth of a percent against the 2% limit.
