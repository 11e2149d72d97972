# birail

birail is a hard-reset macro on IHP SG13G2 for the stacked-die sensor patch of a wearable medical chip. It holds RESETN low while the 1.2 V analog rail (V1P2) is up and the 0.6 V digital rail (V0P6) is not, so the order in which the power manager brings up the two rails carries the system reset and no bond pad is spent on it. It also holds RESETN low whenever V0P6 browns out below a trimmed 0.500 V.

Two paths meet in one gate. The rail-order detector is a split-control level converter on V1P2 whose input inverter draws its supply from a coupling capacitor and a feedback NMOS, so it powers up in reset and releases once V0P6 arrives. The brown-out path divides V0P6, compares the tap with a 0.40 V reference and filters the decision.

```
            V1P2 (1.08 to 1.32 V) supplies every block but the divider

 V0P6 ─┬──────────────────────────► detector ──────── DET_OK ───────┐
       │                            SLC, CCOUPLE, MPG               ▼
       └─► divider ─► TG tree ─► TAP ─► comparator ─► deglitch ─► output ─► RESETN
           rhigh      ▲          │      ▲      ▲      R-C and   ▲   ▲  NAND3, INV
                  TRIM[3:0]     CTAP   VREF   VBP     Schmitt   │   │
                                               │      BOD_OK ───┘   │
                                           reference ── READY ─► ARM ┘
                                           beta multiplier   (R-C delay)
```

## Results

Figures from the CI run (`bash .ci/run`) on a clean clone, 2026-12-25, which runs `signoff run` on signoff/birail.toml, signoff/detector.toml and signoff/comparator.toml. The corners are the kit's tt, slow (ss, 1.08 V, 0 °C, wcs passives) and fast (ff, 1.32 V, 70 °C, bcs passives). In every row of the macro the detector and the comparator are simulated as extracted from their layouts (capacitance only), and the reference, divider, deglitch and output blocks as schematics with wire-load estimates. The two rows of the drawn blocks' own configurations simulate the extracted block alone. Each cell is the worst value at that corner, and a range covers every mismatch sample and every supply and temperature of the row.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| main_typical: failed checks of the chain | 0 | 0 | | |
| main_corners: failed checks of the chain | 0 | 0 | 0 | 0 |
| reset_held_1ms: RESETN / V1P2, 1 ms ramp, 20 samples | ≤ 0.1 | 1.6e-7 | 9.6e-9 | 6.6e-6 |
| reset_held_100ms: RESETN / V1P2, 100 ms ramp | ≤ 0.1 | 1.2e-7 | 2.7e-9 | 5.2e-6 |
| detector_held_1ms: DET_OK / V1P2, 1 ms ramp, 20 samples | ≤ 0.1 | 3.7e-7 | 1.2e-7 | 1.2e-5 |
| detector_held_100ms: DET_OK / V1P2, 100 ms ramp | ≤ 0.1 | 1.8e-7 | 8.5e-9 | 7.3e-6 |
| release: V0P6 settled to RESETN high | ≤ 200 µs (50 µs stretch) | 15.2 µs | 23.2 µs | 8.0 µs |
| release_after_100ms: the same after a 100 ms V1P2 ramp | ≤ 200 µs | 10.3 µs | 18.3 µs | 2.5 µs |
| power_up_plain: RESETN / V1P2 at the end of a plain power-up | ≥ 0.9 | 1.000 | 1.000 | 1.000 |
| trip_trimmed: 40 samples, 1.08 and 1.32 V, 0 and 70 °C | 488 to 512 mV | 497.4 to 502.9 mV | 496.4 to 502.6 mV | 497.6 to 502.6 mV |
| trip_untrimmed (stretch): the same at code 8 | 475 to 525 mV | 491.4 to 507.1 mV | 489.4 to 506.4 mV | 492.9 to 507.4 mV |
| hysteresis: codes 0, 8 and 15, the farthest from 25 mV | 15 to 35 mV | 22.25 mV | 22.75 mV | 21.5 mV |
| hysteresis_slow_hot: the same, ss at 70 °C and 1.08 V | 15 to 35 mV | | 29.75 mV | |
| rejection_ripple: least RESETN / V1P2 | ≥ 0.9 | 0.9995 | 0.9992 | 0.9996 |
| rejection_assert: sustained dip to RESETN low | ≤ 30 µs | 13.6 µs | 19.4 µs | 8.6 µs |
| quiescent: both rails, reset released | ≤ 0.4 µA | 0.170 µA | | |
| startup: reference current 100 µs after each ramp, against settled | ≤ 10 % | 0.00016 % | 0.00008 % | 0.00010 % |
| reference_running: settled reference current, both ramps | 12 to 32 nA | 18.7 nA | 12.7 nA | 30.0 nA |
| model_agreement | ≤ 3 mV | not built | | |

The drawn blocks, each in its own configuration:

| configuration | check or row | limit | tt | slow | fast |
|---|---|---|---|---|---|
| detector | drc, lvs | zero errors, match | no violation; 14 devices and 4 ports match | | |
| detector | detector_held: DET_OK / V1P2, 1 ms ramp, 20 samples | ≤ 0.1 | 3.2e-7 | 1.2e-7 | 8.7e-6 |
| detector | detector_nx_held: lowest NX in the hold, 20 samples | ≥ 0.6 V | 1.018 V | 0.893 V | 1.132 V |
| detector | faults: three planted slips | each caught | 3 of 3 caught | | |
| comparator | drc, lvs | zero errors, match | no violation; 85 devices and 6 ports match | | |
| comparator | comparator_hysteresis: code 8, at V0P6 | 15 to 35 mV | 23.5 mV | 24.25 mV | 22.75 mV |

signoff/birail.toml ends SIGNOFF OPEN with 18 of 19 items of its spec check met, and the one open row, model_agreement, is on signoff/pending. signoff/detector.toml and signoff/comparator.toml end SIGNOFF PASS. detector_nx_held and power_up_plain are rows of the project's own, like detector_held_1ms and the reference rows. One slow sample of held_1ms (sample 13) reached its operating point at t = 0 through ngspice's transient fallback, with both rails at 0 V. At slow the rejection bench's DC sweep, which finds the trip before the transient, also took ten points from the fallback, its first point among them. The trip it found (500.1 mV) equals the falling trip of the hysteresis bench at code 8 (500.1 mV), which starts from the healthy initial guesses.

The specification holds reset held and release after extraction, which the macro's rows meet with both drawn blocks extracted. It holds trip, hysteresis, rejection and quiescent current on the schematic, and the macro's rows meet those with the detector and comparator extracted as well, since signoff/birail.toml has no schematic-only run of them. The full table with every value is written to `build/signoff/birail/spec/table.md` by each run.

## Layout

The detector and the comparator are drawn by one KLayout script each (layout/detector.py, layout/comparator.py), which places the kit's SG13_dev PCells and draws plain wires. `make gds` writes build/gds/birail_detector.gds and build/gds/birail_comparator.gds, and `make png` the two pictures below. Every port and every inner net that a bench probes or that benches/healthy.inc names is labelled on metal in the top cell, under its schematic name, and tests/test_labels.py checks this against both GDS files.

| block | size | notes |
|---|---|---|
| detector | 1328 µm² | one row of devices under a two-layer channel. xmp1 sits alone in an n-well tied to nx, the other PMOS share a well on V1P2. CCOUPLE (6 × 6 µm) has its bottom plate on V1P2 and sits above xmp1 to keep the nx track short |
| comparator | 1876 µm² | the input pair as a cross-quad of 2.5 µm units (ABBA over BAAB) with shorted dummies at the ends, the load stacks in the order diodea, crossb, crossa, diodeb so that na and nb see the same neighbours, CTAP (18.2 × 18.2 µm) inside the cell |

Both blocks are ringed by a substrate tie. layout/latchup.py measures the largest distance from any part of an N+ area outside a well to a contacted tie (2.6 µm in the detector and 12.5 µm in the comparator, in the CI run, limit 20 µm), because the kit's LU.b passes an area that only touches the 20 µm zone. The wide-metal spacing rules are run by signoff's drc with the specification's values.

![detector layout](doc/layout-detector.png)

![comparator layout](doc/layout-comparator.png)

## Ports

| port | kind | range | notes |
|---|---|---|---|
| V1P2 | supply | 1.08 to 1.32 V | supplies every block but the divider |
| V0P6 | supply, sensed | 0 to 0.66 V | feeds the divider and the detector's input gates, 76 nA in all at tt (quiescent bench of the CI run under Results) |
| VSS | ground | 0 V | one ground and substrate tie |
| VREF | input | 0.40 V | gate load only; must be within its range whenever V1P2 is above 0.8 V, also right after a V1P2 dropout, because the macro does not monitor it |
| TRIM0 to TRIM3 | input | V1P2 logic, static | trip code 0 to 15, 8 untrimmed; must come from V1P2-domain storage, since V0P6 logic would lose the code in the brown-out it trims |
| RESETN | output | V1P2 logic | low is reset; drives 200 fF of wiring and one inverter on V0P6 |

## Operation

| phase | DET_OK | BOD_OK | RESETN |
|---|---|---|---|
| V1P2 ramps (1 µs to 100 ms), V0P6 at 0 | low, the latch powers up in reset | low (READY low, then the tap at 0) | low from V1P2 = 0.8 V on |
| V0P6 arrives | high once V0P6 passes about 0.3 V | high one deglitch delay after the rising trip | high within 16 µs at tt |
| V0P6 below the falling trip | stays high | low after the deglitch delay | low within 15 µs at tt |
| V1P2 dropout | high again if V0P6 is up | low until ARM, then one deglitch delay | low throughout if V0P6 is below the trip |

The tt figures in this table come from the CI run named under Results, with the detector and comparator extracted: DET_OK rose at V0P6 = 0.300 V (chain), RESETN rose 15.2 µs after V0P6 settled (release), and fell 14.2 µs after the dip to 0.44 V (chain) and 13.6 µs after a sustained dip to 40 mV below the trip (rejection).

The falling trip at V0P6 is (VREF + Vos − Vh/2) / r(code), where r runs from 133/160 at code 0 to 118/160 at code 15 in steps of 1/160 and Vh is the comparator's input hysteresis. Code 8 (r = 125/160) trips near 0.500 V.

## Simulating birail in a chip

The macro needs three transient options beyond the kit's recommended method=gear and reltol=1e-4, and signoff/birail.toml sets all of them in [spice] options for every bench.

Once the detector releases, NX keeps no DC path (MPG is off and the input inverter's well sits on NX), so its voltage is set by fA of leakage. With ngspice's default truncation control the step grows right up to the latch flip, and Newton then starts from a wild iterate. With the kit's options only, the plain power-up of benches/power_up.sp (V1P2 up in 1 ms, V0P6 from 0 to 0.6 V in 100 µs from 1.5 ms) stopped with "Timestep too small" at 1.55 ms at tt and at 1.59 ms at fast, and trtol=1 alone ran it through at all three corners (design note 30). The deglitch Schmitt trigger's flips also need abstol=1e-14, a 10 fA current tolerance, because the brown-out path runs on a few nA at slow. Without it the chain, release, quiescent and hysteresis transients each stopped at that flip at one corner or crossing (design notes 5, 26, 31 and 32). A chip-level run that takes the macro through a release or a brown-out should set all three.

| option | value | why |
|---|---|---|
| method | gear | the kit's recommendation for SG13G2 MOS |
| reltol | 1e-4 | the kit's recommendation |
| trtol | 1 | shortens the step ahead of the detector's flip, where NX floats |
| chgtol | 1e-20 | makes every small capacitor count in the truncation error |
| abstol | 1e-14 | the nA branches at slow, at the Schmitt trigger's flips |

The row power_up_plain holds benches/power_up.sp to RESETN / V1P2 ≥ 0.9 at the end of the run, at every corner.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; `birail.spice` is the top level. `birail_divider.spice` is generated by `gen_divider.py`; the others are hand-written |
| layout/ | the layout scripts of the two drawn blocks, the latch-up check (`latchup.py`) and the PNG script (`plot.py`) |
| benches/ | ngspice decks, one per bench, `fixture.inc` with the supplies, VREF, TRIM and RESETN load, `healthy.inc` with the initial guesses for DC runs that start with the rails up (design note 13), and `crossings.py`, which runs the crossings |
| model/ | the trim program (`trim.py`), the divider's ratio table and the trim bench (`trim_bench.py`) |
| signoff/ | `birail.toml`, `detector.toml` and `comparator.toml`, the locked limits they include, and `pending` |
| tests/ | unit tests of the trim program, the divider generator, the latch-up check and the layout labels; inputs in tests/cases, planted faults in tests/faults |
| doc/ | the design review table, the design notes, the crossing record and the layout pictures |

## Commands

| command | what it does |
|---|---|
| `make` | compiles the kit's PSP103 and r3_cmc Verilog-A with OpenVAF into build/osdi, builds both GDS files and runs the chain bench at typical |
| `make osdi` | the OpenVAF build, compared byte for byte with the kit's shipped psp103.osdi and r3_cmc.osdi, and failing where they differ |
| `make gds`, `make png` | the two layouts, and their pictures in doc/ |
| `make latchup` | layout/latchup.py on both GDS files |
| `make crossings` | each block's shortest bench at the crossings, written to doc/crossings.md (outside CI) |
| `make check` | what CI runs (`bash .ci/run`): the OpenVAF build, both layouts, the unit tests, the latch-up check, the list in signoff/pending and `signoff run` on each configuration |

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. Today signoff/birail.toml ends SIGNOFF OPEN, with everything that fails on signoff/pending, and signoff/detector.toml and signoff/comparator.toml end SIGNOFF PASS.

signoff loads the kit's compiled models before any OSDI file of the project's. The OpenVAF build is byte for byte the kit's copy (the cmp in `make osdi`), so the models simulated are the ones built from source.

## Crossings

Before the corners were closed, each block's shortest bench ran once at the crossings that the ranges allow: ss at 70 °C with 1.32 V and 1.08 V, ff at 0 and 70 °C with 1.08 V, and ss MOS with bcs passives and ff MOS with wcs passives at 0 and 70 °C. doc/crossings.md holds every result. In the last run (`make crossings`, 2026-12-25, schematic, 48 runs of startup, release, held_1ms with two samples, hysteresis, chain and rejection) signoff printed met for every row at every crossing. The tightest were the reference current, 12.9 nA with ff MOS and wcs passives at 0 °C and 30.9 nA with ss MOS and bcs passives at 70 °C against 12 to 32 nA, and the assert after a sustained dip, 19.2 µs with ff MOS and wcs passives at 0 °C against 30 µs. The first run's one failed run, the hysteresis check transient at ss, 70 °C and 1.08 V (design note 26), is kept as the row hysteresis_slow_hot. The passive crossings cannot be kept as rows, because `at` moves only supply and temperature on a corner.

## What is not met or not built

signoff/pending is the one list, and CI prints it. In short: the trip model, the model agreement row, `make trim`, the comparator fault that moves a figure of the model, and the datasheet are not written. The specification also asks for our own script measuring LU.b and the wide-metal spacing. layout/latchup.py measures LU.b and stands in for the kit's rule (a 'tool:' row), while the wide-metal part is not written, because signoff's drc runs those rules with the specification's values and the project writes no check that signoff makes.

## CI time

The whole CI run (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-25) took 1982 s of wall time on 8 cores, against a target of 30 minutes. `signoff run` on signoff/birail.toml took most of it, with 1703 s in its spec check, signoff/detector.toml about 4 minutes, most of it the three planted faults' reruns (233 s), and under a minute on signoff/comparator.toml. In the macro's spec check the 480 trim runs took 6636 s of CPU and the three rejection runs 1659 s of ngspice time, as their logs in that run print. They had taken 858 s in the CI run before this one, which simulated every block as a schematic and set abstol = 1e-14 in the chain deck alone. Each bench prints its own CPU time.
