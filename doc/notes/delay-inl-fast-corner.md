# Delay INL at ff moves with the ramp and comparator sizes

## Symptom

The delay_inl row (1.5 LSB, ss and ff) failed at ff in the clean-clone CI run of 2026-12-21: 1.82 LSB, against 0.74 LSB at ss, on the schematic. Earlier runs of the same timing bench at ff, each on the schematic, gave:

| Circuit | delay_inl at ff | Run |
|---|---|---|
| before the loop and comparator changes of this round | 1.54 LSB | clean-clone CI run |
| dn source held asleep, Mcds narrowed (loop changes only) | 1.14 LSB | `signoff sim signoff/fretrace.toml timing --corner ff` |
| ramp sources 16 by 2 um, comparator load mirror 4/0.5, folding cascodes 3/0.5 | 0.91 and 1.36 LSB | the same command, in two working copies |
| ramp sources back at 8 by 1 um, comparator changes kept (built) | 1.82 LSB | clean-clone CI run |

The code_settling figure (first frame after a code change) is also largest at ff, 0.50 LSB against 0.47 at tt and 0.21 at ss.

## Cause

Not found. The figure moves by more than half an LSB with changes that do not touch the unit line, so the INL at ff is set by something outside the line's own linearity (vsdg_line_inl on the delay generator alone is under 0.1 LSB at ff). Candidates are the comparator's kick onto the threshold lines, which the note on unit threshold kickback measures at about 12 mV within each frame, and the ramp's charge as the main comparator's input pair turns on.

## Fix

None yet. The row stands in signoff/pending with its figure.
