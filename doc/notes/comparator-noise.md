# Comparator noise estimate

## Symptom

The noise bench gave 1.17 mV rms at tt, referred to the probe, against an aim of 0.6 mV. It is an estimate from .noise with the latch held in its tracking phase, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Cause

In the first circuit the two followers' separate bias sinks and resistors dominated, since their noise reached the two follower currents independently. With one shared gate line their noise is common to both followers and cancels in the difference, and so does the noise of the nfet diode that now sets the line. What remains is set by the held nodes and the followers themselves.

Contributors at the held nodes of the current design, integrated from 1 kHz to 100 GHz, from the schematic. The run is `signoff sim signoff/fretrace.toml noise --corner tt,ss,ff`, and each corner's deck is then run again in its own folder with `setplot noise2` and `print all` added after the figure, so that ngspice lists every device's integrated noise. The shares are of the noise power:

| Source | tt | ss | ff | Share at tt |
|---|---|---|---|---|
| sampling switches M33, M35 (the held nodes' kT/C) | 524 uV | 422 uV | 608 uV | 43% |
| follower current sources M3, both followers | 323 uV | 252 uV | 379 uV | 16% |
| follower devices M4, both followers | 320 uV | 250 uV | 369 uV | 16% |
| gate resistors R1 (2 kOhm), both followers | 308 uV | 252 uV | 339 uV | 15% |
| ladder resistors | 211 uV | 176 uV | 243 uV | 7% |
| latch, bias and switches, other devices | 139 uV | 106 uV | 171 uV | 3% |
| total at the held nodes | 800 uV | 640 uV | 923 uV | |
| comparator_noise, referred to the probe (follower gain 0.927, 0.936, 0.918) | 863 uV | 684 uV | 1006 uV | |

The reference follower's M3 and M4 contribute about 15% more than the probe follower's, because its gate sits on the ladder tap and not on a 50 Ohm source.

## Fix

Partial, and the aim of 0.6 mV is not met. The held nodes are about 30 fF each, and kT/C on them alone is 0.52 mV at tt. Every other source is band-limited by the same held-node pole, which probe_bandwidth needs at 1 GHz or more at ss (1.09 GHz at 85 C now). Reaching 0.6 mV would need about twice the hold capacitance with the same pole, so a switch of half the resistance and followers of about twice the transconductance, which the power budget does not have.

Three changes were tried and measured with the noise bench at tt, ss and ff (netlists edited by hand, schematic):

| Attempt | Noise, tt, ss, ff | Outcome |
|---|---|---|
| dummy switches on the follower side (pfet_01v8_lvt 0.42/0.35, gate on track) and R1 at 0.5 kOhm | 789, 632, 922 uV | dropped: the dummies over-cancel the sampler kick at the top of the range, and the dc_probe error at ss_passives_low became -0.45 LSB (limit 0.5) against 0.17 LSB without them; R1 alone at 0.5 kOhm without the dummies gave +0.64 LSB |
| the same with the follower device M4 at 32/1 (four times its area) | 826, 657, 966 uV | dropped: probe_bandwidth at ss 1.00 GHz |
| the same with a 3/0.35 sampling switch and M4 at 32/1 | 821, 653, 961 uV | dropped: the sampler kick no longer balanced (held difference shifted by -0.29 LSB at the top at ss) |

The current design's figures are 1% to 4% above those of the circuit before latch-cold-passives.md (850, 676 and 970 uV), from the follower current that the diode line adds at tt and ff.
