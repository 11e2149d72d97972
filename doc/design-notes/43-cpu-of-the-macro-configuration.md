# signoff/birail.toml over its CPU budget with every block extracted

Budget: signoff/birail.toml under 75 core-minutes, the whole CI under 180. In the clean-clone CI run of 603e038 (2026-12-25, 8 cores) signoff/birail.toml took 1428 s of wall time and 7511 s of CPU (user plus system, its children included), 125 core-minutes. The CPU went to:

| bench | runs | CPU | source |
|---|---|---|---|
| trim | 480 | 3237 s, 6.7 s a run | the runs' own cpu_s |
| rejection | 3 | 2512 s (794, 885 and 833 s at tt, slow and fast) | ngspice's analysis time |
| chain | 3 | 402 s | analysis time |
| held_1ms | 60 | 383 s | analysis time |
| hysteresis | 6 | 207 s | analysis time |
| release, power_up, release_100ms, held_100ms, quiescent, startup | 16 | 272 s | analysis time |
| model | 3 | 88 s | cpu_s |

The run of db4a16c, before the trim's guesses were taken at each run's own conditions (design note 44), took 138 core-minutes, 3967 s of it in the trim.

Before the blocks were drawn, the same configuration took about 120 core-minutes with the old trim sweeps (the CI run of 2dbc6ca). Windowing the trim and one ngspice session a die took its share down, and KLU (design note 41) kept the transients of the extracted macro near their old cost, but every run now simulates about 830 nodes and 3,400 extracted capacitors where the schematic blocks had a few hundred nodes.

Most of what is left is work the sign-off asks for. Of a trim run's 6.7 s, 3.3 s is the session's analysis of three sweeps (153 points and two of about 107 at 0.5 mV), and most of the rest goes into two loads of the extracted macro, one for the guesses of design notes 39 and 44 with their DC sweep of temperature, and one for the session. Rejection is a 240 µs transient with a 4 ns step ceiling, of which the last 100 µs carry the ripple and the dips. A try on a copy of the slow deck, with the ceiling at 50 ns before 140 µs and breakpoints every 4 ns after it, was stopped unfinished after 7.5 minutes of CPU against the original's 14, so its saving was not measured.

Ways that would each save a quarter or more, none of them taken yet:

- The four supply and temperature points of a die repeat its input sweep and its guesses, since signoff runs each point as a run of its own. One run a die that sweeps all four points would save about a third of the trim's CPU, but it needs the four points in one run, which signoff's `at` does not give.
- The rejection bench could start from the healthy operating point at the pins' DC levels, with the ripple at 10 µs, and save the 140 µs of power-up that its rows do not judge.

The whole CI stays under 180 core-minutes (146.5 in the run of 603e038), and on 2 cores it would finish within 120 minutes.

## After design notes 46 to 48

The rejection lever above was taken in design note 46, and the trim's second load and its 0.5 mV steps in design note 48. In the clean-clone CI run of 5fb8036 (2026-12-26) signoff/birail.toml took 83.0 core-minutes: 1923 s in the trim, 659 s in rejection, 533 s in chain, 434 s in release and 345 s in held_1ms, by the runs' own logs. Two more levers were measured on this machine and are not taken yet:

- held_1ms with a step ceiling of 100 µs in place of 20 µs: 33.8 s of analysis for 3 samples at each of tt, slow and fast against 61.5 s, with RESETN / V1P2 at most 6.04e-6 against 5.88e-6 and DET_OK / V1P2 at most 8.82e-6 against 9.23e-6 (`signoff sim`, 2026-12-26).
- trim sweeps that step V0P6 5 mV at a time through the part that no reading needs (above 521 mV for the input, above 8 mV over each prediction), through a behavioural source on a swept control voltage, and 1 mV below it. On copies of 48 runs' session decks (every corner and `at` point, samples 1 to 4) the sessions took 3.01 s against 3.48 s of wall time, 8 at a time, and gave every trip within 6e-8 mV of the plain sweeps, with no point from the transient fallback.

Together they would save about 380 s of the 4978, so the configuration would still be over its 60 core-minutes. The rest is spread over transients whose step is set by flips at trtol = 1 (chain, release), by the ripple (rejection) and by the 1 µs step ceiling of the hysteresis check transient.

## After design note 52

Design note 52 took two more steps. The first was a charge tolerance of 1e-16 C for every transient, with ngspice's defaults and wider step ceilings in rejection and held_1ms. The second was coarse tops on the trim sweeps, which the 5 mV lever above had measured. The held_1ms lever was taken as well, with the default charge tolerance. In the clean-clone CI run of a52ec83, signoff/birail.toml took 54.3 core-minutes against its budget of 60, and the whole CI took 76.2.
