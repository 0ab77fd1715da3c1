# Block benches took a quarter of an hour

## Symptom

The first clock generator, delay generator and charge pump benches each took 13 to 15 CPU minutes for less than a microsecond of simulated time.

## Cause

ngspice takes the transient's print step as its default largest time step. A print step of 10 ps or 50 ps held every step of the run to that size, even where nothing moved for nanoseconds.

## Fix

The benches that time comparator edges over a microsecond or more (sine, timing, loop_clamp, loop_hold) use a print step of 100 ps. The clock generator, charge pump and done benches, which time no comparator edge, use 0.5 to 1 ns. The power bench uses 1 ns with a 20 ns maximum step although it times the replica edges for its relock figure, so that figure will need the finer step once the bench completes. Short benches set a finer maximum step for their own run only.

Decks that hold XSPICE bridges or d_cosim have a second cost. ngspice then lowers trtol from 7 to 1 for the whole circuit, which added about 40% to the time points of a 100 ns stretch of the whole-macro capture (1241 against 1729). The sine deck sets the control variable xtrtol to 7 to keep the usual truncation control.

## Whole-macro capture and its step

The whole-macro capture gave 133 instead of 141 when its largest step went from 100 ps to 200 ps (the design review, finding 22): the latch's regeneration charge was below the step control's charge tolerance, so the step size, not the circuit, picked the bit (doc/notes/charge-tolerance.md). With chgtol at 1e-15 C and device bypass the sine deck gave 141 for the crest at 140.5 LSB at tt, ss and ff, in 10.1, 8.9 and 9.5 CPU minutes (three runs side by side on this machine, schematic, `signoff sim signoff/fretrace.toml sine`). Halving its largest step at tt (`--at step_scale=0.5`, 50 ps) gave 141 again, in 612 CPU seconds.

## Sleep benches

The two static sleep benches were rerun at ff with their largest step halved from 1 ns to 0.5 ns, on the decks and cells that the clean-clone CI run of 2026-12-21 wrote, with signoff's start-up file, on the schematic. vsdg_sleep gave 15.4716 nA against 15.4698 nA (limit 250 nA), and fe_sleep 0.0146318 uA against the same figure (limit 0.35 uA).

## Restarted capture

The record run of the capture restarted by en (`make restart-capture`, schematic, commit 1c340a3) was repeated at tt with its largest step halved to 50 ps (`signoff sim build/restart/restart.toml restart_capture --corner tt --at step_scale=0.5`, on the same circuit before the delay generator's extraction was switched in). It gave transition code 141 and ready at 4.0637 us, as at 100 ps, so restart_error_lsb stayed at 0.5 LSB.
