# signoff/birail.toml over its CPU budget with every block extracted

Budget: signoff/birail.toml under 75 core-minutes, the whole CI under 180. In the clean-clone CI run of db4a16c (2026-12-25, 8 cores) signoff/birail.toml took 1522 s of wall time and 8283 s of CPU (user plus system, its children included), 138 core-minutes. The CPU went to:

| bench | runs | CPU | source |
|---|---|---|---|
| trim | 480 | 3967 s, 8.3 s a run | the runs' own cpu_s |
| rejection | 3 | 2328 s (688, 863 and 777 s at tt, slow and fast) | ngspice's analysis time |
| chain | 3 | 469 s | analysis time |
| held_1ms | 60 | 469 s | analysis time |
| hysteresis | 6 | 216 s | analysis time |
| release, power_up, release_100ms, held_100ms, quiescent, startup | 16 | 320 s | analysis time |
| model | 3 | 95 s | cpu_s |

Before the blocks were drawn, the same configuration took about 120 core-minutes with the old trim sweeps (the CI run of 2dbc6ca). Windowing the trim and one ngspice session a die took its share down, and KLU (design note 41) kept the transients of the extracted macro near their old cost, but every run now simulates about 830 nodes and 3,400 extracted capacitors where the schematic blocks had a few hundred nodes.

What is left cannot be cut without leaving out work the sign-off asks for. Of a trim run's 8.3 s, 4.5 s is ngspice's analysis of three sweeps (153 points and two of about 107 at 0.5 mV), and most of the rest loads the extracted macro twice, once for the complete guesses of design note 39 and once for the session. Rejection is a 240 µs transient with a 4 ns step ceiling, of which the last 100 µs carry the ripple and the dips. A try on a copy of the slow deck, with the ceiling at 50 ns before 140 µs and breakpoints every 4 ns after it, was stopped unfinished after 7.5 minutes of CPU against the original's 14, so its saving was not measured.

Ways that would each save a quarter or more, none of them taken yet:

- The four supply and temperature points of a die repeat its input sweep and its guesses, since signoff runs each point as a run of its own. One run a die that sweeps all four points would save about a third of the trim's CPU, but it needs the four points in one run, which signoff's `at` does not give.
- The rejection bench could start from the healthy operating point at the pins' DC levels, with the ripple at 10 µs, and save the 140 µs of power-up that its rows do not judge.

The whole CI stays under 180 core-minutes (the README gives the figures of its last run), and on 2 cores it would finish within 120 minutes.
