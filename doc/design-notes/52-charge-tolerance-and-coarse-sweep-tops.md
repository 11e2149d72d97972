# signoff/birail.toml still over its CPU budget after design note 48

In the clean-clone CI run of 6f2de1c signoff/birail.toml took 75.2 core-minutes against its budget of 60. Most of the analysis went into steps and points that no row reads. The truncation error of every transient was held to a charge tolerance of 1e-20 C (design note 5), so ngspice shortened the step on charges far below any that the figures depend on. The trim sweeps also stepped 1 mV at a time through the part above each trip, and only their lower part is read.

Every measurement below was made on copies of that CI run's own decks and netlists, run side by side on this machine, 6 to 8 at a time. Times are ngspice's analysis times, and all figures are extracted.

## Charge tolerance of the configuration

| chgtol | chain at tt, slow, fast | release at tt, slow, fast |
|---|---|---|
| 1e-20 (CI run) | 148.2, 150.3, 133.3 s | 121.0, 110.6, 110.3 s |
| 1e-17 | 124.2, 142.6, 103.8 s | |
| 1e-16 | 80.1, 88.1, 72.0 s | 70.9, 75.2, 62.5 s |
| 1e-15 | 67.2 s; stops at 2.5575 ms at slow and at 3.5076 ms at fast ("Timestep too small", node v1p2) | |

With 1e-16 the chain counted 0 errors at each corner. det_release_v came out at 0.300099, 0.35923 and 0.226799 V against 0.30011, 0.35923 and 0.226799 V, and bod_assert_us at 14.375, 20.437 and 9.49 against 14.376, 20.438 and 9.491. Release's seven figures moved by 4 ns at most. The benches power_up, release_100ms, v1p2_sag, v0p6_first, hysteresis (all six runs), held_100ms, quiescent and startup all ran through with 1e-16. Together they took 454.9 s against 571.8 s. Every figure agreed within 0.1 %, except three that are fractions of a per cent to begin with: release_us at slow (18.6 against 18.7 µs), and the startup bench's settling errors of 0 to 2.4e-4 %.

Fix: [spice] options carry chgtol = 1e-16, a decade below the value at which the chain stopped. signoff/macro.toml keeps 1e-20, since its flat extraction was not run with 1e-16.

## Rejection

Nothing in the rejection run flips during its 50 µs of dips. It already keeps ngspice's default trtol (design note 47), and it can keep the default charge tolerance as well. In a 2 µs probe at tt with a 10 ns step ceiling, the 10 MHz ripple took 846 accepted steps at 1e-20 C, 500 at 1e-16, 315 at 1e-15 and 213 at 1e-14. With no ripple, the 4 ns ceiling gave 511. At 1e-14 C the ceiling sets the step, so it was measured as well:

| run (tt, slow, fast) | analysis | resetn_min_ratio | assert_us | ripple_mv at the pin |
|---|---|---|---|---|
| CI run: 1e-20 C, 4 ns | 205.7, 225.5, 170.4 s | 0.999464, 0.999219, 0.999630 | 13.941, 20.171, 8.822 | |
| 1e-14 C, 4 ns | 141.3, 131.8, 125.2 s | 0.999463, 0.999213, 0.999628 | 13.940, 20.176, 8.822 | |
| 1e-14 C, 8 ns | 54.9, 60.1, 49.8 s | 0.999441, 0.999174, 0.999614 | 13.940, 20.152, 8.823 | 49.85, 49.94, 49.92 |
| 1e-14 C, 12 ns | 36.8, 51.9, 36.6 s | 0.999400, 0.999124, 0.999588 | 13.940, 20.154, 8.822 | 49.82, 49.87, 49.81 |

With 8 ns the dips keep their 200 ns width and 0.84 ns edges, because the source's corners are breakpoints. The ripple at the pin reads 49.85 mV or more, which its check requires to be at least 49.5 mV. 12 ns is not taken, because its ripple reads nearer that check.

Fix: the rejection deck sets chgtol = 1e-14 beside its trtol = 7, with an 8 ns step ceiling. `signoff sim` at slow: 65.6 s of analysis, 0.999174 and 20.15 µs.

## held_1ms

The detector holds throughout this run, as in rejection. On samples 1 to 4 at each corner (12 runs) the analysis took:

- CI run (1e-20 C, 20 µs ceiling): 56.8 s
- 1e-20 C, 100 µs ceiling: 38.5 s
- 1e-14 C, 100 µs ceiling: 21.9 s

With 1e-14 C and 100 µs, RESETN / V1P2 peaked at 1.1e-7, 8.9e-9 and 5.7e-6 at tt, slow and fast, against 1.4e-7, 9.4e-9 and 5.9e-6 in the CI run. DET_OK / V1P2 peaked at 2.2e-7, 8.7e-8 and 7.0e-6, against 3.2e-7, 1.0e-7 and 9.2e-6. Both rows allow 0.1. The fall in the peaks is as large as their spread between samples, because a coarser step samples the same small peak at fewer points. nx_min_v and the held current agreed to five digits.

Fix: held_1ms sets chgtol = 1e-14 with a 100 µs ceiling.

## Trim sweeps

A session's V0P6 is now a behavioural source on a swept control MAP. It follows MAP one to one at or below FINE and five to one above it, so each sweep steps 5 mV at a time down to FINE and 1 mV from there. For mid code on the tester, FINE is 521 mV; that run's 480 trips lay within 492.5 to 506.5 mV. For a sweep around a predicted trip, FINE is 8 mV above the prediction. Each sweep still starts at or above its old start. It is read on V0P6 itself, and every point must sit at its level. A crossing above FINE is refused, and the sweep is run again at 1 mV throughout. In a trial with FINE at 497 mV, eight of twelve input sweeps were refused in this way and run again, and they gave the old trips.

On 48 runs (samples 1 to 4 at every corner and at every `at` point) the trim took 118.1 s of CPU by the runs' own cpu_s, against 148.7 s with the old sweeps. It gave every input, trimmed and untrimmed trip as before, to 1e-4 mV, and retried no sweep. A sweep now has 49 or 23 points where it had 77 or 54. Each flip of the comparator still costs several hundred Newton iterations: the sweep's own Newton fails, the direct Newton of ngspice's operating point fails within its 400 iterations, and gmin stepping ends it.

## Tried and not taken

All of these were on the 48 trim runs:

- noopiter, alone or with itl2 = 100 or gminfactor = 100, changed a trip by 27 mV.
- itl1 = 50 or 100 took 175 and 183 s against 149 s.
- itl2 = 400 with noopiter took 267 s.
- abstol = 1e-12 or 1e-13 in the sessions: 141 and 147 s, within this machine's spread.

Replacing the divider's 233 rhigh resistors with plain ones (a trial on a copy only) cut the matrix load time per Newton iteration by 19 %, so most of each iteration goes into the 231 PSP transistors.

## In CI

In the clean-clone CI run of a52ec83 (2026-12-26), signoff/birail.toml met 27 of 27 rows. It took 3260 s of CPU, 54.3 core-minutes, where the run of 6f2de1c took 75.2. Its largest shares were 1624 s in the trim, 244 s in chain, 208 s in hysteresis, 170 s in release, 167 s in rejection and 117 s in held_1ms, each taken from the runs' own logs. The trim fell less there than on the 48 copies, from 1801 s to 1624 s. The whole CI took 76.2 core-minutes.
