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

## Step check

Each run's largest step was halved once, on the schematic, with ngspice run on the decks and cells that the clean-clone CI run of 2026-12-21 wrote (build/signoff/fretrace/spec/power/tt and ff), changing only the step:

| Run | Figure | Own step | Half the step | Limit |
|---|---|---|---|---|
| power_core, acquiring, tt | core_active_ua | 925.60 uA at 100 ps | 924.83 uA at 50 ps | |
| power_logic, tt | logic_active_ua | 30.48 uA at 5 ns | 29.83 uA at 2.5 ns | |
| both, tt | active_mw | 1.7394 mW | 1.7368 mW | 2 mW |
| power_sleep, ff | sleep_ua | 0.10481 uA at 1 ns | 0.10462 uA at 0.5 ns | 2 uA |

The runs at half the step took 420 s (power_core) and 252 s (power_logic) of transient analysis time at tt, and 51 s (power_sleep) at ff.

The relock runs at ff were checked the same way later, with scripts/power_bench.py itself run on the same cells and header and the largest steps of the lock and wake-up runs halved to 50 ps and of the run asleep to 10 ns. The first lock read 0.5756 us against 0.5757 us, the drift of vctrl through the 10 us asleep -0.070 mV against the same, and the relock 0.3957 us against the same (stretch limit 0.3 us). The bench took 899 CPU s at ff with the halved steps.
