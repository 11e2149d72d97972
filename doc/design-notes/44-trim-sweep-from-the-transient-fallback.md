# A trim sweep started in the wrong state at slow, 0 °C and 1.08 V

Seen in the clean-clone CI run of 92a6c77 (2026-12-25): one of the 480 trim runs, sample 36 at slow, 0 °C and 1.08 V, stopped with "the output starts at 5.219e-07 V, not above 0.54 V: the sweep began past the trip", so trip_trimmed had no value there. The run before it, of db4a16c, had passed all 480.

Cause: the first point of the window at code 7 (0.546 V, 47 mV above the predicted trip, where the only DC state is the healthy one) failed Newton, gmin stepping and source stepping, with KLU reporting a singular matrix at an internal gate node of the divider's tree. ngspice then took the end of its 10 µs transient fallback, in which the comparator's output had not come up, and the sweep went on from there. The guesses of the session had been taken at 1.2 V and 27 °C. Run again on copies of that die, the same point took 276 s of CPU with KLU before it converged, and 100 s with the sparse solver, in both cases to a trip of 499.75 mV.

Fix, in model/spice.py:

- The guesses are taken at the run's own supply and temperature. One operating point at 1.2 V and 27 °C at the top of the input sweep is carried to the run's conditions by a DC sweep of temperature in steps of 10 °C at most, with the supply already set, and the last point's voltages become the nodesets. On the same die the run then took 27 s of CPU and gave 499.75 mV again.
- A sweep refused for its start is run once more from 10 mV higher, and a second refusal fails the run. Each run prints retried_sweeps.

All 40 dies at slow, 0 °C and 1.08 V then passed with no retried sweep, with 3.4 to 24 s of CPU a run (`signoff sim signoff/birail.toml trim --corner slow --samples 40 --at vdd=1.08 --at temp=0`, 2026-12-25).
