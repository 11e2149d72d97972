# The trim spent a third of its CPU on a second load and on 0.5 mV steps

Budget: signoff/birail.toml under 60 core-minutes. In the clean-clone CI run of 7a96a7a (2026-12-26) the 480 trim runs took 2326 s of CPU, 4.85 s a run by their own cpu_s, the largest share of the configuration.

Cause: each run loaded the extracted macro twice. The first ngspice took an operating point at 1.2 V and 27 °C and carried it to the run's supply and temperature by a DC sweep of temperature, so that the session's sweeps could start from every node's voltage (design notes 39 and 44). That costs a whole load, and where the sweep of temperature itself failed Newton it fell back to gmin stepping and the transient fallback, up to 38 s in one run. The sweeps stepped 0.5 mV, though the trimmed and untrimmed trips lie more than 8 mV inside their rows.

Looking for the nodes that a cold start needs: on the deck of slow, sample 1, 1.32 V and 0 °C, the first point from the nodesets of benches/healthy.inc alone took 20,179 Newton iterations, with the comparator's stack nodes guessed as well 1952, and with the stacks and the tap 72. The stacks of eight series devices (the diode, cross-coupled and gain loads) have seven inner nodes each, all within a few tens of mV of VSS in the healthy state, and with no guess Newton starts them at 0 V with their whole stack conducting or not at all.

Fix, in model/spice.py and model/trim_bench.py:

- The session starts Newton from benches/healthy.inc, the tap at 0.435 V and the 63 inner nodes of the comparator's stacks, rounded from the extracted macro's operating point at tt, 27 °C, 1.2 V and V0P6 = 0.557 V, and the run no longer takes guesses of its own. Each sweep's first point still starts from these, at the tester's conditions and at the run's.
- The sweeps step 1 mV, in the same windows (557 to 481 mV for the input, 47 mV above to 6 mV below each prediction). A trip is read to within half a step.

On copies of 80 runs' session decks (tt, slow and fast, 0 and 70 °C, 1.08 and 1.32 V), the session from these guesses gave every trip of the session from the complete guesses within 6e-7 mV, with no point from the transient fallback, in 0.33 to 2.4 times the Newton iterations (1.19 on average), while saving the load and the sweep of temperature.

`signoff sim signoff/birail.toml trim -j 8` on the extracted blocks, every sample, corner and `at` point, 8 runs at once on this machine (2026-12-26):

| trim | CPU, sum of cpu_s | a run, mean and most | wall | trip_trimmed | trip_untrimmed |
|---|---|---|---|---|---|
| before (0.5 mV, guesses a run) | 3529 s | 7.35 s, 37.7 s | 485 s | 496.75 to 502.75 mV | 490.75 to 507.25 mV |
| after (1 mV, one load) | 1814 s | 3.78 s, 13.1 s | 242 s | 496.5 to 502.5 mV | 490.5 to 507.5 mV |

All 480 runs gave both figures with no sweep retried. At tt with 10 samples (40 runs, 4 at once), 1 mV alone took the runs from 246.7 s to 228.8 s, and one load took them on to 135.1 s, with the same code at every die. The picked codes over the 480 runs: 6 (8 runs), 7 (120), 8 (260), 9 (80) and 10 (12).

Tried and not taken: windows that start inside the hysteresis window, on the strength of the healthy guesses (the input from 531 mV, each prediction from 8 mV above). 5 of 480 runs failed with the output low where reading starts, even after the retry from 10 mV higher, and 28 more needed the retry (tt, 0 °C, 1.32 V, sample 12 among them), so a cold start from these guesses can still land on the tripped branch inside the window, and the rule of starting above the rising trip stays.
