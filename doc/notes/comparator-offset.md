# Comparator offset under mismatch

## Symptom

The offset bench gave 28.4 mV one sigma over 30 samples at tt (-88 to +68 mV), and each sample took about 35 CPU seconds. An earlier version of the bench, which ramped the probe through a window of 20 mV, found no transition in half of the samples.

## Cause

Each follower set its own level shift with its own bias sink and its own 78k resistor, so the sink mismatch (an 8/1 nfet at 10 uA moves its current by about 2% one sigma) and the resistor mismatch went straight into the difference of the two shifts. Once the followers shared one bias, the latch was the larger part, and its 4/0.15 input pair alone is 6 mV one sigma. The pfet_01v8_lvt threshold mismatch coefficient in the kit (10.9 mV um) is three times that of nfet_01v8 (3.4 mV um), so every lvt device in the path counts.

## Fix

ft_bias makes one follower gate line from both sinks and a pair of 0.69 x 180 res_high_po (now an nfet diode, see latch-cold-passives.md), and both followers' current sources (pfet_01v8_lvt 24/0.75) hang on it, so sinks and resistors no longer reach the difference. Each follower keeps 0.8 pF on its end of the line behind 10k. The latch's input pair is 8/0.3, four times the area of the first one, and its regeneration pairs are 6/0.15 and 4/0.15, twice theirs.

The bench now takes the follower part from two operating points (the probe step that brings the follower outputs together) and bisects the probe within 48 mV of that level in 11 short decisions, so a sample costs about 8 CPU seconds. The follower part and the rest are printed apart. Figures from the schematic, 30 samples, `signoff sim signoff/fretrace.toml offset --corner tt,ss,ff`:

| Part, one sigma | tt | ss | ff |
|---|---|---|---|
| followers (four lvt devices) | 4.7 mV | 5.3 mV | 4.4 mV |
| latch, sampling switches and kick | 4.3 mV | 4.5 mV | 4.1 mV |
| comparator offset (comparator_offset row) | 7.0 mV | 7.6 mV | 6.6 mV |
| mean offset | -0.5 mV | -0.5 mV | -0.4 mV |

With mismatch off the offset is 0.1 mV at every corner. The whole run costs about 4 CPU minutes a corner. Before the regeneration pairs were doubled the latch part was 5.1, 5.6 and 4.5 mV, and with the first 4/0.15 input pair it was 10.7, 12.3 and 9.4 mV.

The follower part is the threshold mismatch of M4 (16/0.5, 3.9 mV each) and M3 (24/0.75, 2.6 mV each), so a larger follower would be needed to go further, at the cost of bandwidth. In the latch, the input pair is now about 2.2 mV a device, and the rest comes from the regeneration devices and the charge of the lvt sampling switches. Doubling the regeneration pairs cost 0.16 ns of decision margin at ss (0.57 to 0.41 ns). A latch with every core device at four times its area (8/0.3 pair, 6/0.3 or 12/0.15 regeneration pair, 4/0.3 or 8/0.15 pfets, 16/0.15 tail) did not decide within the 1.6 ns at ss, -40 C, 1.62 V, where xa and xb stay near 0.65 V, the nfet threshold, before they part.
