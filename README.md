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

doc/datasheet.md describes the macro for a chip designer: ports, operation, the electrical characteristics at every corner, the trip model and the production trim, the noise estimate, the main curves and the two layouts.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. CI (`bash .ci/run`) builds everything from source and runs `signoff run` on each configuration:

| configuration | kind | what it holds | verdict in the CI run |
|---|---|---|---|
| signoff/birail.toml | models | every row of the specification and the project's own rows, on the whole macro at tt, slow and fast, with the detector and comparator extracted | SIGNOFF PASS, 19 of 19 spec items met |
| signoff/detector.toml | analog | DRC, LVS and detector_held on the extracted detector, and three planted faults | SIGNOFF PASS, faults 3 of 3 caught |
| signoff/comparator.toml | analog | DRC, LVS and comparator_hysteresis on the extracted comparator, and one planted fault | SIGNOFF PASS, fault 1 of 1 caught |

The CI run named here and in the datasheet is `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit 896f093, 2026-12-25. It exited 0, with 84 unit tests passed and the latch-up check at 2.6 µm (detector) and 12.5 µm (comparator) against 20 µm. signoff printed two notes on the macro's benches: one held_1ms sample and the rejection bench's DC trip sweep at slow each reached an operating point through ngspice's transient fallback. The figures of every row are in the datasheet's table of electrical characteristics, and every run's full table is written to build/signoff/NAME/spec/table.md.

The planted faults are patches in tests/faults, each applied by signoff to a copy of the project:

| fault | made in | caught by |
|---|---|---|
| MPG gated from NZ in place of NY | detector schematic and layout | detector_nx_held |
| MPG feeding NZ in place of NX | detector schematic and layout | detector_held |
| the input inverter's well tied to V0P6 | detector layout | lvs |
| cross-coupled loads as wide as the diode loads (2.5 µm in place of 3.12 µm) | comparator schematic and layout | comparator_hysteresis, 0 mV at every corner |

The comparator fault collapses the hysteresis, which is a parameter of the trip model (Vh). A swapped transmission gate in the divider is not planted, because no gating row would see it: the model takes r from the divider's own run and follows it, and the trim takes in the shifted input trip (a swap of the top level makes code 8 tap code 0's unit, about 470 mV, and the pick of code 15 then taps code 7's, about 496 mV, by the ratio table).

`signoff run --release` was tried once on each configuration (2026-12-25), in a clean clone of commit 50b8903 after its CI run. The one commit after it that touches code (896f093) makes the model bench's decks share their comparator and TRIM lines and the trim table one row writer, and the CI run named above printed the same value in every row of all three configurations. It ends SIGNOFF PASS on all three, with release true in each report.json and no check left out: signoff/birail.toml with 19 of 19 spec items met (1869 s in its spec check), signoff/detector.toml with DRC, LVS, 3 of 3 spec items and 3 of 3 faults caught, and signoff/comparator.toml with DRC, LVS, 2 of 2 spec items and its fault caught. The two rows left on signoff/pending are the project's own (LU.b and the wide-metal script), which signoff does not judge.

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
| model/ | the trip model (`trip.py`), the block runs that give its parameters (`blocks.py`), the noise estimate (`noise.py`), the model bench (`model_bench.py`), the trim pick and the file of measured trips (`trim.py`), the trim bench (`trim_bench.py`), `make trim` (`make_trim.py`), the divider's ratio table, and the shared ngspice runner and sweep readers (`spice.py`, `measure.py`) |
| signoff/ | `birail.toml`, `detector.toml` and `comparator.toml`, the locked limits they include, and `pending` |
| tests/ | unit tests of the trip model, the trim pick, the noise integration, the sweep readers, the divider generator, the latch-up check and the layout labels; inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet with its plots and their scripts (doc/plots), the design review table, the design notes, the crossing record and the layout pictures |

## Commands

| command | what it does |
|---|---|
| `make` | compiles the kit's PSP103 and r3_cmc Verilog-A with OpenVAF into build/osdi, builds both GDS files and runs the chain bench at typical |
| `make osdi` | the OpenVAF build, compared byte for byte with the kit's shipped psp103.osdi and r3_cmc.osdi, and failing where they differ |
| `make gds`, `make png` | the two layouts, and their pictures in doc/ |
| `make latchup` | layout/latchup.py on both GDS files |
| `make trim` | the production trim of 40 mismatch dies at each corner, with the table in build/trim/trim.csv and a summary (outside CI, recorded in the datasheet) |
| `make plots` | the datasheet's plots, each from fresh runs under build/plots (the trim plot reads build/trim/trim.csv) |
| `make crossings` | each block's shortest bench at the crossings, written to doc/crossings.md (outside CI) |
| `make check` | what CI runs: the OpenVAF build, both layouts, the unit tests, the latch-up check, the list in signoff/pending and `signoff run` on each configuration |

signoff loads the kit's compiled models before any OSDI file of the project's. The OpenVAF build is byte for byte the kit's copy (the cmp in `make osdi`), so the models simulated are the ones built from source.

## Crossings

Before the corners were closed, each block's shortest bench ran once at the crossings that the ranges allow: ss at 70 °C with 1.32 V and 1.08 V, ff at 0 and 70 °C with 1.08 V, and ss MOS with bcs passives and ff MOS with wcs passives at 0 and 70 °C. doc/crossings.md holds every result. In the last run (`make crossings`, 2026-12-25, schematic, 48 runs of startup, release, held_1ms with two samples, hysteresis, chain and rejection) signoff printed met for every row at every crossing. The tightest were the reference current, 12.9 nA with ff MOS and wcs passives at 0 °C and 30.9 nA with ss MOS and bcs passives at 70 °C against 12 to 32 nA, and the assert after a sustained dip, 19.2 µs with ff MOS and wcs passives at 0 °C against 30 µs. The first run's one failed run, the hysteresis check transient at ss, 70 °C and 1.08 V (design note 26), is kept as the row hysteresis_slow_hot. The passive crossings cannot be kept as rows, because `at` moves only supply and temperature on a corner.

## What is not met or not built

signoff/pending is the one list, and CI prints it. Every row and part of the specification is built, and every row of signoff/birail.toml is met. Two rows stay on the list. The specification asks for our own script measuring LU.b and the wide-metal spacing. layout/latchup.py measures LU.b and stands in for the kit's rule, which passes an N+ area that only touches the 20 µm zone around a tie (a 'tool:' row). The wide-metal part is not written, because signoff's drc runs those rules with the specification's values and the project writes no check that signoff makes.

Outside the sign-off corners, a hysteresis run at tt with V1P2 at 1.08 V was voided twice (design note 35), and at slow the rejection bench's DC trip sweep, which starts from `op` without benches/healthy.inc, takes ten of its points from ngspice's transient fallback. The trip it reads equals the hysteresis bench's falling trip at code 8 (500.1 mV).

## CI time

The CI run named under Sign-off took 2274 s of wall time on 8 cores for `make check`, against a target of 30 minutes. `signoff run` on signoff/birail.toml took most of it, with 1919 s in its spec check, then about 5 minutes on signoff/detector.toml, most of it the three planted faults' reruns (289 s), and under a minute on signoff/comparator.toml. In the macro's spec check the 480 trim runs took 7121 s of CPU, the three rejection runs 2012 s of ngspice time and the three model bench runs 90 s of CPU, as their logs print. An earlier clean-clone run of 50b8903, whose figures were the same in every row, took 1974 s (1682 s in the macro's spec check, 6608 s of trim CPU), so the wall time varies by some minutes from run to run on this machine. Each bench prints its own CPU time. `make trim` and `make plots` run outside CI.
