# Comparator noise estimate

## Symptom

The noise bench gave 1.17 mV rms at tt, referred to the probe, against an aim of 0.6 mV. It is an estimate from .noise with the latch held in its tracking phase, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Cause

In the first circuit the two followers' separate bias sinks and resistors dominated, since their noise reached the two follower currents independently. With one shared gate line their noise is common to both followers and cancels in the difference. What remains is set by the held nodes and the followers themselves. Contributors at the held nodes, from the noise bench's per-device output (`ngspice` on the deck that `signoff sim signoff/fretrace.toml noise` writes, summary every point), from the schematic:

| Source | tt | ss | ff |
|---|---|---|---|
| sampling switches (the held nodes' kT/C) | 522 uV | 421 uV | 603 uV |
| follower current sources M3 | 320 uV | 250 uV | 368 uV |
| follower devices M4 | 316 uV | 246 uV | 356 uV |
| gate resistors R1 (2 kOhm) | 298 uV | 246 uV | 312 uV |
| ladder | 211 uV | 176 uV | 244 uV |
| latch and bias, other devices | 135 uV | 103 uV | 164 uV |
| total at the held nodes | 792 uV | 634 uV | 901 uV |
| comparator_noise, referred to the probe | 850 uV | 676 uV | 970 uV |

## Fix

Partial. The shared bias line removed the sink noise. The held nodes are small (about 30 fF each with the 8/0.3 input pair), and a larger hold capacitor would need a wider sampling switch for the 1 GHz bandwidth, which kicks the followers harder than the gate resistors balance. The gate resistors could be 1 kOhm at the cost of a larger systematic error at the top of the range (see latch-held-kickback.md). The aim of 0.6 mV is not met.
