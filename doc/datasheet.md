# Fretrace datasheet

Fretrace samples one node of its host chip at a controlled instant within the period of a 100 MHz reference clock and compares it with a programmable reference. Repeating the comparison over a window of reference codes gives the node's voltage at that instant, and repeating it over delay codes gives the waveform in equivalent time. The time step is 1/128 of the clock period (78.125 ps) and the voltage step is 1/256 of vrefp less vrefm (0.78 mV for 200 mV).

## Operation

A capture starts when en rises. The clock is gated at its input while en is low, so the first clock edges after en reach only held logic. The core enable is released through a two-stage synchronizer on the gated clock, the bias and the unit current line start, and the delay-locked loop approaches lock from above. The charge pump waits sixteen frames before it acts. The sequencer issues no sweep code and holds ready low for 80 frames (1.6 us) after the release, by which time the loop has locked.

The sequencer then visits delay codes cfg_delay to cfg_delay + cfg_points (wrapping at 127). At each delay code it sweeps the reference from cfg_ref upwards, holding each reference code for two frames and using only the second comparison, so that the ladder and the delay threshold settle after a change. The sweep of a delay code stops at the first reference code at which cmp is low, or at the last code of the window. ready is then high for one frame with the result on ref_code and the delay code on delay_code.

| Result on ref_code | Meaning |
|---|---|
| cfg_ref | the node is at or below the first code of the window |
| a code inside the window | the first code above the node, the transition code |
| the last code of the window | the node is at or above the last code |

The window is 16 codes (cfg_span low, ending at 255 where cfg_ref is above 240) or every code from cfg_ref to 255 (cfg_span high). After the ready of the last delay code the macro sleeps, drawing only leakage, until en falls.

## Frame timing

A frame is two clock periods (20 ns). Times are from the rising clock edge that starts the frame.

| Time | Event |
|---|---|
| 0 | fclk rises, the main and replica A ramps are released, the sequencer registers cmp and issues new codes |
| t0 + n x 78.125 ps | the main comparator fires at delay code n, the latch decides and cmp updates |
| 10 ns | replica B is released |
| 10 ns + t0 | replicas A and B fire together when the loop is locked |
| 15 ns | the main and replica A ramps are reset, the phase detector is cleared, and the code latches are open until 20 ns |
| 25 to 30 ns | replica B is reset |

t0 is the time for a ramp to cross the base threshold plus the comparator delay, about 3 ns at tt. A result returns two frames after its codes are issued.

## Electrical characteristics


Every figure is from the clean-clone CI run of 2026-12-21 on commit 78ba199 (`signoff run signoff/fretrace.toml`). The front end, the loop and the clock generator are simulated from their schematics. The delay generator is simulated from its extraction (capacitance only, parallel unit devices merged) in the sine, timing and loop benches, and from its schematic with wire capacitance estimated from that extraction in the power bench and in the block benches of its cells. The whole-macro figures come with the sequencer in Icarus through d_cosim. Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). Mismatch figures are the worst, or the one sigma, of 30 samples.

| Parameter | Condition | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|---|
| Transition code against the crest | 60 mVpp, 100 MHz sine through 50 ohm, delay code 37, 16 reference codes | 2 LSB or less | 0.500 LSB | 0.500 LSB | 0.500 LSB | sine |
| Delay span, code 0 to 127 | after lock, extracted | 9.72 to 10.12 ns | 9.97 ns | 9.90 ns | 9.99 ns | timing |
| Delay INL, endpoint fit | codes 0 to 120 in steps of 8, and 127, extracted | 1.5 LSB or less at ss and ff | | 0.930 LSB | 1.17 LSB | timing |
| Code 0 delay (t0) | after lock, extracted | 1 to 4 ns | 3.76 ns | 3.94 ns | 3.71 ns | timing |
| Lock time | from en, replica error within 2% of the period | 1.5 us or less | 0.576 us | 0.566 us | 0.576 us | timing |
| Reversals before lock | from en | none | 0 | 0 | 0 | timing |
| Loop gain per frame | near lock | 0.2 to 0.6 | 0.385 | 0.138 | 0.546 | timing |
| Replica error after lock | mean of five frames | 39 ps or less | 3.8 ps | 1.6 ps | -6.8 ps | timing |
| Relock after 10 us asleep | | 0.3 us or less (aim) | | | 0.396 us | power |
| Ladder DNL | 30 mismatch samples | 0.9 LSB or less | 0.666 LSB worst | 0.676 LSB worst | 0.672 LSB worst | ladder |
| Probe bandwidth | probe at 0.5 V, into the latch's held node | 1 GHz or more at ss, -40 and 85 C | | 1.19 GHz at -40 C, 1.09 GHz at 85 C | | probe_bw |
| Latch decision margin | code 127, one LSB of overdrive, before the 14.5 ns reset | 0 ns or more | 1.01 ns | 0.534 ns | 1.11 ns | decide |
| Latch input range | probe 0 to 0.5 V | 0.62 to 1.42 V | 0.854 V to 1.31 V | 0.861 V to 1.33 V | 0.855 V to 1.31 V | decide |
| DC probe error | probe near 0 V and 0.5 V, deciding every frame | 0.5 LSB or less | 0.172 LSB | 0.141 LSB | 0.297 LSB | dc_probe |
| Comparator offset, one sigma | 30 mismatch samples | reported, aim 6 mV | 7.45 mV | 8.10 mV | 6.89 mV | offset |
| Comparator noise, input-referred | estimate from .noise | reported, aim 0.6 mV | 863 uV | 684 uV | 1006 uV | noise |
| CT comparator delay spread | thresholds 0.08 to 0.70 V, driven from ft_ramp | 65 ps or less | 16.1 ps | 10.0 ps | 16.9 ps | ctcomp |
| Replica span against the main line | 30 mismatch samples, worst | 2% or less | 4.99 % worst | | | vsdg_span |
| Active power | acquiring | 2.0 mW or less | 1.83 mW | | | power |
| Sleep current | every supply and input pin, ff, 85 C | 2 uA or less | | | 0.105 uA | power |

The datasheet's plots and the full list of rows, with each bench's CPU time, are in the README. signoff/pending lists every figure above that is not met, with its attempts.

## Plots

![Loop lock in the typical capture](plots/capture_lock.png)

The plot is made by scripts/plot_capture.py (`make plots`) from the sine bench's table (sine.dat) of the clean-clone CI run of 2026-12-21 on commit 78ba199 at tt, with the delay generator simulated from its extraction. vctrl holds its start value until the clamp frame at about 0.4 us pulls it to the maximum current; before that frame the plotted error pairs edges of different frames and means nothing. From the clamp frame the replica error falls with no reversal and stays near zero once locked, and vctrl is held after the capture ends.

![ft_vsdg layout](plots/ft_vsdg_layout.png)

The delay generator as drawn by layout/ft_vsdg.tcl (`make layout-plot`), 3.21e5 um2, clean in DRC and LVS (signoff/vsdg.toml).

## Not met

| Figure | Best so far | Cause |
|---|---|---|
| Loop gain at ss | 0.138 (0.2 needed) | the V-to-I converter's pfet diode runs into triode at the lock current at ss and -40 C |
| Replica span against the main line under mismatch | 4.99 % worst (2% allowed) | offsets of the replica comparators and mismatch of the ramp sources, untrimmed |
| Comparator offset and noise | 7.45 mV and 863 uV (aims 6 mV and 0.6 mV) | see below |

## Comparator offset and noise

The comparator's offset and noise are the macro's largest errors, and neither is trimmed. Both stay above the aims of 6 mV one sigma and 0.6 mV rms after three attempts each (see the design notes on comparator offset and noise). The contributors below were fitted at tt on the schematic, from the offset bench's 30 samples and the noise bench's .noise run.

| Offset contributor | One sigma at the input | Share of the variance |
|---|---|---|
| probe and reference follower devices (pfet_01v8_lvt 16/0.5) | 3.8 mV | 26% |
| latch regeneration nfets (6/0.15) | 3.6 mV | 23% |
| latch input pair (8/0.3) | 3.3 mV | 20% |
| follower current sources (pfet_01v8_lvt 24/0.75) | 2.6 mV | 12% |
| sampling switches | 1.9 mV | 7% |
| boost capacitors and the rest | 1.3 mV | 3% |

| Noise contributor | At the held nodes, tt | Share |
|---|---|---|
| sampling switches (kT/C of the held nodes) | 524 uV | 43% |
| follower current sources | 323 uV | 16% |
| follower devices | 320 uV | 16% |
| follower gate resistors | 308 uV | 15% |
| ladder resistors | 211 uV | 7% |
| latch, bias and switches | 139 uV | 3% |

kT/C on the 30 fF held nodes alone is 0.52 mV at tt, and the held-node pole is set by probe_bandwidth, so a lower noise needs twice the hold capacitance with the same pole, which the power budget does not have. A lower offset needs more gain ahead of the latch's regeneration pair, which costs decision time at ss and -40 C.

## Power-down

While en is low, and after a capture has ended, every bias is off, ibias and the ladder are open, the clock is gated at its first gate, and the loop's control voltage is held on its capacitor, so that a new capture starts near lock. The charge pump's source nodes are held at the rails in sleep, so that no pump tail finishes on the hold capacitor at the wake-up. A capture restarted by en in the middle of a sweep gave the same result as an uninterrupted one at tt, ss and ff in a record run on the schematic (doc/restart-capture.md), made before the delay generator's extraction and its smaller comparator sense inverter were switched in.
