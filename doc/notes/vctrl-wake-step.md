# vctrl stepped at the wake-up by the dn tail

## Symptom

The vctrl_hold row (cp bench, cell xf: pump steps, 10 us asleep from 700 ns, then awake with the pump idle, at most 1 mV either way) read -1.025 mV at ff in the CI run and -1.166 mV at the fast_hot_low crossing (ff, 1.62 V, 85 C), both on the schematic.

## Cause

The converter's source vs floats from 0.07 V to 0.57 V while asleep and vgr rises to vdd, which lifts vctrl by 14.8 mV through the gate of Mv, and vctrl falls by 15.8 mV at the wake-up. This bootstrap is not the residual, as the runs below show. Each is a copy of the cp deck at ff on the schematic with xf alone and a largest step of 1 ns, run by ngspice.

| Copy of the deck | vctrl change |
|---|---|
| main | -1.00 mV |
| Mv's gate driven from an ideal copy of vctrl | -1.03 mV |
| pwr held high, no sleep | -1.18 mV |
| Mdh added (below) | -0.37 mV |
| Mdh added, Mcd and Mx5 at L=0.5 | -0.20 mV |

A zero-volt source in series with every device on vctrl showed where the charge goes, to within a few tenths of a femtocoulomb. Md takes about 1.2 fC, most of it in the first 50 ns after the wake-up, the clamp's drain switch Mcd leaks about 0.4 fC through the sleep, and the ceiling's pull-down Mx5 about 0.2 fC.

The dn source node ds is still rising toward Md's cut-off 20 ns after the last pulse (0.435 V at ff), because the tail ends in weak inversion and slows down logarithmically. Sleep stops it as nb falls, but leaves ds where it is. At the wake-up nb returns, with an overshoot from the bias start-up, and Md takes the rest of the tail from vctrl (ds from 0.41 V to 0.56 V). The up tail does not resume, because Mul holds us at ground while asleep. The sleep therefore cuts the up tail and keeps the dn tail, so it leaves a net dn charge.

At fast_hot_low a second charge appears. About 23 ns after the wake-up, vcn in ft_bias overshoots to 1.36 V (0.95 V settled) and the pump bias sink pulls ibcp down to 0.39 V (0.82 V settled). Mu then conducts backwards from vctrl into us, which floats at -0.14 V since Mul let go, and takes 1.0 fC.

## Fix

- Mdh (pfet_01v8, W=0.42 L=0.25, gate pwr) holds ds at vdd while asleep, so that Md is cut off through the sleep and the wake-up, as Mu is by Mul. At the wake-up ds sits above vctrl and nb is more than a threshold below it, so Md stays off until the first dn pulse pulls ds down. Awake, Mdh leaks a few picoamperes into ds. Asleep, Mds leaks from ds to ground, which raises xf's supply current in the cp bench from 0.28 nA to 0.73 nA at ff.
- Mcd is drawn at L=0.5 instead of 0.15, which cuts its leakage at ff and 85 C by about three times. It passes the clamp's 8 units with less than 0.1 V across it, and the clamp current at ss moves from 28.30 to 28.22 uA (clamp_current, at least 28 uA). Mx5 stays at L=0.15, because at L=0.5 it took as much charge.

The ibcp dip at the wake-up comes from ft_bias's start-up and is left as it is. It only matters at low supply and high temperature.

## Results

vctrl_hold on the schematic, from `signoff sim signoff/fretrace.toml cp --schematic` at the corners and from the same bench in a copy of the crossing configuration (scripts/crossings.py, cp alone) at the crossings. The first row is main before this change, from the same decks run by ngspice with main's netlists of ft_bias and ft_cp.

| Circuit | tt | ss | ff | fast_hot_low | slow_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| main | -0.533 mV | -0.329 mV | -1.025 mV | -1.166 mV | not run | not run | not run |
| Mdh added | -0.075 mV | -0.026 mV | -0.371 mV | -0.735 mV | -0.031 mV | -0.037 mV | -0.300 mV |
| Mdh, Mcd at L=0.5, Mcds at W=1.0 | -0.071 mV | -0.025 mV | -0.210 mV | -0.670 mV | -0.029 mV | -0.031 mV | -0.170 mV |

The last row includes the smaller gate capacitor on ds from static-error-dn-tail.md. The largest step of the cp bench was not halved again for this note. The copy of the deck with a 1 ns largest step gave -1.004 mV at ff on main, against -1.025 mV at the bench's 20 ns, which is within a tenth of the limit.
