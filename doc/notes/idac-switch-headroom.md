# The threshold line bent over at the slow corner

## Symptom

At ss, 1.62 V and -40 C the main threshold rose by 4.06 mV a code up to code 112 and by only 2.0 mV a code above it, so code 127 stood at 0.620 V instead of about 0.640 V. The endpoint INL of the threshold line was 2.13 LSB there against 0.07 LSB at tt (benches/vsdg_line.sp, schematic, no mismatch). Replica A's 128-unit threshold was held down in the same way. The 2.31 LSB delay INL that the timing bench found at ss has the same shape.

## Cause

Each group reached the threshold load through an nfet_01v8 switch with its gate at vdd. Near 0.6 V its source sits 1.0 V below the gate, which at ss and -40 C is barely above its threshold with body effect, so the switch dropped most of the group cascode's headroom and the top groups lost current.

## Fix

Every group switch is now a transmission gate. A pfet_01v8 of twice the nfet's width is driven by xb, the complement that the code latch already makes, and conducts best where the nfet is weakest. Replica A's always-on switches get the same pfet with its gate at vss, so that the two arrays stay alike. The wire-estimate capacitors in ft_idac and ft_iref went at the same time, because the drawn cell now carries its own wiring.

| Corner | Threshold INL before | After | Step |
|---|---|---|---|
| tt | 0.07 LSB | 0.067 LSB | 3.92 mV |
| ss | 2.13 LSB | 0.153 LSB | 4.13 mV |
| ff | 0.06 LSB | 0.065 LSB | 3.47 mV |

Figures from `signoff sim signoff/fretrace.toml vsdg_line --corner C --samples 0`, schematic.
