Design review
=============

The plan was reviewed against the requirements before any circuit was designed (findings 1 to 11), and the first circuit was reviewed from its netlists, benches and captures (findings 12 to 22). Each row gives the failing case, its severity, the fix that the circuit carries and the rows or runs that cover it. Every row named here runs in CI at tt, ss and ff unless the row says otherwise. The figures are in the README's results table, with the run that made them, and rows still missed are in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sequencer sweeps before the loop has locked (one-point capture ends 0.4 us after en, crest 10 to 41 LSB outside the window).
     - serious
     - The sequencer issues no sweep code and keeps ready low for 80 frames after release.
     - ``sequencer`` bench (ready never rises inside the hold-off); ``sine`` bench reads the code only while ready is high.
   * - Start from maximum current rests on a leaker; with vctrl at 0 V no replica fires and nothing moves it.
     - serious
     - A clamp pulls vctrl to the maximum current, set by a replica of the V-to-I converter, in any frame where replica A has not fired by the clear at 15 ns.
     - ``timing``, which starts from vctrl at 0 V (clamp_lock_zero and clamp_monotonic_zero at tt, ss and ff), ``loop_clamp`` from 0.375 V, half the typical lock value (clamp_lock_half and clamp_monotonic_half at ss and ff), ``loop_hold`` with clk held high for 0.5 us (clock_hold rows at ss and ff): no reversal.
   * - The charge pump acts while the unit line is still starting, so the loop is pumped below lock.
     - serious
     - The pump waits eight frames after release, and the unit line has a start-up pull-down.
     - ``timing`` row unit_start (unit threshold at the first pump frame against its final value, each taken as a frame mean because the comparators kick the threshold lines within every frame).
   * - With the probe at 0 V at ff and 85 C the follower output is below the latch pair's threshold.
     - serious
     - The followers' gate line is set by a diode-connected nfet, which holds the latch inputs between 0.62 V and 1.42 V at every corner and does not follow the resistor corner. (A first fix, a bias that rose at the fast hot corner, moved with the resistors and left the latch without a decision at ss and -40 C with typical or low resistors.)
     - ``decide`` rows decision_margin, latch_input_low and latch_input_high; ``decide_window`` (the latch alone at inputs of 0.62 V and 1.42 V) row decision_window; the four crossings in doc/crossings.md.
   * - en acts asynchronously on the clock gate, the sequencer and a frozen core (runt clock, false DN at wake-up).
     - serious
     - Every state element is reset while core_en is low, and core_en is released through a two-stage synchronizer on the gated clock.
     - ``clkgen`` rows clkgen_runts, clkgen_asleep and clkgen_release, with en edges 0.1 ns either side of each clk edge and falling 5 and 12 ns into a frame. ``sequencer_reset`` with fclk stopped.
   * - The CT comparator's lvt pair leaves saturation for low thresholds at ff and 85 C.
     - serious
     - Folded cascode load holding the pair's drains near 0.2 V, tail sized for 0.15 V at ss and -40 C.
     - ``ctcomp`` row ctcomp_spread (thresholds 0.08 to 0.70 V, driven from ft_ramp); delay_inl at ss and ff.
   * - No bench measured the sequencer's current.
     - serious
     - The power bench simulates the sequencer's routed netlist, written by OpenROAD's write_cdl on the kit's cell netlists, and prints its current apart.
     - ``power`` bench (``logic_active_ua`` in active_power, ``logic_sleep_ua`` in sleep_current), from the sequencer's routed netlist on the kit's cell netlists.
   * - The lock-time budget was a linear estimate; with saturated error it reached 1.6 to 1.8 us.
     - moderate
     - Loop gain of 0.2 to 0.6 per frame at every corner.
     - ``timing`` rows lock_time, lock_monotonic and loop_gain. loop_gain is not met at ss, where the converter and ramp sources run short of headroom (signoff/pending).
   * - ibias had no sleep allowance; an ideal bench source drove the pin above vdd.
     - moderate
     - A series switch opens ibias in power-down, and the benches feed it from a pfet_01v8 mirror on vdd.
     - ``power`` row sleep_current, each pin's current apart at ff and 85 C.
   * - The ladder DNL budget left out the reference path resistance.
     - moderate
     - High-value units (0.69 um by 120 um), and benches that drive vrefp and vrefm through 50 ohm.
     - ``ladder`` rows ladder_dnl (30 samples at tt) and ladder_dnl_corners (30 samples at ss and ff).
   * - The noise target was below the followers' kT/C.
     - minor
     - Target of 0.7 mV rms, stated as an estimate from .noise.
     - ``noise`` row comparator_noise (reported), with its contributors in the datasheet.
   * - After the 127 to 128 carry the ladder has not settled when the latch samples 7 ns later, so the transition lands about 4 codes high.
     - serious
     - Every reference code is held for two frames and only the second comparison is used.
     - ``ladder_step`` row ladder_step_settling (second sample after the 127 to 128 step). The ``sequencer`` bench's core stand-in gives a wrong bit on the first frame of a code.
   * - The done flag is reset with the rest of the sequencer, so the core restarts instead of sleeping.
     - serious
     - done is reset by en alone and rises only after the last ready frame has ended.
     - ``sequencer`` bench (the frame clock stops after done, and done clears when en falls), ``sequencer_reset``, and the ``done`` row done_sleeps (run, fclk and pwr stay low after done while en is still high).
   * - The sine bench moves the crest to wherever the macro samples, so a scrambled delay bus passes.
     - serious
     - The crest is placed at replica B's edge less 10 ns plus the code times 78.125 ps, for code 37 (0100101), whose reversal is 82.
     - ``sine`` bench.
   * - A node outside the reference window has no defined result, and the capture end is not visible.
     - moderate
     - One ready per delay code, at the first code with cmp low, else at the last code of the window. A low first code means at or below the window.
     - ``sequencer`` bench (windows below, inside and above the node).
   * - Comparator offset of 28 mV one sigma, set by each follower's own open-loop bias sink.
     - serious
     - Both followers take their current from one shared bias line of two large resistors, isolated in sleep; the latch's input and regeneration pairs are larger.
     - ``offset`` rows comparator_offset (30 samples at tt) and comparator_offset_corners (30 samples at ss and ff), and ``noise`` row comparator_noise. Both stay above the 6 mV and 0.6 mV aims after three attempts each; the contributors are in the datasheet and the design notes.
   * - A capture with a DC probe at ff is 5.5 LSB low, an error that appears only when the latch decides every frame.
     - serious
     - The cause was numerical: with the default chgtol of 1e-14 C a time step ran through the latch's regeneration and the integration error picked the bit. Every deck in which the latch decides sets chgtol to 1e-15 C or less. The followers' gates see matched impedances, so the sampler's kick moves both held nodes alike.
     - ``dc_probe`` row dc_probe_error (probe near 0 V and 0.5 V, deciding every frame), ``history`` row decision_after_reversal (1 LSB right after 20 LSB the other way), and acquire.
   * - vctrl is not held through a sleep at ff (the clamp's pull-up leaks 70 nA into the hold capacitor).
     - serious
     - Nothing on vctrl is a short pfet any more. The up source is held reversed while asleep, the clamp reaches vctrl through a switch, and the clamp's replicas are cut off by nfets. The dn source node is held high asleep, so that no pump tail is left to finish at the wake-up.
     - ``cp`` row vctrl_hold (change across 10 us asleep and the wake-up, within 1 mV); ``power`` at ff prints the drift across its 10 us sleep, and relock_time (stretch) the relock.
   * - The core's logic leaks 5.7 uA asleep at ff and 85 C.
     - serious
     - Logic pfets at L = 0.25 um (an off device leaks about 6 pA there against 37 nA at 0.15 um), sleep footers on the latch and the code latches.
     - ``loop_sleep``, ``vsdg_sleep`` and ``fe_sleep`` at every corner; ``power`` at ff from a static run of the whole macro with every pin apart.
   * - The clamp reaches only 1.12 times the lock current at ss and -40 C.
     - moderate
     - The clamp level is referenced to a replica of the V-to-I converter.
     - ``cp`` rows clamp_current, ceiling_current and converter_range, and the starts from vctrl at 0 V (``timing``) and 0.375 V (``loop_clamp``). The converter reaches only about 32 uA at ss against a lock current of 23.4 uA, short of the plan's range, which also lowers the loop gain there.
   * - The pump bench cannot fail (not listed, figures echoed after the run).
     - moderate
     - The pump bench is listed and measures after its runs.
     - ``cp`` rows converter_range, clamp_current, ceiling_current, pump_gain and vctrl_hold.
   * - CI cannot afford the corners (377 to 391 CPU minutes).
     - serious
     - Unit groups as single instances with mult, lean logic, the power bench split into short runs, the sleep read from a static run, each transient's step set by its error control, KLU in the loop decks, and the delay generator's extraction with each unit group merged into one device.
     - .ci/run prints each bench's CPU time for every corner, and the README's results table gives it. The budget of 180 CPU minutes is not met (signoff/pending, cpu_budget).
   * - The timing bench may read settling as INL.
     - moderate
     - Each code is held for two frames and read in the second, as the sequencer does. Most of the 2.3 LSB INL at ss was the idac's group switch running out of headroom near 0.6 V, mended with a pfet in parallel.
     - ``timing`` row delay_inl at ss and ff, with the first-frame error apart (code_settling, stretch); ``vsdg_settle`` on the delay generator alone (vsdg_first_frame, stretch).
   * - The comparator bench drives the ramp through 50 Ohm.
     - minor
     - The comparator is driven from ft_ramp, with the ramp current from ft_cp.
     - ``ctcomp`` row ctcomp_spread.
   * - A restarted capture reports the window's first code.
     - serious
     - The follower bias line holds through sleep, so nothing settles at a restart; the wrong code itself was the charge-tolerance error above.
     - ``restart`` row restart_decision (the tenth decision after run, 1 LSB after 20 LSB the other way). The whole-macro case, a dc probe at 140.5 LSB with en dropped four codes into the sweep and raised 0.3 us later, is a record run outside CI (``make restart-capture``, doc/restart-capture.md): 0.5 LSB at tt, ss and ff on the extracted delay generator, and at tt with its step halved on the schematic.
   * - The typical capture's result depends on the time step.
     - serious
     - chgtol of 1e-15 C in the capture, a truncation tolerance of 1 in the loop decks (at ss the default let the pump's pulses through on 100 ps steps, which read as a reversal and as 40 ps of static error), and each transient bench shown converged once.
     - acquire at tt, ss and ff; each bench's step check is recorded in the design notes (the sine's in the note on the transient step), and the timing bench's step check at ss, from vctrl at 0 V, now moves its INL by 0.08 LSB.
   * - The code 0 delay passes 4 ns at the slow crossings once the delay generator is extracted.
     - moderate
     - Not mended. A capture at delay code 127 at ss still reads the crest, so the latch decides before the ramp reset there.
     - The crossing record (doc/crossings.md): delay_t0 4.08 ns at slow_cold and 4.25 ns at ss_passives_low (doc/notes/t0-slow-crossings.md, signoff/pending corner_crossings).
   * - The model bench repeats the sine capture on transistors.
     - moderate
     - Benches share no results, so the model bench runs benches/sine.sp itself. Its block runs take 4.5 to 6.6 CPU minutes a corner.
     - The model bench's CPU lines and doc/notes/model-bench-cost.md; the total stands in signoff/pending, cpu_budget.
   * - t0's origin, the references' drive and en at power-up were unstated.
     - minor
     - t0 counts from the ramp release; references need 50 ohm or less; en low after power-up.
     - Datasheet pin table, Start and lock, Frame timing.
