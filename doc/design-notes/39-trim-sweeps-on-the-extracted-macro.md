# Trim sweeps slowed down fivefold once the divider was extracted

With every block extracted, one trim run took 24.4 to 29.4 s of CPU (`signoff sim signoff/birail.toml trim --corner tt --samples 2 --at vdd=1.08 --at temp=0`, 2026-12-25), about five times the figure with the divider still a schematic. Over the 480 runs of the sign-off that is some 13,000 s, three times the whole configuration's budget.

Almost all of it went into the first point of each sweep. ngspice starts every DC analysis from its nodesets, not from the last solution, and benches/healthy.inc guesses only the block outputs and the named inner nets. On copies of that run's deck, the first point took 101 Newton iterations at 1.2 V and 27 °C with the extracted divider against 33 with its schematic, and about 1700 at 1.08 V and 0 °C, where Newton gave up and gmin stepping took over. Each `reset` between codes and conditions also parsed the whole deck again.

Fix, in model/spice.py:

- Before the session starts, one operating point at the top of the input sweep on the tester's conditions gives every node's voltage, and the session's deck takes them all as nodesets. The first point at 1.08 V and 0 °C then took 16 iterations.
- The session never resets. The code is set by altering the TRIM ties, the supply by altering the V1P2 source and the temperature by `option temp`. On the same deck, each gave the same trip as alterparam with reset: 510.225 mV at code 11, and 498.75 and 497.25 mV at 0 and 70 °C.
- The trim decks use the KLU solver, which factored the extracted macro's matrix about 2.7 times faster a Newton iteration.

The same two samples then gave the same trimmed and untrimmed trips (498.75 to 500.25 mV and 496.25 to 498.75 mV) with 5.9 to 8.3 s of CPU a run, with other simulations sharing the machine.
