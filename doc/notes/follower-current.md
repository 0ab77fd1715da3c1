# Follower current and held-node bandwidth

## Symptom

The probe bandwidth bench gave 0.83 GHz at tt and -40 C. The follower ran at 32 uA with a transconductance of 0.28 mS, well below the 80 uA and 1 mS that the plan assumed for an 8/0.5 device.

## Cause

The follower's source-gate voltage is set by 10 uA in the 78 kOhm bias resistor, about 0.78 V. At that voltage an 8/0.5 pfet_01v8_lvt carries only about 32 uA at tt and -40 C. The follower current depends on the device width and this fixed source-gate voltage, and the width had been chosen for a current that the bias does not produce when cold.

The latch input pin also hides a pole. The sampling switch and the held node form a second RC, so the held node, which is what the latch decides on, is slower than the pin. At 85 C the pin's response flattens above 1 GHz (4.3 GHz by the -3 dB rule) while the held node is 3 dB down at 1.36 GHz.

## Fix

Both follower devices were made 16/0.5 in four fingers, and the bandwidth is taken on the held node behind the sampling switch, which is what the latch decides on.

The followers now sit on one shared gate line. The line's source-gate voltage is 20 uA in 42k (two 0.69 x 180 res_high_po in parallel), 0.84 V, which doubles the current at ss, -40 C and 1.62 V against the first 0.78 V. The current sources are pfet_01v8_lvt 24/0.75 on vdd, and the followers are gated at their drains by an nfet, so no gate drop sits in series with the source. The sampling switches are 2/0.35 and the latch's input pair is 8/0.3. Follower current and bandwidth, from the schematic (probe at 0.5 V, `signoff sim signoff/fretrace.toml probe_bw`):

| Corner | Current in each follower | Held node -3 dB |
|---|---|---|
| tt, 27 C | 139 uA | |
| ss, 1.62 V, -40 C | 54 uA | 1.125 GHz |
| ss, 1.62 V, 85 C | | 1.152 GHz |
| ff, 85 C | 184 uA | |

The followers draw about 0.28 mA together at tt, as the first circuit did, against 160 uA in the power budget. The resistor pair was later replaced by an nfet diode, which sets about 0.86 V at every corner (latch-cold-passives.md).

A latch without series switches was also tried, with its input pair on the follower outputs (8/0.15 pair, 16/0.15 tail). Its bandwidth was 1.75 GHz at tt and -40 C, but the pair's kickback during the decision reached the reference follower through the ladder tap, and the comparator showed a systematic offset of -14.9 mV at tt with the tap capacitor (-33 mV without). The series switches were kept.
