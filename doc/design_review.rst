Design review
=============

The plan was reviewed against the requirements before any circuit was designed, and again later from a second reading of the plan. Each failing case below was worked by hand from the kit's models and Liberty files, and the circuit carries its fix. The last column names the bench that covers the case, or says that it has not been run yet. Figures quoted in the covering runs are listed in the datasheet with the run that made them.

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
     - A clamp pulls vctrl to vdd in any frame where replica A has not fired by the clear at 15 ns.
     - ``loop_clamp`` bench from vctrl at 0 V and at half its lock value at tt: one clamp frame, lock in 0.68 and 0.70 us, one reversal in each (listed as not met). ``loop_hold`` (clk held high for 0.5 us) at tt: one clamp frame, relock in 0.39 us, one reversal. Corners not yet run.
   * - The charge pump acts while the unit line is still starting, so the loop is pumped below lock.
     - serious
     - The pump waits eight frames after release, and the unit line has a start-up pull-down.
     - ``timing`` bench: with the pump started 16 frames after release the unit threshold is 1.6% (tt), 1.0% (ss) and 2.3% (ff) from its final value at the first pump frame, against 1% needed (listed as not met). It moves with the loop state after the pump starts.
   * - With the probe at 0 V at ff and 85 C the follower output is below the latch pair's threshold.
     - serious
     - The follower current comes from a bias that rises at the fast hot corner, holding the latch inputs between 0.62 V and 1.42 V.
     - ``decide`` bench at tt: decision 1.08 ns before the reset at code 127, latch inputs 0.80 V (probe and vrefm at 0 V) to 1.26 V (probe at 0.5 V). Corners not yet run.
   * - en acts asynchronously on the clock gate, the sequencer and a frozen core (runt clock, false DN at wake-up).
     - serious
     - Every state element is reset while core_en is low, and core_en is released through a two-stage synchronizer on the gated clock.
     - ``clkgen`` bench at tt with en edges 0.1 ns either side of each clk edge and falling 5 and 12 ns into a frame: no runt on fclk, ra or rb while en is high, narrowest pulse 5.0 ns. A 0.15 ns ra pulse remains when en falls just after a clk edge, into blocks that the same power-down resets. ``sequencer_reset`` test with fclk stopped.
   * - The CT comparator's lvt pair leaves saturation for low thresholds at ff and 85 C.
     - serious
     - Folded cascode load holding the pair's drains near 0.2 V, tail sized for 0.15 V at ss and -40 C.
     - ``ctcomp`` bench at tt: delay spread 23 ps from 0.08 to 0.70 V on a 50 mV/ns ramp. Corners and delay_inl at ff not yet run.
   * - No bench measured the sequencer's current.
     - serious
     - The power bench simulates the sequencer's gate-level netlist on the kit's cell netlists and prints its current apart.
     - ``power`` bench (``logic_active_ua``, ``logic_sleep_ua``). The ``done`` bench at tt gives the sequencer's gate-level current alone: 19 uA in the hold-off, 28 uA sweeping, 3.3 nA asleep.
   * - The lock-time budget was a linear estimate; with saturated error it reached 1.6 to 1.8 us.
     - moderate
     - Loop gain of 0.2 to 0.6 per frame at every corner.
     - ``timing`` bench: lock in 0.72 us at tt and 0.78 us at ss with no reversal, start ratio 2.7 and 1.2. The median loop gain is 0.19 at tt (listed as not met). At ff the loop settles 0.39 ns from lock, a pump charge mismatch that was balanced at tt only.
   * - ibias had no sleep allowance; an ideal bench source drove the pin above vdd.
     - moderate
     - A series switch opens ibias in power-down, and the benches feed it from a pfet_01v8 mirror on vdd.
     - ``power`` bench, each pin's sleep current at ff and 85 C.
   * - The ladder DNL budget left out the reference path resistance.
     - moderate
     - High-value units (0.69 um by 120 um), and benches that drive vrefp and vrefm through 50 ohm.
     - ``ladder`` bench over 30 samples at tt: worst DNL 0.54 LSB. Systematic DNL at the corners not yet run.
   * - The noise target was below the followers' kT/C.
     - minor
     - Target of 0.7 mV rms, stated as an estimate from .noise.
     - ``noise`` bench at tt: 1.17 mV rms, above the 0.7 mV target, dominated by the follower bias sinks in ft_bias. ff not yet run.
   * - After the 127 to 128 carry the ladder has not settled when the latch samples 7 ns later, so the transition lands about 4 codes high.
     - serious
     - Every reference code is held for two frames and only the second comparison is used.
     - ``ladder_step`` bench at tt: 11 LSB of error at the first sample after the step, 0.14 LSB at the second. The ``sequencer`` bench's core stand-in gives a wrong bit on the first frame of a code.
   * - The done flag is reset with the rest of the sequencer, so the core restarts instead of sleeping.
     - serious
     - done is reset by en alone and rises only after the last ready frame has ended.
     - ``sequencer`` bench (the frame clock stops after done, and done clears when en falls), ``sequencer_reset``, and the ``done`` bench at tt, in which run, fclk and pwr stay low after done while en is still high (0.05 uA).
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
     - ``offset`` over 30 samples at tt, ss and ff: 7.0, 7.6 and 6.6 mV one sigma, above the 6 mV aim (followers about 4.7 mV, latch and sampler about 4.3 mV). ``noise``: 0.85, 0.68 and 0.97 mV rms, above the 0.6 mV aim, half of it the held nodes' kT/C.
   * - A capture with a DC probe at ff is 5.5 LSB low, an error that appears only when the latch decides every frame.
     - serious
     - The cause was numerical: with the default chgtol of 1e-14 C a time step ran through the latch's regeneration and the integration error picked the bit. Every deck in which the latch decides sets chgtol to 1e-15 C or less. The followers' gates see matched impedances, so the sampler's kick moves both held nodes alike.
     - ``dc_probe`` (probe near 0 V and 0.5 V, deciding every frame) at tt, ss and ff: 0.17, 0.14 and 0.17 LSB. ``history`` (1 LSB right after 20 LSB the other way): no wrong decision at any corner. ``sine`` at tt, ss and ff: 0.5 LSB.
   * - vctrl is not held through a sleep at ff (the clamp's pull-up leaks 70 nA into the hold capacitor).
     - serious
     - Nothing on vctrl is a short pfet any more. The up source is held reversed while asleep, the clamp reaches vctrl through a 0.25 um switch, and the clamp's replicas are cut off by nfets.
     - ``cp`` row vctrl_hold (change across 10 us asleep and the wake-up) at tt, ss and ff: -0.56, -0.33 and -1.04 mV against 1 mV (ff listed as not met). ``power`` at ff prints the drift across its 10 us sleep.
   * - The core's logic leaks 5.7 uA asleep at ff and 85 C.
     - serious
     - Logic pfets at L = 0.25 um (an off device leaks about 6 pA there against 37 nA at 0.15 um), sleep footers on the latch and the code latches.
     - ``loop_sleep``, ``vsdg_sleep`` and ``fe_sleep`` at every corner; ``power`` at ff from a static run of the whole macro with every pin apart.
   * - The clamp reaches only 1.12 times the lock current at ss and -40 C.
     - moderate
     - The clamp level is referenced to a replica of the V-to-I converter.
     - ``cp`` rows clamp_current, ceiling_current and converter_range at every corner, ``loop_clamp`` from vctrl at 0 V and at half its lock value at every corner. The converter itself reaches only 32.5 uA at ss against a lock current of 23.4 uA, short of the plan's range.
   * - The pump bench cannot fail (not listed, figures echoed after the run).
     - moderate
     - The pump bench is listed and measures after its runs.
     - ``cp`` rows at tt, ss and ff.
   * - CI cannot afford the corners (377 to 391 CPU minutes).
     - serious
     - Unit groups as single instances with mult, lean logic, the power bench split into short runs, the sleep read from a static run, and each transient's step set by its error control.
     - The README's results table gives each bench's CPU time from the CI run.
   * - The timing bench may read settling as INL.
     - moderate
     - Each code is held for two frames and read in the second, as the sequencer does. Most of the 2.3 LSB INL at ss was the idac's group switch running out of headroom near 0.6 V, mended with a pfet in parallel.
     - ``timing`` reports the first-frame error apart (code_settling); ``vsdg_settle`` on the delay generator alone.
   * - The comparator bench drives the ramp through 50 Ohm.
     - minor
     - The comparator is driven from ft_ramp, with the ramp current from ft_cp.
     - ``ctcomp`` at tt, ss and ff: 22.3, 13.7 and 25.4 ps of spread.
   * - A restarted capture reports the window's first code.
     - serious
     - The follower bias line holds through sleep, so nothing settles at a restart; the wrong code itself was the charge-tolerance error above.
     - ``restart`` (the tenth decision after run, 1 LSB after 20 LSB the other way) at every corner: no wrong decision. The whole-macro case with en dropped mid-sweep is not built yet.
   * - The typical capture's result depends on the time step.
     - serious
     - chgtol of 1e-15 C in the capture, and each transient bench shown converged once.
     - ``sine`` at tt with the largest step halved; the table of each bench's step check is in the design notes.
