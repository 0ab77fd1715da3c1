# The unit arrays cost 40% of every whole-macro time step

## Symptom

The typical capture took 13.8 CPU minutes on an idle machine and 19 to 22 in CI. A 400 ns stretch of it spent 112 of its 144 seconds loading device equations, 4.8 ms an iteration for 6928 equations.

## Cause

ft_idac, ft_iref and ft_bias held 315 unit pfet_01v8 devices (127 in the main array, 128 in replica A, 60 in the unit line's references), each drawn as its own instance so that each had its own mismatch draw. Every kit transistor carries five inner nodes (body network and series resistances), and ngspice evaluates every device at every iteration whether it moves or not.

## Fix

Each binary group of units is one instance with mult set to its unit count (1, 2, 4 up to 64 in the main array and in replica A, 50 and 10 in ft_bias). The kit's symbol writes mult into both the instance multiplier m and the model's mismatch term, which divides the threshold draw by sqrt(l w mult). The group's current therefore has the spread of that many independent units, and since the array switches whole groups only, every code's threshold keeps its statistics. The layout still draws every unit apart. The same 400 ns stretch now takes 84 seconds, with the same time points and iterations, and the netlists are otherwise unchanged.
