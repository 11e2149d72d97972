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

Figures from the CI run (`bash .ci/run`) on a clean clone, «CI_DATE», which runs `signoff run` on signoff/birail.toml, signoff/detector.toml and signoff/comparator.toml. The corners are the kit's tt, slow (ss, 1.08 V, 0 °C, wcs passives) and fast (ff, 1.32 V, 70 °C, bcs passives). In every row of the macro the detector and the comparator are simulated as extracted from their layouts (capacitance only), and the reference, divider, deglitch and output blocks as schematics with wire-load estimates. The two rows of the drawn blocks' own configurations simulate the extracted block alone. Each cell is the worst value at that corner, and a range covers every mismatch sample and every supply and temperature of the row.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
«MACRO_ROWS»

The drawn blocks, each in its own configuration:

| configuration | check or row | limit | tt | slow | fast |
|---|---|---|---|---|---|
«BLOCK_ROWS»

«RESULT_NOTES»

The specification holds reset held and release after extraction, which the macro's rows meet with both drawn blocks extracted. It holds trip, hysteresis, rejection and quiescent current on the schematic, and the macro's rows meet those with the detector and comparator extracted as well, since signoff/birail.toml has no schematic-only run of them. The full table with every value is written to `build/signoff/birail/spec/table.md` by each run.

## Layout

The detector and the comparator are drawn by one KLayout script each (layout/detector.py, layout/comparator.py), which places the kit's SG13_dev PCells and draws plain wires. `make gds` writes build/gds/birail_detector.gds and build/gds/birail_comparator.gds, and `make png` the two pictures below. Every port and every inner net that a bench probes or that benches/healthy.inc names is labelled on metal in the top cell, under its schematic name, and tests/test_labels.py checks this against both GDS files.

| block | size | notes |
|---|---|---|
| detector | «DET_AREA» µm² | one row of devices under a two-layer channel. xmp1 sits alone in an n-well tied to nx, the other PMOS share a well on V1P2. CCOUPLE (6 × 6 µm) has its bottom plate on V1P2 and sits above xmp1 to keep the nx track short |
| comparator | «CMP_AREA» µm² | the input pair as a cross-quad of 2.5 µm units (ABBA over BAAB) with shorted dummies at the ends, the load stacks in the order diodea, crossb, crossa, diodeb so that na and nb see the same neighbours, CTAP (18.2 × 18.2 µm) inside the cell |

Both blocks are ringed by a substrate tie. layout/latchup.py measures the largest distance from any part of an N+ area outside a well to a contacted tie («LATCHUP», limit 20 µm), because the kit's LU.b passes an area that only touches the 20 µm zone. The wide-metal spacing rules are run by signoff's drc with the specification's values.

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
| V0P6 arrives | high once V0P6 passes about 0.3 V | high one deglitch delay after the rising trip | high within 15 µs at tt |
| V0P6 below the falling trip | stays high | low after the deglitch delay | low within 15 µs at tt |
| V1P2 dropout | high again if V0P6 is up | low until ARM, then one deglitch delay | low throughout if V0P6 is below the trip |

The tt figures in this table come from the CI run named under Results: DET_OK rose at V0P6 = 0.297 V (chain), RESETN rose 14.7 µs after V0P6 settled (release), and fell 14.1 µs after the dip to 0.44 V (chain) and 13.6 µs after a sustained dip to 40 mV below the trip (rejection).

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

Before the corners were closed, each block's shortest bench ran once at the crossings that the ranges allow: ss at 70 °C with 1.32 V and 1.08 V, ff at 0 and 70 °C with 1.08 V, and ss MOS with bcs passives and ff MOS with wcs passives at 0 and 70 °C. doc/crossings.md holds every result. «CROSSINGS_SUMMARY»

## What is not met or not built

signoff/pending is the one list, and CI prints it. In short: the trip model, the model agreement row, `make trim`, the comparator fault that moves a figure of the model, and the datasheet are not written. The specification also asks for our own script measuring LU.b and the wide-metal spacing. layout/latchup.py measures LU.b and stands in for the kit's rule (a 'tool:' row), while the wide-metal part is not written, because signoff's drc runs those rules with the specification's values and the project writes no check that signoff makes.

## CI time

«CI_TIME»
