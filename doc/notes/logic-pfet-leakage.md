# Loop logic leaked through short pfets asleep

## Symptom

Finding 15 of the design review: at ff, 1.98 V and 85 C with en low and the clock running, ft_clkgen drew 2.06 uA, ft_pfd 0.63 uA and ft_cp 0.12 to 0.21 uA. Finding 14: the clamp's pull-up (Mcl, W=10 L=0.15) leaked about 70 nA onto vctrl, which rose by 331 mV over 10 us asleep.

## Cause

An off pfet_01v8 at L=0.15 leaks 37 nA at W=0.84 and 147 nA at W=4 at ff and 85 C with 1.98 V across it (single-device operating points). The same widths at L=0.25 leak 6 pA and 5 pA, and at L=0.2 about 0.1 nA. An off nfet_01v8 leaks about 0.05 nA per um.

## Fix

Every logic pfet in ft_clkgen, ft_pfd and ft_cp is drawn at L=0.25, and the keepers at L=1.5, so no footer or clamp is needed. Nothing on vctrl is a short pfet any more. The up source Mu is held reversed while asleep (Mul pulls its source node to ground, so vctrl is the higher terminal and its gate sits at vdd), the clamp current reaches vctrl only through a 0.25 um switch, and the clamp and ceiling replicas are cut off by nfets. A short pfet_01v8_lvt copy of the pump bias (Mr) has its own off switch (Mrs).

| Block | Asleep at ff, 85 C, 1.98 V |
|---|---|
| ft_clkgen | 31 nA |
| ft_pfd | 0.4 nA |
| ft_cp | 0.2 nA |
| all three | 32 nA |

Figures from the loop_sleep bench on the schematic (`signoff sim signoff/fretrace.toml loop_sleep --corner ff`); ft_clkgen's figure is mostly the clock toggling its first gate. After the first 3 us of a sleep vctrl moves by less than 0.1 mV. Across a whole 10 us sleep and the wake-up it ends 1.04 mV low at ff, 0.56 mV at tt and 0.33 mV at ss (cp bench, 1.6 pF hold), because the converter's source node floats up after sleep entry and is pulled back at once at the wake-up. The ff figure misses the 1 mV of the vctrl_hold row.
