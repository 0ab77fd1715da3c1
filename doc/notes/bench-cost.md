# Whole-loop benches cost more than the CI budget

## Symptom

The clean-clone CI run of 2026-12-21 used 242 CPU minutes against 180. Per corner the sine capture took 16.4 to 17.7 CPU minutes against 10, the timing bench 10.8 to 11.4, loop_clamp 9.5 to 10.6 and loop_hold 8.3 to 8.6 against 8.

## Cause

Every one of these runs the delay loop on transistors frame by frame: about 830 FETs, whose BSIM4 body network and drain and source resistances give 4740 circuit equations. A profile of the sine deck at tt on the schematic (ngspice `rusage all` after 2.05 us) counted 45,238 time points and 173,325 iterations in 685 s, 70 % of it in device evaluation. About half of the points sit at the 100 ps largest step, and the rest cluster at the eight edges of each two-frame cycle. Of the capture's 2.04 us, 1.6 us are the sequencer's 80-frame hold-off, which the architecture sets to cover the 1.5 us lock limit.

The same profile on the circuit of the earlier step check (commit 0373ee3) took 683 s, so the circuit has not grown dearer since the sine took 10.1 CPU minutes. That figure came from a faster session of this machine, and CPU times here move by up to a third between sessions.

## Attempts

| Change | Bench, corner | CPU | Figures |
|---|---|---|---|
| KLU instead of the sparse solver | timing, tt | 456 s against 634 s | span, INL, lock, t0 unchanged to 4 digits; static error -20.2 ps against -17.6 ps |
| KLU and device bypass | timing, tt | 363 s | INL 0.49 against 1.16 LSB, static error -2.4 ps: bypass moves the delay figures, not used |
| KLU, largest step 200 ps | timing, tt | 292 s | static error +42 ps, INL 1.64 LSB: not converged, not used |
| largest step 200 ps | sine, tt | 776 s against 876 s | transition code 140 against 141 (crest at 140.5), not used |
| Gear integration | sine, first 400 ns, tt | 204 s against 142 s | not used |

The timing, loop_clamp, loop_hold and loop_static decks now solve with KLU. With it loop_clamp took 331 s, loop_hold 272 s and loop_static 187 s at tt, with every row's figure unchanged. loop_clamp's two runs end at 850 ns instead of 950 ns and loop_hold's at 1.4 us instead of 1.55 us, which leaves at least ten locked frames after the latest lock seen at any corner; cutting the recorded tt runs at those times gave the same rows. All runs are `signoff sim signoff/fretrace.toml BENCH --corner tt` on the schematic, or the deck that run wrote, changed as listed and run by ngspice with signoff's start-up file.

The sine capture keeps KLU, device bypass, chgtol of 1e-15 C and its 100 ps step, and stays over its 10 CPU minutes.
