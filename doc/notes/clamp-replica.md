# Clamp level followed the supply, not the converter

## Symptom

Finding 16 of the design review: at ss, 1.62 V and -40 C the clamp's divider set vctrl to a fixed fraction of vdd, which gave only 1.12 times the lock current. The converter itself reaches only 32 uA there (cp bench at ss, vctrl at vdd), against a lock current of 23.4 uA, so there is little room between lock and the top of its range.

## Cause

The divider knew nothing of the converter's threshold or degeneration, and its level moved with vdd.

## Fix

The clamp now drives vctrl with eight units of the pump bias (pfet_01v8_lvt copies of the up source) into a replica of the converter at twice its size (Mcr, Rcr and Mcrs are two copies of Mv, Rv and Mvs). vctrl settles where the replica carries the eight units, so the converter carries four, whatever the corner. The clamp holds for the whole frame after a frame in which replica A did not fire (a latch in ft_pfd), because 80 uA needs about 20 ns to bring the hold capacitor from 0 V. Seven units left only 27.2 uA at ss.

Two earlier forms kicked vctrl down when the clamp ended. With the replica's gate and drain on vctrl and its source switched, the source rose after release and the replica's gate charge fell, 90 mV at tt. With the replica on its own node and a pfet_01v8_lvt switch to vctrl, the switch could not pass 0.8 V at ss. The replica now keeps its gate on vctrl and is cut at both ends, the drain by Mcd, so its channel keeps its charge.

A similar level is used before the pump starts. A third-size replica with one unit of bias compares the converter's current with three units, and while it is above them an nfet pulls vctrl down by one unit (Mx5 to Mx7). This ceiling only pulls down, so a vctrl held through a sleep below the clamp level is left as it is.

| Corner | Ramp current at the clamp level | Ramp current left by the ceiling |
|---|---|---|
| ss | 28.3 uA | 30.1 uA |
| tt | 45.5 uA | 40.9 uA |
| ff | 51.5 uA | 41.1 uA |

The lock currents are 23.4 uA at ss, 21.5 uA at tt and about 16 uA at ff, so the clamp starts the loop at 1.2, 2.1 and 3.2 times lock. From vctrl at 0 V and at half its lock value the loop locks in 0.62 us at ss, 0.60 us at tt and 0.58 us at ff with no reversal after the clamp frames (loop_clamp bench). Figures from the schematic, `signoff sim signoff/fretrace.toml cp --corner CORNER` and likewise for loop_clamp.
