# Delay generator layout

ft_vsdg is drawn by one Magic Tcl script, layout/ft_vsdg.tcl, from the kit's device generators (sky130A, run with the kit's magicrc). `make layout` writes build/layout/ft_vsdg.gds and the .mag files in a few seconds, and `make layout-plot` redraws doc/plots/ft_vsdg_layout.png. The GDS, the .mag files and the extraction are never committed.

![ft_vsdg](plots/ft_vsdg_layout.png)

## Structure

Every device keeps the schematic's width, length and single finger, because the models are binned on finger width. Only the unit sources, which the schematic writes as groups with mult, are drawn as separate 1 by 2 um devices. Each device has its own guard ring, tied to its body net.

The devices sit in rows. Below each row runs a channel of metal3 tracks for drains, sources and bodies, and above it a channel for gates. A metal2 drop joins each terminal to its track. Nets that stay within up to five consecutive rows are joined by a metal4 spine beside their own drops, and supplies, biases and longer nets by metal4 spines on the left edge. Tracks of nets that serve one row share levels where their spans allow, and sit next to the devices, with the longer tracks further out. Among those, signals alternate with supplies and the biases run outermost behind a supply, and the spine columns hold signals nearest the rows, then supplies, then biases, because a logic edge coupled into vbc or vbu disturbs every unit. A device taller than 10 um keeps three times the usual gap to its neighbours.

| Rows, from the bottom | Contents |
|---|---|
| Ramp columns | six columns at a 72 um pitch: a dummy, the ramps m, a, b and d, a dummy. Each column holds the ramp capacitor, the source and cascode, and the reset switch with its driver. |
| Comparators | the input pair, tail and folding sinks of comparators m, a and b over ramp columns m, a and b, and the rest of each comparator in the row above |
| Threshold loads | the three 10 kOhm loads between two shorted dummies, then the base sources and cascodes of the three thresholds |
| Steering | for each main group, then for each of replica A's groups: cascode, nfet and pfet switch, and dump, aligned at their lower edges |
| Code latch | the clock buffers, then one row for each of the seven bits |
| Unit array | 255 units and a spare dummy in 32 by 8 sites inside a ring of 84 dummies |

The unit array is point symmetric about its centre. Sites are taken in order of distance from the centre, and each pair of opposite sites goes to the group furthest behind its share, so the binary groups of the main array and of replica A interleave at every radius. The two single units of the main array and of replica A, the 128th unit of replica A and the spare share the two central pairs.

The ramp columns are translated copies, and the comparators above them too, so that the ramp nodes and the comparators carry alike wiring. The spines of each column's ramp and input pair nets sit at the same place left of the column. In each comparator the sense inverter and the second buffer are drawn upside down, so that a stage's drains and the next stage's gates meet in one channel without a spine. The last comparator's ob still carries 1.6 fF less than the other two, mostly the 1.2 fF to a vcn track that runs beside the others' ob but ends before the last one's.

Every port is labelled on metal in the top cell, on its spine or its track. rampm, rampa, rampb, vth, vtha and vthb are labelled as well, so that benches can probe them in the extracted netlist.

## Checks

signoff/vsdg.toml (kind analog) holds the block with the threshold line row (benches/vsdg_line.sp, ft_vsdg with bias and ramp bias from the schematics of ft_bias and ft_cp). `signoff run signoff/vsdg.toml` passes: zero errors in Magic's full rules and in the kit's KLayout deck, an LVS match, the extraction (capacitance only) and the row at tt, ss and ff on the extracted netlist. The leaf cells are listed with their schematics and no layout, so that LVS finds the subcircuits of spice/ft_vsdg.spice.

| Item | Figure |
|---|---|
| Area | 3.18e5 um2 (signoff, ft_vsdg.area_um2) |
| Extracted devices | 587: 458 pfet_01v8, 6 pfet_01v8_lvt, 112 nfet_01v8, 5 res_high_po_1p41, 6 cap_mim_m3_1 |
| Shorted dummies in the netlist | 87 (LVS drops them, the simulation keeps them) |
| Parallel units | not merged, each unit is its own device |
| Wiring capacitance | 1282 capacitors, 6.44 pF in all |

| Net | Wiring capacitance |
|---|---|
| rampm, rampa, rampb, rampd | 43.6, 43.8, 42.9, 30.6 fF |
| vth, vtha, vthb | 61.5, 83.7, 46.9 fF |
| group nodes g0 to g6 | 4.3 to 20.3 fF |
| unit drain nodes s3, s6 | 128, 296 fF |
| vbc | 104.5 fF |
| comparator o (m, a, b) | 9.9, 9.9, 9.9 fF |
| comparator ob (m, a, b) | 8.1, 8.1, 6.5 fF |
| vbu | 620 fF |

| Threshold line, extracted | tt | ss | ff |
|---|---|---|---|
| INL, endpoint fit | 0.067 LSB | 0.154 LSB | 0.065 LSB |
| Step | 3.92 mV | 4.14 mV | 3.48 mV |
| Base | 103.0 mV | 104.8 mV | 94.2 mV |

## Use in the macro

signoff/fretrace.toml names ft_vsdg as a cell with this layout and spice/ft_vsdg.spice as its schematic, while its leaf cells stay in the library list. Every bench that includes spice/ft_vsdg.spice then simulates the extracted netlist, and spice/ft_vsdg.spice carries no wire estimates. Benches that instantiate the leaf cells directly (the comparator, unit line and span benches) still simulate their schematics.

The timing bench at tt on the extracted netlist (`signoff sim signoff/fretrace.toml timing --corner tt`) took 958 s of CPU, against 721 s on the schematic (`--schematic`, where ft_vsdg now carries no wire estimates). The loop locks from above with no reversal, and replica A fires 14.07 ns into the frame, 0.93 ns before the clear. The bench's post-processing gives no figure, because in the frame where code 64 is first read the replica error jumps to -238 ps, outside the 2% band, before it returns to within 32 ps. The main delays in that run, read in the frame after each code is latched, give the following by an endpoint fit.

| Figure | Limit | Extracted, tt | Schematic, tt |
|---|---|---|---|
| Span, code 0 to 127 | 9.7216 to 10.1184 ns | 9.834 ns | 9.846 ns |
| INL, endpoint fit | 1.5 LSB or less | 0.89 LSB | 1.04 LSB |
| t0 | 1 to 4 ns | 4.21 ns (not met) | 3.36 ns |
| Code 127 | before the 14.5 ns reset | 14.04 ns | 13.21 ns |

These runs predate the resized load mirror and folding cascodes of the comparators. With them, and with 16 by 2 um ramp sources that were later returned to 8 by 1 um, the schematic gave t0 of 3.42 ns, a span of 9.958 ns and an INL of 1.04 LSB at tt (`signoff sim signoff/fretrace.toml timing --corner tt`). The extracted netlist at tt, run through a copy of signoff/fretrace.toml that names the layout of ft_vsdg, gives every figure this time: t0 of 4.24 ns (not met), a span of 9.962 ns, an INL of 1.49 LSB against 1.5, a first-frame error of 2.06 LSB, lock in 0.577 us with no reversal, and a loop gain of 0.34, in 955 s of CPU. Only tt was run.

The code 64 disturbance of replica A and the first-frame error in benches/vsdg_settle.sp come from the switch drives reaching the shared unit biases, and the slower t0 from the drawn comparator (see the notes on the threshold and on the drawn comparators).
