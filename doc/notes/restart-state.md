# The front end after a power-down

## Symptom

The design review of the first circuit (finding 21) saw a capture that was restarted by en report the first code of its window, although the node was 7.5 LSB above it. The front end's own part was unknown: which state in the latch, the SR latch, the code latches or the followers outlives a power-down.

## Cause

The restart bench drops pwr, run and lat for 200 ns after four decisions with the probe 20 LSB on one side of the tap, and brings them back with the probe 1 LSB on the other side. In the first circuit (plain ngspice, without signoff's start-up file):

| Frame after run | Held difference as the tail turns on, 1 LSB input, tt |
|---|---|
| 1 | 187 LSB |
| 2 | 142 LSB |
| 3 | 11 LSB the wrong way |
| 80 | 0.79 LSB, right |

Three states caused this. In sleep the sampling switches leave the held nodes floating, so at the first track they dump their charge into the followers. The ladder's tap is held at vss in sleep and recharges through the ladder, while the reference follower's output swings down by about 0.8 V and pulls the tap with it through the follower's gate-source capacitance. And the follower bias started from zero source-gate voltage and settled with the 62 ns of its resistor and 0.8 pF. The SR latch is cleared by run and every decision overwrites it, and the code latches load on every lat pulse, so neither carries a decision across a sleep. All three states are gone by the sequencer's first counted decision, 80 frames after run, in the first circuit as in this one, so the front end alone does not explain the wrong first code of the capture.

## Fix

The follower bias line is now shared and is isolated by two nfet switches in sleep, so the followers' 0.8 pF hold it through the power-down and no bias settles at a restart. The followers are gated at the foot, so their current sources carry no current in sleep while the line holds. The restart_decision row judges the tenth frame after run, which is stricter than the sequencer's 80, with the probe 1 LSB from the tap after 20 LSB the other way, in both directions. Held difference as the tail turns on, for a probe 1 LSB above the tap (restart bench, from the schematic; a settled frame reads about 0.93 LSB):

| Frame after run | tt | ss | ff |
|---|---|---|---|
| 1 | 73 LSB | 93 LSB | 51 LSB |
| 2 | 1.12 LSB | 1.61 LSB | 1.40 LSB |
| 3 | 1.12 LSB | 1.25 LSB | 1.31 LSB |
| 10 | 0.94 LSB | 1.05 LSB | 0.94 LSB |

The first frame after run is still far off. At wake the reference follower's output falls from vdd to its level within a nanosecond and pulls the tap about 0.35 V below ground through its gate-source capacitance, and the ladder needs about eight of its time constants to bring the tap back. Holding the sampling switches on through the sleep, so that the held nodes follow the followers, made the first frame worse (100 to 128 LSB) and the second as well (3.4 LSB the wrong way at ss), and was not kept. A first decision as good as any other would need the follower outputs held near their level through the sleep, which costs current, or a tap that is released only after the followers settle, which the 24 ns between pwr and the first decision do not allow.
