# Hysteresis bench voided at tt with V1P2 at 1.08 V

Seen while making the datasheet's hysteresis plot, when the tt runs also took the supply of the row hysteresis_slow_hot, and run again with `signoff sim signoff/birail.toml hysteresis --corner tt --at vdd=1.08 --at temp=0,70` (2026-12-25, detector and comparator extracted). Neither case is a sign-off corner or one of the crossings, and both lie inside the specification's ranges. The bench voided both runs, as it is meant to when its own check fails, so no hysteresis figure was taken from them.

| case | DC sweeps at codes 0, 8, 15 | check transient at code 8 | verdict |
|---|---|---|---|
| tt, 1.08 V, 0 °C | 20.5, 22.25, 23.5 mV | stopped at 4.641 ms, "Timestep too small ... trouble with node v1p2" | no hyst_mv |
| tt, 1.08 V, 70 °C | 23.75, 27.25, 27.25 mV | rise 524.98 mV against 526.63 mV from the sweep | sweep_error_mv 1.64 against 0.5 allowed |

At 70 °C the first point of the rising sweep at code 8 (V0P6 = 0.47 V) failed Newton, gmin and source stepping, and ngspice took it from its transient fallback (the run's log). The transient's rising trip agrees with the trend of the other figures (25.5 mV at 1.2 V), so the sweep is the one that is off, and hyst8_mv 27.25 mV is not a figure of the circuit. The stop at 0 °C lies in the deglitch filter's charge after the rising trip, like the stop of design note 26, and abstol = 1e-14 is already set.

## Fix

Each falling sweep now runs in from 10 mV above the part that is read, and the output must be high where reading starts. Each rising sweep starts 15 mV below the falling trip just found and is read from 5 mV below it, where the output must be low, and it steps 0.1 mV. At 0.25 mV and more the rising sweep at 70 °C stepped over the fold onto the unstable branch and read the rising trip up to 2.3 mV late against the slow transient. A run whose sweeps start on the wrong side is voided before the comparison with the transient.

With every block extracted (`signoff sim signoff/birail.toml hysteresis --corner tt --at vdd=1.08 --at temp=0,70`, 2026-12-25) the run at 0 °C gave 22.25 mV with sweep_error_mv 0.28, and its check transient ran through. At 70 °C the rising sweep at code 8 then started in gmin stepping with the default sparse solver and did not finish in 15 minutes of CPU. With KLU, which signoff/birail.toml selects for every bench, it gave 26.95 mV with sweep_error_mv 0.15 in 32 s of analysis. Both cases are kept as rows of signoff/birail.toml, hysteresis_typical_low_supply_cold and hysteresis_typical_low_supply_hot.

## Still open at 70 °C

The clean-clone CI run of db4a16c (2026-12-25), after the output's kick capacitor was added (design note 40), voided the 70 °C run again. The DC circuit is the same, since a capacitor carries no DC current, and codes 0 and 15 gave the same 23.85 and 26.95 mV. At code 8 the rising sweep's first point came from ngspice's transient fallback, and the point where the comparator flips up (0.5253 V) failed Newton, gmin stepping, source stepping and the fallback ("Timestep too small ... trouble with node v1p2"), so the sweep ended before its crossing. KLU also reported a singular matrix at the divider's tree node t0_1 at each rising sweep. Attempts on copies of that run's deck:

| change | code 8 rising sweep | hyst_mv | verdict |
|---|---|---|---|
| none (KLU) | stops at 0.5253 V | none | void |
| itl2 = 200, and with itl1 = 1000 | stops at 0.5263 V with the crossing inside | 26.95 | an ngspice error voids the run |
| the default sparse solver for this deck | runs through, first points from the transient fallback | 27.85 | code 15 reads 0.9 mV above the KLU run |

The sparse solver gave a figure, but at code 15 it disagrees with KLU by 0.9 mV, and only code 8 is checked against the transient, so neither reading can be taken for the circuit's. The row for 70 °C stays on signoff/pending with its best figure. A rising trip read from a slow transient at every code, or from one DC analysis that turns V0P6 back up without a cold start in the tripped state, would avoid the failing operating point.

## After the presence clamp

With the presence clamp in the deglitch (design note 45) the same bench gave 26.95 mV at tt, 1.08 V and 70 °C, with sweep_error_mv 0.14, in the clean-clone CI runs of 2b4fad6, 2739a06 and 7a96a7a (2026-12-25 and 26), so the row left signoff/pending. The DC circuit at that point changed only by the clamp's devices, and the weakness stays: the crossing runs of the same day, on the schematic, lost a different case each time the clamp changed. First one point of a rising sweep failed with ff MOS, wcs passives, 70 °C and 1.32 V, and then the sweep and the check transient disagreed by 1.66 mV at 0 °C and 1.32 V (doc/crossings.md). A rising trip read without a cold start at the comparator's upward flip is still the fix to make.
