# DC runs at slow started from an unsettled transient

Seen in the trim and hysteresis runs at slow (1.08 V, 0 °C). Sample 13 of the trim bench reported a trimmed trip of 559.9 mV, sample 19 ran for more than 13 minutes without finishing, and the hysteresis bench's operating point failed outright. The DC and transient rising trips of the hysteresis bench disagreed by 2.3 mV, and the DC rising trip moved by 1 mV from run to run.

Cause: at slow the first point of a sweep of the whole macro can fail Newton, gmin stepping and source stepping. ngspice then runs its 10 µs transient from zero and takes the end of it as the operating point. After 10 µs the deglitch filter is still empty, BOD_OK and RESETN are low, and some comparator stack nodes sit at −0.1 V, so the point is not a DC solution. The next points continue from it, so the first few points of a sweep (sample 13) or every point (sample 19) came out of the same fallback.

Fix: benches/healthy.inc gives Newton initial guesses (`.nodeset`) for the state in which every trim sweep and the hysteresis transient start: detector released, reference running, comparator high, filter charged, RESETN high. The values are rounded from a converged slow operating point. The hysteresis bench takes its V1P2 / 2 level from the source instead of an operating point, and reads each transient crossing only inside its own ramp. Results of the slow trim runs (signoff sim, 2026-12-24, 40 samples at 1.08 V and 0 °C, schematic):

| | without guesses | with guesses |
|---|---|---|
| runs with a result | 39 of 40 | 40 of 40 |
| trimmed trip | 499.4 to 559.9 mV | 499.1 to 503.1 mV |
| samples whose trip moved by one 0.25 mV step | | 23 |
| ngspice time per sample | up to 80 s, and over 13 min for sample 19 | 8 to 120 s |

The one-step moves come from where the comparator's fold falls between two sweep points, within the sweep's resolution.

With the guesses, the hysteresis transient stopped at the flips ("timestep too small", design note 5) at tt and fast with a 1 µs maximum step, and at slow with 0.5 µs. Fed through 0.2 Ω in place of the 10 Ω source resistance, the transient ran at all three corners with 1 µs; the DC and transient trips then agreed within 0.36, 0.44 and 0.18 mV at tt, slow and fast.
