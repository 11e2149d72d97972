# Noise run's operating point landed on the tripped branch at slow

The noise estimate of the trip (model/noise.py) needs the brown-out path biased a few mV above the falling trip, on the healthy branch, where the comparator's first stage has a finite gain. Between its two trips the comparator has two DC states. At slow a plain operating point at V0P6 = 0.505 V, started from the healthy initial guesses of the hysteresis benches, converged to the tripped state, with the comparator output low.

Fix: each noise call makes two ngspice runs on the same circuit. The first is a DC sweep that comes down from 50 mV above the requested V0P6, which is above the rising trip for any hysteresis inside the specification, to 10 mV below it. It checks that the output is high at the requested V0P6, finds the falling trip on the way down and keeps every node voltage at that point. The second run starts its operating point from those voltages and makes the `.noise` and the deglitch `.ac`. It fails unless the first stage's na and nb come out within 1 mV of the sweep's values, and the call fails if V0P6 lies less than 0.5 mV or more than 10 mV above the trip it found. Both runs build the circuit from the same lines, so a mismatch seed would draw the same die in each.

With the model bench's margin of 3 mV the estimate was 0.066, 0.062 and 0.074 mV rms at tt, slow and fast (`signoff sim signoff/birail.toml model`, 2026-12-25, comparator and detector extracted).
