# Fretrace datasheet

Fretrace is an equivalent-time waveform monitor for SKY130 serial-link and optical chips. It samples one node of its host chip at a chosen instant within the period of the 100 MHz reference clock and compares it with a programmable reference. Sweeping the reference over a window of codes gives the node's voltage at that instant, and stepping the instant over delay codes gives the waveform. The time step is 1/128 of the clock period (78.125 ps), set by a variable-step delay generator that a replica delay-locked loop holds to the clock, and the voltage step is 1/256 of vrefp less vrefm (0.78 mV for 200 mV). Between captures the macro sleeps and draws only leakage.

## Pins

| Pin | Direction | Function |
|---|---|---|
| probe | analog in | the probed node, 0 to 0.5 V; it drives one gate only |
| clk | in | 100 MHz reference clock, rail to rail, duty 45 to 55% |
| vrefp, vrefm | analog in | ladder ends, 200 mV apart, vrefm 0 to 0.3 V; each driven from 50 ohm or less, since the ladder draws a current that depends on the code |
| ibias | analog in | 10 uA sunk into the macro, open in power-down |
| en | in | high acquires; low powers down and resets the core and the sequencer; en must be low after the supply is up, before the first capture |
| cfg_delay[6:0] | in | first delay code |
| cfg_points[6:0] | in | number of delay codes in the capture, less one |
| cfg_ref[7:0] | in | first reference code of the window |
| cfg_span | in | window of 16 codes (low) or of every code from cfg_ref to 255 (high) |
| cmp | out | comparator bit of the latest frame |
| delay_code[6:0], ref_code[7:0] | out | the point being reported |
| ready | out | high for one frame when ref_code holds the result for delay_code |
| vdd, vss | supply | 1.62 to 1.98 V |

The cfg pins are read directly and must not change while en is high.

## Operation

### Start and lock

A capture starts when en rises. en must be low after the supply is up, before the first capture: done, which keeps the core asleep, is cleared only while en is low, and a flip-flop's state at power-up is undefined. While en is low the clock is gated at its first gate, so the first clock edges after en reach only held logic. The core enable is released through a two-stage synchronizer on the gated clock. The bias and the unit current line then start, and the charge pump waits sixteen frames before it acts.

The delay loop compares two replica ramps. Replica A fires when its ramp crosses the threshold of 128 unit currents, replica B crosses the base threshold one period later, and the phase detector moves vctrl until the two edges coincide. In any frame in which replica A has not fired by the clear at 15 ns, a clamp pulls vctrl to the maximum ramp current, so the loop approaches lock from above from any start and locks without a reversal. From vctrl at 0 V the loop locks in about 0.6 us at every corner.

### Hold-off and the window sweep

The sequencer issues no sweep code and holds ready low for 80 frames (1.6 us) after the release, which covers the lock limit of 1.5 us. It then visits delay codes cfg_delay to cfg_delay + cfg_points, wrapping past 127. At each delay code it sweeps the reference upwards from cfg_ref, holding each reference code for two frames and using only the second comparison, so that the ladder and the delay threshold settle after a change. After a change of delay code one frame is discarded.

The sweep of a delay code stops at the first reference code at which cmp is low, or at the last code of the window. ready is then high for one frame, with the result on ref_code and the delay code on delay_code.

| Result on ref_code | Meaning |
|---|---|
| cfg_ref | the node is at or below the first code of the window |
| a code inside the window | the first code above the node, the transition code |
| the last code of the window | the node is at or above the last code |

The window ends at cfg_ref + 15, or at 255 where cfg_ref is above 240 or cfg_span is high.

### Sleep

After the ready of the last delay code the sequencer raises done and the core sleeps until en falls. In power-down every bias is off, ibias and the ladder are open, the clock is gated, and vctrl is held on its capacitor, so that the next capture starts near lock. The charge pump's source nodes are held at the rails in sleep, so that no pump tail reaches the hold capacitor at the wake-up. When en falls in the middle of a sweep, the core and the sequencer are reset and the next capture starts afresh. A capture restarted this way gave the same result as an uninterrupted one at tt, ss and ff in a record run on the extracted delay generator (doc/restart-capture.md).

## Frame timing

A frame is two clock periods (20 ns). Times are from the release of the main ramp, which lags the rising edge of clk at the pin by the clock generator's delay. That delay is not characterised in this datasheet. Replica B's release lags its own clk edge by the same delay, to within the start skew (1.2 ps or less at tt, ss and ff, clkgen bench, CI run on commit b1967e4, schematic). The resets at 15 ns and 25 to 30 ns are placed at the clock's nominal edges; their own lag behind clk was not measured apart.

| Time | Event |
|---|---|
| 0 | the main and replica A ramps are released; fclk, from the same clk edge, rises, and the sequencer registers cmp and issues new codes |
| t0 + n x 78.125 ps | the main comparator fires at delay code n, the latch decides and cmp updates |
| 10 ns | replica B is released |
| 10 ns + t0 | replicas A and B fire together when the loop is locked |
| 15 ns | the main and replica A ramps are reset, the phase detector is cleared, and the code latches are open until 20 ns |
| 25 to 30 ns | replica B is reset |

t0 is the time from the ramp release for a ramp to cross the base threshold plus the comparator delay, between 3.7 and 4.0 ns. A result returns two frames after its codes are issued. A capture of one point with a 16-code window takes the 1.6 us hold-off plus at most 34 frames (0.68 us).

## Electrical characteristics

Every figure is from the clean-clone CI run of 2026-12-21 on commit b1967e4 (`signoff run signoff/fretrace.toml`). The view column gives the netlist: the front end, the loop and the clock generator are simulated from their schematics, and the delay generator from its extraction (capacitance only, parallel unit devices merged) wherever the view says extracted. The whole-macro figures come with the sequencer in Icarus through d_cosim. Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). Mismatch figures are the worst, or the one sigma, of 30 samples. The README's results table gives every row, with each bench's CPU time.

| Parameter | Condition | Limit | tt | ss | ff | View | Bench |
|---|---|---|---|---|---|---|---|
| Transition code against the crest | 60 mVpp, 100 MHz sine through 50 ohm, delay code 37, 16 reference codes | 2 LSB or less | 0.5 LSB | 0.5 LSB | 0.5 LSB | schematic, ft_vsdg extracted | sine |
| Model against transistors | transition code of the same capture | 2 LSB or less | 0 LSB | 0 LSB | 0 LSB | model, schematic, ft_vsdg extracted | model |
| Delay span, code 0 to 127 | after lock | 9.72 to 10.12 ns | 9.97 ns | 9.89 ns | 9.99 ns | ft_vsdg extracted | timing |
| Delay INL, endpoint fit | codes 0 to 120 in steps of 8, and 127 | 1.5 LSB or less at ss and ff | | 0.96 LSB | 1.17 LSB | ft_vsdg extracted | timing |
| Code 0 delay (t0) | after lock, from the ramp release | 1 to 4 ns | 3.76 ns | 3.94 ns | 3.71 ns | ft_vsdg extracted | timing |
| Lock time | from en with vctrl at 0 V, replica error within 2% of the period | 1.5 us or less | 0.596 us | 0.586 us | 0.576 us | ft_vsdg extracted | timing |
| Reversals before lock | from en | none | 0 | 0 | 0 | ft_vsdg extracted | timing |
| Loop gain per frame | near lock | 0.2 to 0.6 | 0.388 | 0.142 | 0.549 | ft_vsdg extracted | timing |
| Replica error after lock | mean of five frames | 39 ps or less | 4.0 ps | -1.8 ps | -6.0 ps | ft_vsdg extracted | timing |
| Relock after 10 us asleep | | 0.3 us or less (aim) | | | 0.396 us | schematic | power |
| Ladder DNL | 30 mismatch samples | 0.9 LSB or less | 0.67 LSB | 0.68 LSB | 0.67 LSB | schematic | ladder |
| Probe bandwidth | probe at 0.5 V, into the latch's held node | 1 GHz or more at ss, -40 and 85 C | | 1.19 GHz at -40 C, 1.09 GHz at 85 C | | schematic | probe_bw |
| Latch decision margin | code 127, one LSB of overdrive, before the 14.5 ns reset | 0 ns or more | 1.01 ns | 0.53 ns | 1.11 ns | schematic | decide |
| Latch input range | probe 0 to 0.5 V | 0.62 to 1.42 V | 0.85 to 1.31 V | 0.86 to 1.33 V | 0.86 to 1.31 V | schematic | decide |
| DC probe error | probe near 0 V and 0.5 V, deciding every frame | 0.5 LSB or less | 0.17 LSB | 0.14 LSB | 0.30 LSB | schematic | dc_probe |
| Comparator offset, one sigma | 30 mismatch samples | reported, aim 6 mV | 7.45 mV | 8.10 mV | 6.89 mV | schematic | offset |
| Comparator noise, input-referred | estimate from .noise | reported, aim 0.6 mV | 863 uV | 684 uV | 1006 uV | schematic | noise |
| CT comparator delay spread | thresholds 0.08 to 0.70 V, driven from ft_ramp | 65 ps or less | 16.1 ps | 10.0 ps | 16.9 ps | schematic | ctcomp |
| Replica span against the main line | 30 mismatch samples, worst | 2% or less | | 5.75 % | 6.20 % | schematic | vsdg_span |
| Active power | acquiring, sequencer's routed netlist included | 2.0 mW or less | 1.90 mW | | | schematic, routed sequencer | power |
| Sleep current | every supply and input pin | 2 uA or less | | | 0.130 uA | schematic, routed sequencer | power |

ngspice's devices are silent in a transient, so every transient figure above is noiseless, and the noise row is an estimate from .noise.

## Real-number model

model/ft_model.sv models ft_core in SystemVerilog for Icarus: the ramp slope from the converter's current and the ramp capacitance, the comparator delay against overdrive, the unit threshold line with its measured INL, one pump charge per frame on the hold capacitance, the clamp, the ladder taps with their measured errors, the followers' shift and one pole, and the latch's offset and noise. Its parameters come from block runs at the corner it models (doc/model.md). With the latch noise left out it gives the transistors' transition code at tt, ss and ff. The sequencer's self-checking bench runs around it. Three records run on it outside CI: a full capture of a ringing ground net (doc/model-capture.md), the delay at every code (doc/model-linearity.md, 0.18 LSB INL at tt, since the model interpolates the unit line between every eighth code and so does not hold the transistors' INL at ss and ff), and 200 mismatch draws (doc/model-mismatch.md).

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

The noise is about 1.1 LSB rms at each decision. The sequencer ends a delay code's sweep at the first low decision, so a capture's transition code scatters by a few LSB from one capture to the next: the model's sine capture at tt gave 142, 140, 138, 140 and 140 for five noise seeds (doc/notes/model-latch-noise.md). Averaging repeated captures reduces it. The untrimmed offset shifts every transition code of a part by the same amount. In 200 draws of the model with the offset and unit-line spread of the 30-sample runs at tt, 48 placed the transition code within 2 LSB of the crest (doc/model-mismatch.md).

## Not met

| Figure | Best so far | Cause |
|---|---|---|
| Loop gain at ss | 0.142 (0.2 needed) | the V-to-I converter's pfet diode runs into triode at the lock current at ss and -40 C |
| Replica span against the main line under mismatch | 5.75 % at ss and 6.20 % at ff, worst of 30 (2% allowed) | offsets of the replica comparators and mismatch of the ramp sources, untrimmed |
| Code 0 delay at the slow crossings, from the ramp release | 4.08 ns at ss, 1.62 V, -40 C; 4.25 ns with passives low (4 ns allowed) | the extracted comparator wiring; a capture at code 127 at ss still reads the crest (doc/notes/t0-slow-crossings.md) |
| Comparator offset and noise | 7.45 mV and 863 uV at tt (aims 6 mV and 0.6 mV) | see Comparator offset and noise |
| Relock after sleep (aim) | 0.396 us at ff (0.3 us) | the pump waits 16 frames after every release |
| Delay INL within 1 LSB (aim) | 1.17 LSB at ff | comparator delay against threshold and the unit line's bow |

signoff/pending lists each of these with its attempts.

## Plots

![Loop lock at tt, ss and ff](plots/lock.png)

The replica error and vctrl from en, with vctrl starting at 0 V, at each corner (timing bench, CI run on commit b1967e4, ft_vsdg extracted). vctrl holds 0 V until the pump starts, the clamp frame pulls it to the maximum ramp current, and the error then falls without a reversal. The dashed line is the 2% band from which the lock time is counted. Made by scripts/plot_results.py (`make plots`).

![Loop lock in the typical capture](plots/capture_lock.png)

The same in the whole-macro sine capture at tt (sine bench, same run), where vctrl starts from its operating point with en low. Before the clamp frame the plotted error pairs edges of different frames and means nothing. Made by scripts/plot_capture.py.

![Captured waveform](plots/model_capture.png)

A full capture, every delay code over every reference code, of a ground net that steps by 60 mV and rings at 500 MHz, on the real-number model with tt parameters and latch noise (doc/model-capture.md, `make model-capture`).

![Delay INL](plots/delay_inl.png)

The main delay against an endpoint fit at the timing bench's codes, at each corner (timing bench, CI run on commit b1967e4, ft_vsdg extracted).

![Ladder DNL](plots/ladder_dnl.png)

Ladder DNL of the worst of 30 mismatch samples (ladder bench, same run, schematic). The corners share their mismatch seeds, so their worst samples nearly coincide, and the tt sample is drawn.

![ft_vsdg layout](plots/ft_vsdg_layout.png)

The delay generator as drawn by layout/ft_vsdg.tcl (`make layout-plot`), 3.21e5 um2, clean in DRC and LVS (signoff/vsdg.toml).
