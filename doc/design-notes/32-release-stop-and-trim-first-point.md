# Release stopped at slow, and a trim sweep began from the transient fallback

Both were seen in one CI run of `signoff run signoff/birail.toml` on a clean clone (2026-12-25), the first with the detector and comparator extracted.

## Release at slow

The release bench stopped with "Timestep too small ... trouble with node v1p2" at 2.0235 ms, about 23 µs after V0P6 stepped up, where the deglitch filter has charged and the Schmitt trigger flips. It is the fourth bench to stop at that flip with the default 1 pA current tolerance, after chain (design note 5), the hysteresis check transient at ss, 70 °C and 1.08 V (design note 26) and quiescent (design note 31).

Fix: abstol = 1e-14 moves from the three decks into [spice] options of signoff/birail.toml, so every bench of the macro runs with it. Release then ran at all three corners with delay_us 15.2, 23.2 and 8.0 µs at tt, slow and fast (`signoff sim signoff/birail.toml release`, 2026-12-25, detector and comparator extracted). The trim bench at slow, 0 °C and 1.32 V gave trips within the limits for eight samples with it, but took up to 60 s of CPU a sample against 37 s in the CI run without it. signoff/detector.toml and signoff/comparator.toml keep the default, because their benches run through and abstol made a faulted detector sample twice as slow (design note 17).

## Trim sample 7 at slow, 0 °C and 1.32 V

The trim bench stopped with "the output starts at 0.0421 V, not above 0.66 V: the sweep began past the trip". In the run at the picked code (10), the first point of the sweep at 0.56 V failed Newton, gmin stepping and source stepping, and ngspice took the end of its transient fallback, with the comparator output low, as the operating point (design note 13). The next point, 0.25 mV lower, converged to the healthy state, which is the only DC solution that high above the rising trip. The trim program refused the sweep, as it should.

Attempts on ngspice copies of that run's deck (first 21 points only):

| change | first point at code 10 | fallback runs |
|---|---|---|
| none | 0.042 V | 2 |
| abstol = 1e-14 | 0.042 V | 2 |
| itl1 = 500 | 1.320 V | 1 (code 8) |
| itl1 = 2000 | 1.320 V | 1 (code 8) |
| itl1 = 500, gminsteps = 100 | 0.042 V | 4 |
| sweep from 0.57 V | 1.319 V at 0.57 V, 1.320 V at 0.56 V | 1 (at 0.57 V) |

No option made the first point converge in both sweeps. Fix: every sweep of the trim bench starts 10 mV above 0.56 V and is read from 0.56 V on, so a fallback point lies in the lead-in. The program still refuses a sweep whose output is low at 0.56 V, and checks that reading starts at 0.56 V. With it, the eight samples at that point ran with trimmed trips of 499.4 to 501.1 mV and codes 7 to 10, sample 7 among them (`signoff sim signoff/birail.toml trim --corner slow --at vdd=1.32 --at temp=0 --samples 8`, 2026-12-25).
