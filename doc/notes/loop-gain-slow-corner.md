# Loop gain low at the slow corner

## Symptom

The loop_gain row (median fraction of the error that one frame removes near lock, 0.2 to 0.6) read 0.369 at tt, 0.114 at ss and 0.558 at ff in the CI timing runs on main (schematic, `signoff sim signoff/fretrace.toml timing --corner CORNER`, 100 ps step). After the changes in vctrl-wake-step.md and static-error-dn-tail.md the same bench gives 0.466, 0.088 and 0.526. The median at ss is noisy, because its steps of 30 to 70 ps a frame are not much larger than the 20 ps or so that the 100 ps step leaves on each edge, and the method below gives 0.34, 0.11 and 0.52 for the new runs. Lock is still monotonic and takes 0.59 us at ss.

## Cause

The gain per frame is the vctrl step per unit of error times the error's sensitivity to vctrl. Both were read from the CI runs on main, the first as the median vctrl step per unit of error and the second from a straight line fitted to error against vctrl, over the frames between the clamp and lock with errors under 0.4 ns.

| Corner | vctrl step per ns of error | Error per mV of vctrl | Ramp current's gm/I at lock | Gain |
|---|---|---|---|---|
| tt | 5.8 mV | 61 ps | 6.1 /V | 0.35 |
| ss | 4.5 mV | 31 ps | 3.1 /V | 0.14 |
| ff | 6.7 mV | 82 ps | 8.2 /V | 0.55 |

The pump explains a factor of 1.5 between ss and ff, the converter a factor of 2.6. At ss the lock current is about 23.4 uA, because the threshold resistors and the ramp capacitors are both high there, while the converter reaches only 32.4 uA. A dc sweep of the converter at ss (a copy of the cp deck with cell xa alone, vca swept) shows why. The cascode Mg2 needs 1.35 V from source to gate at 30 uA with its gate at vcr (0.13 V), so gx sits at 1.44 V and leaves Mg1 only 0.18 V, in triode. Above about 20 uA every further current step has to come from pulling vgr down, and vgr falls from 0.23 V at 21.5 uA to 0.16 V at 28 uA, where Mv also leaves saturation. The ramp sources in ft_ramp are the same stack on the same gates, so the converter cannot be changed alone.

## Fix

None in this change. A uniform change (hold capacitor, pump current) cannot help, since the spread from ss to ff is 3.9 times and the row allows 3. Headroom for the stack at ss is the cause, and it must be found in ft_ramp and ft_cp together, for example wider cascodes (Mg2 and each ramp cascode) so that gx falls, which moves the ramp's matching, span and t0 rows as well. A pump current taken from the converter's own output would make the gain follow gm rather than gm/I. At half the lock current (21.5, 23.4 and 16 uA) the table above gives about 0.41 at tt, 0.23 at ss and 0.41 at ff, but it changes the pump, the clamp and the static balance at every corner and was not tried.

## Attempts on the cascode bias

With the ramp sources at 16 by 2 um (see the note on the span mismatch) the timing bench gives a loop gain of 0.047 at ss and 0.547 at ff on main (`signoff sim signoff/fretrace.toml timing --corner ss` and `--corner ff`, schematic). The 0.33 at tt and 0.69 at the ss_passives_low crossing below are the figures of that note, not rerun.

The same deck at ss, run in ngspice from the run.sp that signoff wrote with vgr, vcr, gx and vs added to the saves, shows the converter well past the lock current. Near lock (850 ns) vctrl is 0.845 V, vs is 0.077 V, vgr 0.156 V, gx 1.461 V and vcr 0.128 V, so Mg1 has 0.16 V from source to drain. From vs and the 2.8 kOhm of Rv and Mvs at ss, the converter carries about 27 uA, while the ramps lock at about 23.4 uA. In triode a source's current follows its drain voltage, and the ramp sources, whose drains sit at other voltages under their cascodes, carry less than Mg1 at the same vgr.

A dc sweep of one converter stack (Mv, Rv, Mvs, Mg1 and Mg2 as in ft_cp, one ramp source and cascode as in ft_ramp with its output at 0.3 V, vcr from a source) gives the gm/I of the ramp current below. The sweep was a plain ngspice deck with the corner headers that signoff writes, kept outside the project.

| vcr at ss | gm/I at 20 uA | at 23.4 uA | at 27 uA | at 28 uA | Converter range |
|---|---|---|---|---|---|
| 0.11 V (Mr and Rr) | 7.7 /V | 6.4 /V | not read | 2.9 /V | 33.1 uA |
| 0.055 V (attempt 2) | not read | 6.7 /V | 5.1 /V | 4.4 /V | 36.3 uA |
| 0 V (attempt 1) | not read | 6.8 /V | 5.4 /V | 4.9 /V | 38.6 uA |

At tt and ff the gm/I at lock is 7.5 and 8.9 /V for every vcr from 0 to 0.4 V, and a ramp output at 0.8 V carries over 99.9% of the current at 0.3 V. Even a vcr below vss, from an ideal bias, gives no more than 5.2 /V at 28 uA at ss. The ss corner leaves no room for the cascode, because Mg1 needs about 1.41 V from source to gate at 23 uA and -40 C, which leaves vgr near 0.21 V for Mv and its degeneration.

1. The cascode gates tied to vss through a minimum nfet (Mr, gate on vdd) in place of Mr and Rr. The timing bench gave 0.440, 0.170 and 0.671 at tt, ss and ff (`signoff sim signoff/fretrace.toml timing --corner tt,ss,ff -j 3`, schematic). The gain at ff rose over 0.6, although the dc gm/I at ff does not move with vcr, and delay_inl at ff went to 1.67 LSB. static_error at ss stayed at -39.9 ps (-39.8 ps on main). Not kept.
2. A wide-swing bias, a pfet_01v8 1 by 2 um with its gate on vcr (for Mg1) under a diode-connected pfet_01v8 0.5 by 0.5 um (for Mg2), fed by 10 uA from the dn mirror (nfet_01v8 0.5 by 0.5 um on nb). It sets vcr near 0.055 V at ss, 0.125 V at tt and 0.23 V at ff in the dc stack. The timing bench gave 0.188 at ss and 0.655 at ff, with delay_inl at ff at 1.61 LSB and static_error at ss at -37.9 ps (`signoff sim signoff/fretrace.toml timing --corner ss,ff -j 2`, schematic). The cp bench gave a converter range of 37.6 uA, a clamp current of 31.0 uA and a ceiling current of 33.9 uA at ss, and a pump gain of 0.43, 0.33 and 0.54 at tt, ss and ff (`signoff sim signoff/fretrace.toml cp --corner tt,ss,ff -j 2`, schematic), against 32.6, 28.6 and 30.4 uA and 0.48, 0.31 and 0.60 on main. Not kept.

3. Mr and Rr as on main with Rr at 0.69 by 8.4 um (about 4 kOhm, vcr near 0.025 V). The timing bench gave 0.195 at ss and 0.540 at ff, with delay_inl at ff at 1.55 LSB and static_error at ss at -39.9 ps (`signoff sim signoff/fretrace.toml timing --corner ss,ff -j 2`, schematic). The crossing, tt and the other benches were not run. Not kept, because delay_inl at ff went over 1.5 LSB.

The first attempt brought the ss_passives_low crossing from 0.69 to 0.561 (`signoff sim CONFIG timing --corner ss_passives_low`, with CONFIG written by crossings.configuration(['timing', 'cp']) of scripts/crossings.py, schematic). The second and third were not run there. Main itself gives 0.547 at ff and delay_inl of 1.36 LSB there (`signoff sim signoff/fretrace.toml timing --corner ff`, schematic), so the first two attempts raise the gain at ff, and all three the INL there. The dc gm/I at ff does not change with vcr, and the cp bench's gm/I at 20 uA even fell at ff (8.5 to 7.6 /V in the second attempt), so the rise is not a dc effect. The likely path is the reset and release of each ramp coupling into vcr and vgr, which the dc stack does not contain, but it was not traced.

| Corner | Main | Attempt 1 (vcr at vss) | Attempt 2 (wide-swing bias) | Attempt 3 (Rr at 8.4 um) |
|---|---|---|---|---|
| tt | 0.33 | 0.440 | not run | not run |
| ss | 0.047 | 0.170 | 0.188 | 0.195 |
| ff | 0.547 | 0.671 | 0.655 | 0.540 |
| ss_passives_low | 0.69 | 0.561 | not run | not run |

Each timing run took 8.9 to 10.6 CPU minutes a corner, and each cp run about 1.2 CPU minutes a corner.

## Status

Not fixed after three attempts. The schematic stays as on main, and loop_gain stays missed at ss (0.047) and at the ss_passives_low crossing (0.69). A lower vcr raises the converter's range and the gain at ss, but with the present pfet_01v8 cascodes it cannot take vcr below vss, and it costs the ff corner through the ramp transients. The next step is more headroom for the stack at ss, either lvt cascodes (Mg2 and each Mcas, with a bias that follows their threshold, which changes ft_vsdg's layout) or wider cascodes, and a check of the ramp transients on vgr and vcr at ff with each.


The ramp sources are back at 8 by 1 um, with Mg1 (see the note on the span mismatch), so the three attempts above were made on a converter stack one step harder at ss than the one now built.

The figures above were taken with the loop decks' default truncation tolerance. With the tolerance of 1 that the decks now set, the CI run of 2026-12-21 on commit 78ba199 gave 0.385, 0.138 and 0.546 at tt, ss and ff on the extracted delay generator, so the gain at ss is still short for the headroom reason above (doc/notes/bench-cost.md).
