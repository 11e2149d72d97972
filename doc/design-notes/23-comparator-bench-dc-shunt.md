# Comparator hysteresis sweeps need the 1 Tohm shunt

The comparator_hysteresis bench sweeps V0P6 at code 8 with the extracted comparator, and, like the macro's hysteresis bench, it carries `.option rshunt=1e12` and the healthy-state nodesets.

Seen without the shunt (signoff sim signoff/comparator.toml comparator_hysteresis, 2026-12-25, extracted): at tt the falling sweep needed gmin and source stepping after the flip and read 500.12 mV against 500.37 mV with the shunt. At slow every method failed after the flip, and ngspice fell back to its transient operating point at each following point, so the sweep ran on points that are not DC solutions (design note 13).

Cause: when the latch flips there is no nearby DC solution for Newton, as in the whole-macro sweep.

Fix: the shunt stays in the bench. With it, every point at the three corners converges by plain Newton or gmin stepping, and the trips are:

| corner | fall_mv | rise_mv | hyst_mv |
|---|---|---|---|
| tt | 500.37 | 523.87 | 23.50 |
| slow | 500.12 | 524.37 | 24.25 |
| fast | 500.62 | 523.37 | 22.75 |

These come from `signoff sim signoff/comparator.toml comparator_hysteresis --corner CORNER`, 2026-12-25, extracted comparator with the divider and reference as schematics. The same bench on the schematic comparator at tt (`--schematic`) gives the same 500.37 and 523.87 mV.
