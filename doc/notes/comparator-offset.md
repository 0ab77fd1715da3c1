# Comparator offset under mismatch

## Symptom

The offset bench gave 28.4 mV one sigma over 30 samples at tt (-88 to +68 mV), and each sample took about 35 CPU seconds. An earlier version of the bench, which ramped the probe through a window of 20 mV, found no transition in half of the samples.

## Cause

Each follower set its own level shift with its own bias sink and its own 78k resistor, so the sink mismatch (an 8/1 nfet at 10 uA moves its current by about 2% one sigma) and the resistor mismatch went straight into the difference of the two shifts. Once the followers shared one bias, the latch was the larger part, and its 4/0.15 input pair alone is 6 mV one sigma. The pfet_01v8_lvt threshold mismatch coefficient in the kit (10.9 mV um) is three times that of nfet_01v8 (3.4 mV um), so every lvt device in the path counts.

## Fix

ft_bias makes one follower gate line, and both followers' current sources (pfet_01v8_lvt 24/0.75) hang on it, so the sinks and the device that sets the line (now an nfet diode, see latch-cold-passives.md) no longer reach the difference. Each follower keeps 0.8 pF on its end of the line behind 10k. The latch's input pair is 8/0.3, four times the area of the first one, and its regeneration pairs are 6/0.15 and 4/0.15, twice theirs.

The bench takes the follower part from two operating points (the probe step that brings the follower outputs together) and bisects the probe within 48 mV of that level in 11 short decisions, so a sample costs about 8 CPU seconds. The follower part and the rest are printed apart. Figures from the schematic, 30 samples, `signoff sim signoff/fretrace.toml offset --corner tt,ss,ff --samples 30`:

| Part, one sigma | tt | ss | ff |
|---|---|---|---|
| followers | 4.6 mV | 5.2 mV | 4.2 mV |
| latch, sampling switches and kick | 5.1 mV | 5.4 mV | 4.8 mV |
| comparator offset (comparator_offset row) | 7.5 mV | 8.1 mV | 6.9 mV |

With mismatch off the offset is 0.06 mV at tt. Before the boost capacitors were enlarged (latch-cold-passives.md) the row was 7.0, 7.6 and 6.6 mV.

## Contributors

Each sample's threshold differences were read from an operating point of its own offset deck (ngspice's vth of both devices of each pair, 30 samples at tt from the run above), and the follower part and the latch part were fitted to them by least squares. The fit leaves 0.08 mV of the follower part and 1.3 mV of the latch part unexplained. A second check ran the deck without mismatch, once as written and once with 5 mV in series with one device's gate, and gave the same sensitivities within 0.05 for the input pair and the regeneration nfets. For the lvt followers the gate step gives 1.0 against the fitted 0.74, so there ngspice's vth moves by about a third more than the threshold that the circuit sees, and the part is the product either way. The boost capacitors were checked the same way with 1% added to C3, and the kit's MIM mismatch (0.29% for each 1.5 x 1.5 capacitor) then gives about 1.5 mV for the pair, most of what the fit leaves.

| Pair | Sensitivity | Threshold difference, one sigma | Part, one sigma | Share of the offset's variance |
|---|---|---|---|---|
| follower devices M4 (pfet_01v8_lvt 16/0.5) | 0.74 | 5.2 mV | 3.8 mV | 26% |
| latch regeneration nfets M3, M4 (6/0.15) | 0.40 | 8.9 mV | 3.6 mV | 23% |
| latch input pair M1, M2 (8/0.3) | 0.95 | 3.5 mV | 3.3 mV | 20% |
| follower current sources M3 (pfet_01v8_lvt 24/0.75) | 0.76 | 3.4 mV | 2.6 mV | 12% |
| sampling switches M33, M35 (pfet_01v8_lvt 2/0.35) | 0.15 | 13.1 mV | 1.9 mV | 7% |
| boost capacitors C3, C4 and the rest | | | 1.3 mV | 3% |

The regeneration pfets and the precharge devices each stay under 0.4 mV. The latch's regeneration nfets reach the input almost half as strongly as its input pair, because da and db fall only by about a threshold before M3 and M4 conduct, and the lift from the boost capacitors raises the pair's overdrive and lowers that gain further.

## Attempts at 6 mV

The aim of 6 mV one sigma at every corner is not met. Three changes were tried at tt with 30 samples, on netlists edited by hand (`signoff sim signoff/fretrace.toml offset --corner tt --samples 30` in a copy of the project):

| Attempt | comparator_offset at tt | Outcome |
|---|---|---|
| 1. dummy switches on the follower side (pfet_01v8_lvt 0.42/0.35, gate on track) and R1 at 0.5 kOhm | 7.50 mV (latch 5.0) | dropped: no better, and the dc_probe error at ss_passives_low became -0.45 LSB |
| 2. attempt 1 with M4 at 32/1 (four times its area, same W/L) and the n-well estimate C2 at 23 fF | 6.84 mV (followers 3.1, latch 5.2) | dropped: probe_bandwidth at ss 1.00 GHz at 85 C; with a 3/0.35 sampling switch to win the bandwidth back (1.11 GHz) it was 6.86 mV, but the sampler kick no longer balanced and the held difference at the top of the range moved by -0.29 LSB at ss |
| 3. attempt 1 with the regeneration nfets M3, M4 at 12/0.15 and the 1.9 x 1.9 boost capacitors | 7.87 mV (latch 5.5) | dropped: no better; with the built boost capacitors the same pair missed decision_window at ss, and at 12/0.3 decision_margin at ss_passives_low was -0.09 ns |

A lower offset needs the latch to decide at a smaller overdrive, so more gain ahead of the regeneration pair, which at ss, -40 C and 1.62 V costs the decision time that the slow corner does not have. A preamplifier or a trim would be the next step.
