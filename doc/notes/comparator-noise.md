# Comparator noise estimate

## Symptom

The noise bench gave 1.17 mV rms at tt, referred to the probe, against an aim of 0.6 mV. It is an estimate from .noise with the latch held in its tracking phase, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Cause

In the first circuit the two followers' separate bias sinks and resistors dominated, since their noise reached the two follower currents independently. With one shared gate line their noise is common to both followers and cancels in the difference. What remains is set by the held nodes and the followers themselves. Contributors at the held nodes, from the noise bench's per-device output (`ngspice` on the deck that `signoff sim signoff/fretrace.toml noise` writes, summary every point), from the schematic:

| Source | tt | ss | ff |
|---|---|---|---|
| sampling switches (the held nodes' kT/C) | 525 uV | 423 uV | 611 uV |
| follower current sources M3 | 325 uV | 251 uV | 376 uV |
| follower devices M4 | 322 uV | 248 uV | 366 uV |
| gate resistors R1 (2 kOhm) | 302 uV | 250 uV | 317 uV |
| ladder | 198 uV | 164 uV | 230 uV |
| latch and bias, other devices | 143 uV | 108 uV | 176 uV |
| total at the held nodes | 798 uV | 636 uV | 914 uV |
| comparator_noise, referred to the probe | 857 uV | 677 uV | 986 uV |

## Fix

Partial. The shared bias line removed the sink noise. The held nodes are small (about 30 fF each with the 8/0.3 input pair), and a larger hold capacitor would need a wider sampling switch for the 1 GHz bandwidth, which kicks the followers harder than the gate resistors balance. The gate resistors could be 1 kOhm at the cost of a larger systematic error at the top of the range (see latch-held-kickback.md). The aim of 0.6 mV is not met.
