# The power bench did not finish

## Symptom

The first power bench ran the whole macro with the sequencer's gate-level netlist from en through lock, 10 us asleep and relock in one transient. It was stopped by its 60-minute limit at tt and at ff, so neither active_power nor sleep_current had a figure.

## Cause

The sequencer's 227 cells hold about 2,400 transistors, twice the core, and in one transient each of them is evaluated at every time point that the core's edges ask for, about 90 ms a step. The deck also had to choose one largest step for both the running loop, whose comparator edges need 100 ps, and the sleep, where a 100 ps bound alone costs 100,000 steps.

## Fix

The bench is a script (scripts/power_bench.py) that runs four short decks, each with the step it needs:

| Run | Circuit | Figures |
|---|---|---|
| power_core, acquiring (tt) | ft_core with the sequencer's outputs held at their hold-off codes, from en to 1.05 us | core, ibias and reference currents over the five frames before the end, after a lock of five frames or more before them, checked from the replica edges |
| power_logic (tt) | the sequencer's gate-level netlist alone, fclk, run and cmp through their drivers' resistance, 80 frames of hold-off and 17 of sweep | the sequencer's current over the last 10 frames, sweeping |
| power_sleep (ff) | ft_core and the sequencer's gate-level netlist, en low, clock running, 200 ns after the operating point | each pin's current apart, over two windows of five clock periods |
| power_core, lock, sleep and wake (ff) | ft_core through lock, 10 us asleep with a 20 ns largest step, and the wake-up, each run starting from the vctrl that the run before it left | relock time, vctrl drift asleep |

Active power is the supply current of the core and the sequencer, plus the bias pin's 10 uA, times vdd, plus the power that the references deliver.
