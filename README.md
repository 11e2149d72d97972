# birail

birail is a hard-reset macro on IHP SG13G2 for the stacked-die sensor patch of a wearable medical chip. It holds RESETN low while the 1.2 V analog rail (V1P2) is up and the 0.6 V digital rail (V0P6) is not, so the order in which the power manager brings up the two rails carries the system reset and no bond pad is spent on it. It also holds RESETN low whenever V0P6 browns out below a trimmed 0.500 V.

Two paths meet in one gate. The rail-order detector is a split-control level converter on V1P2 whose input inverter draws its supply from a coupling capacitor and a feedback NMOS, so it powers up in reset and releases once V0P6 arrives. The brown-out path divides V0P6, compares the tap with a 0.40 V reference and filters the decision. A presence clamp empties the filter at once when V0P6 collapses towards 0 V, so that every collapse resets however short it is.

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

doc/datasheet.md describes the macro for a chip designer: ports, operation, the electrical characteristics at every corner, the trip model and the production trim, the noise estimate, the main curves and the layout.

## Results

Each figure is the worst over the sign-off corners tt (1.2 V, 27 °C), slow (ss, 1.08 V, 0 °C, wcs passives) and fast (ff, 1.32 V, 70 °C, bcs passives), and over every mismatch sample, supply and temperature its row names. "Blocks extracted" is signoff/birail.toml, where every block is simulated from its extracted layout and the top-level wiring from the estimates of benches/toplevel.inc. "Whole macro" is signoff/macro.toml on the flat extraction of the drawn macro, and "block" a block's own configuration. Every figure comes from the clean-clone CI run named under Sign-off.

| row | limit | worst | source |
|---|---|---|---|
| main_typical, main_corners: failed checks of the chain bench | 0 | 0 | blocks extracted |
| macro_main: the same on the whole macro | 0 | 0 | whole macro |
| reset_held_1ms, RESETN / V1P2 before V0P6, 20 samples | ≤ 0.1 | 5.9e-6 (fast) | blocks extracted |
| reset_held_100ms | ≤ 0.1 | 5.2e-6 (fast) | blocks extracted |
| release, V0P6 settled to RESETN high | ≤ 200 µs (stretch 50 µs) | 23.6 µs (slow) | blocks extracted |
| trip_trimmed, 40 samples, 1.08 and 1.32 V, 0 and 70 °C | 488 to 512 mV | 496.5 to 502.5 mV | blocks extracted |
| trip_untrimmed (stretch) | 475 to 525 mV | 490.5 to 507.5 mV | blocks extracted |
| hysteresis at V0P6 | 15 to 35 mV | 21.55 to 22.85 mV | blocks extracted |
| rejection_ripple, least RESETN / V1P2 | ≥ 0.9 | 0.9992 (slow) | blocks extracted |
| rejection_assert | ≤ 30 µs | 20.15 µs (slow) | blocks extracted |
| quiescent current, tt | ≤ 0.4 µA | 0.189 µA | blocks extracted |
| model_agreement | ≤ 3 mV | 0.32 mV (slow) | model against blocks extracted |
| startup, current error after the ramp | ≤ 10 % | 0.00024 % (slow) | blocks extracted |
| reference_startup | ≤ 10 % | 0.0013 % (slow) | block |
| detector_held, DET_OK / V1P2 | ≤ 0.1 | 8.7e-6 (fast) | block |
| comparator_hysteresis | 15 to 35 mV | 22.75 to 24.25 mV | block |

The project's own rows:

| row | limit | worst | source |
|---|---|---|---|
| detector_held_1ms, detector_held_100ms | ≤ 0.1 | 1.1e-5, 7.3e-6 (fast) | blocks extracted |
| reference_running, reference_running_100ms | 12 to 32 nA | 12.6 to 29.8 nA | blocks extracted |
| release_after_100ms | ≤ 200 µs | 18.7 µs (slow) | blocks extracted |
| power_up_plain, RESETN / V1P2 | ≥ 0.9 | 1.000 | blocks extracted |
| hysteresis_slow_hot (ss, 70 °C, 1.08 V) | 15 to 35 mV | 29.85 mV | blocks extracted |
| hysteresis_typical_low_supply_cold (tt, 0 °C, 1.08 V) | 15 to 35 mV | 20.65 mV | blocks extracted |
| hysteresis_typical_low_supply_hot (tt, 70 °C, 1.08 V) | 15 to 35 mV | 26.85 mV | blocks extracted |
| detector_nx_held, NX while held | ≥ 0.6 V | 0.893 V (slow) | block |
| divider_ratio, worst r(code) error | ≤ 2e-4 | 6.2e-5 (fast) | block |
| collapse_assert_fall_100ns, V0P6 leaving 0.594 V to RESETN below 10 % of V1P2, 0.1 µs fall | ≤ 2.1 µs | 0.173 µs (fast) | blocks extracted |
| collapse_assert_fall_1us, the same with a 1 µs fall | ≤ 3 µs | 1.12 µs (fast) | blocks extracted |
| collapse_assert_fall_4us, the same with a 4 µs fall | ≤ 6 µs | 3.50 µs (fast) | blocks extracted |
| collapse_hold, V0P6 back at 0.594 V to RESETN above 90 % of V1P2 | ≥ 2 µs | 7.99 µs (fast) | blocks extracted |
| v0p6_first_release, RESETN / V1P2 0.19 ms after a 1 ms V1P2 ramp with V0P6 up first | ≥ 0.9 | 1.000 | blocks extracted |
| v0p6_first_release_level (stretch), V1P2 where RESETN rises through half the final supply | ≤ 0.8 V | 0.660 to 0.745 V | blocks extracted |
| v1p2_sag_checks, the sag run starts released | 0 | 0 | blocks extracted |
| v1p2_sag_restart_level (stretch), the shallowest 100 µs sag of V1P2 that restarts the macro, in 50 mV steps | ≥ 0.4 V | 0.55 to 0.70 V | blocks extracted |
| deglitch_delay | 1 to 25 µs | 6.2 to 14.7 µs | block |
| presence_level, V0P6 where the presence clamp takes hold | 0.10 to 0.44 V | 0.149 to 0.348 V | block |
| presence_level_mismatch, 20 samples at slow and fast | 0.10 to 0.44 V | 0.143 to 0.356 V | block |
| output_edges, RESETN 20 to 80 % | ≤ 2.5 ns | 0.75 ns (slow) | block |

## The hard macro

birail ships as a GDS of 145.4 µm by 137.6 µm (0.0200 mm²), a LEF abstract and the extracted netlist of the whole. `make gds` builds the six blocks and the top level into build/gds, and `make lef` writes build/lef/birail.lef with Magic. The macro has nine pins: VSS (the outer Metal1 ring), V1P2 (a Metal2 tab from the inner ring), V0P6, TRIM0 to TRIM3 on the left edge, VREF on the top edge and RESETN on the bottom edge, all on Metal3 but the supplies. signoff/macro.toml checks the LEF against the layout (size, pins on their own nets' metal, all metal under a pin or an obstruction). The datasheet's layout section gives the blocks, their matching and their areas.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. CI (`bash .ci/run`) builds everything from source and runs `signoff run` on each configuration:

| configuration | kind | what it holds | verdict in the CI run | CPU |
|---|---|---|---|---|
| signoff/birail.toml | models | every row of the specification and the project's own rows, on the macro at tt, slow and fast, every block extracted and the top level estimated | SIGNOFF PASS, 27 of 27 spec items | 3260 s (54.3 min) |
| signoff/macro.toml | analog | DRC, LVS, the LEF and macro_main on the whole macro extracted | SIGNOFF PASS, LEF 3 of 3 items | 499 s (8.3 min) |
| signoff/detector.toml | analog | DRC, LVS, detector_held and detector_nx_held on the extracted detector, and three planted faults | SIGNOFF PASS, faults 3 of 3 caught | 453 s (7.5 min) |
| signoff/comparator.toml | analog | DRC, LVS and comparator_hysteresis on the extracted comparator, and one planted fault | SIGNOFF PASS, fault 1 of 1 caught | 50 s |
| signoff/reference.toml | analog | DRC, LVS and reference_startup on the extracted reference with its comparator load | SIGNOFF PASS | 27 s |
| signoff/divider.toml | analog | DRC, LVS and divider_ratio on the extracted divider, and one planted fault | SIGNOFF PASS, fault 1 of 1 caught | 42 s |
| signoff/deglitch.toml | analog | DRC, LVS, deglitch_delay and the presence rows on the extracted deglitch, and one planted fault | SIGNOFF PASS, fault 1 of 1 caught | 174 s (2.9 min) |
| signoff/output.toml | analog | DRC, LVS and output_edges on the extracted output | SIGNOFF PASS | 25 s |

The CI run named here and in the datasheet is `HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a clean clone of commit a52ec83, 2026-12-26. It exited 0, and every configuration ended SIGNOFF PASS, with 107 unit tests passed and the latch-up check between 2.6 and 12.5 µm against 20 µm in every block and the whole macro. The CPU column is the user plus system time of `signoff run` with its children, as `make check` prints it. signoff printed three notes on the macro's benches: some held_1ms samples, a hysteresis run and a V1P2-sag run reached an operating point through ngspice's transient fallback. The held benches start with both rails at 0 V, where the circuit at rest is the state to find, the hysteresis sweeps check that the output is on its own side where reading starts, and the sag bench holds its first sag until RESETN has been high for 50 µs, since at slow the macro came out of that operating point reset and released within 20 µs. The rows were met. Every run's full table is written to build/signoff/NAME/spec/table.md, and the datasheet gives every row at each corner.

The planted faults are patches in tests/faults, each applied by signoff to a copy of the project:

| fault | made in | caught by |
|---|---|---|
| MPG gated from NZ in place of NY | detector schematic and layout | detector_nx_held |
| MPG feeding NZ in place of NX | detector schematic and layout | detector_held |
| the input inverter's well tied to V0P6 | detector layout | lvs |
| cross-coupled loads as wide as the diode loads (2.5 µm in place of 3.12 µm) | comparator schematic and layout | comparator_hysteresis, 0 mV at every corner |
| the tap tree wired in reverse order, code k on the tap of code 15 − k | divider generator, netlist and layout | divider_ratio |
| the presence clamp XCLAMPV gated from LOSTM in place of LOST | deglitch schematic and layout | presence_level: the clamp holds the filter empty with V0P6 up, and the presence bench gives no level |

The comparator fault collapses the hysteresis, which is a parameter of the trip model (Vh). The reversed tap tree passes DRC and LVS, since both views carry the same slip, and every code then reads a ratio at least one step of 1/160 off, which the divider's own row sees. The macro's rows would not: the model takes r from the divider's own run and the trim takes in the shifted input trip.

## Simulating birail in a chip

The macro needs three transient options beyond the kit's recommended method=gear and reltol=1e-4, and signoff/birail.toml and signoff/macro.toml set all of them in [spice] options for every bench, with the KLU solver. signoff/birail.toml sets chgtol=1e-16 and signoff/macro.toml chgtol=1e-20; the rejection and held_1ms benches, where the detector never flips, set ngspice's defaults of trtol=7 and chgtol=1e-14 in their decks (design notes 47 and 52).

Once the detector releases, NX keeps no DC path (MPG is off and the input inverter's well sits on NX), so its voltage is set by fA of leakage. With ngspice's default truncation control the step grows right up to the latch flip, and Newton then starts from a wild iterate. With the kit's options only, the plain power-up of benches/power_up.sp (V1P2 up in 1 ms, V0P6 from 0 to 0.6 V in 100 µs from 1.5 ms) stopped with "Timestep too small" at 1.55 ms at tt and at 1.59 ms at fast, and trtol=1 alone ran it through at all three corners (design note 30). The deglitch Schmitt trigger's flips also need abstol=1e-14, a 10 fA current tolerance, because the brown-out path runs on a few nA at slow. Without it the chain, release, quiescent and hysteresis transients each stopped at that flip at one corner or crossing (design notes 5, 26, 31 and 32). A chip-level run that takes the macro through a release or a brown-out should set all three.

| option | value | why |
|---|---|---|
| method | gear | the kit's recommendation for SG13G2 MOS |
| reltol | 1e-4 | the kit's recommendation |
| trtol | 1 | shortens the step ahead of the detector's flip, where NX floats |
| chgtol | 1e-16 or less | makes the small capacitors count in the truncation error; with 1e-15 the chain bench stopped at the release at slow and after the first dropout at fast (design note 52) |
| abstol | 1e-14 | the nA branches at slow, at the Schmitt trigger's flips |
| klu | | the extracted macro's matrix, factored up to 15 times faster than with the default solver (design note 41); ngspice has no noise analysis with it |

The row power_up_plain holds benches/power_up.sp to RESETN / V1P2 ≥ 0.9 at the end of the run, at every corner.

The flat extraction of the whole macro (`signoff extract signoff/macro.toml`) behaves the same way. With the kit's options alone its power-up stopped at tt at 1.5506 ms, the detector's release, its chain at slow and at fast at 2.557 and 2.226 ms, in V0P6's rise, and its quiescent run at slow 22.5 µs after V0P6 stepped up, each with ngspice naming node v1p2, while the power-up ran through at slow (runs by hand of 2026-12-26, design note 50). ngspice has also stopped such a run naming the divider's string node xdut.xdiv_u129, the node that code 4 taps, at slow 0.34 µs into a V1P2 ramp with V0P6 at 0. Those runs did not reproduce that stop, and its cause was not found. The divider's tree nodes on the side the code does not select keep only off transmission gates, like NX, and every DC run of the macro reports a singular matrix at xdut.xdiv.t0_1 before gmin stepping. NX and the divider's tap and tree nodes are the two places where the macro needs the options above.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; `birail.spice` is the top level. `birail_divider.spice` is generated by `gen_divider.py`; the others are hand-written |
| layout/ | one layout script a block and `birail.py` for the top level, the primitives they share (`draw.py`), the LEF script for Magic (`lef.tcl`), the latch-up check (`latchup.py`) and the PNG script (`plot.py`) |
| benches/ | ngspice decks, one per bench, `fixture.inc` with the supplies, VREF, TRIM and RESETN load, `healthy.inc` with the initial guesses for DC runs that start with the rails up (design note 13), `toplevel.inc` with the top level's wire loads and the two includes that switch them on or off, and `crossings.py`, which runs the crossings |
| model/ | the trip model (`trip.py`), the block runs that give its parameters (`blocks.py`), the noise estimate (`noise.py`), the model bench (`model_bench.py`), the trim pick and the file of measured trips (`trim.py`), the trim bench (`trim_bench.py`), `make trim` (`make_trim.py`), the divider's ratio table, and the shared ngspice runner and sweep readers (`spice.py`, `measure.py`) |
| signoff/ | `birail.toml` (every block extracted, top level estimated), `macro.toml` (the whole macro extracted), one configuration a block, the locked limits they include, and `pending` |
| tests/ | unit tests of the trip model, the trim pick, the noise integration, the sweep readers, the divider generator, the latch-up check and the layout labels; inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet with its plots and their scripts (doc/plots), the design review table, the design notes, the crossing record and the layout pictures |

## Commands

| command | what it does |
|---|---|
| `make` | compiles the kit's PSP103 and r3_cmc Verilog-A with OpenVAF into build/osdi, builds every GDS file and runs the chain bench at typical |
| `make osdi` | the OpenVAF build, compared byte for byte with the kit's shipped psp103.osdi and r3_cmc.osdi, and failing where they differ |
| `make gds`, `make png` | the six blocks and the top level, and their pictures in doc/ |
| `make lef` | the macro's LEF abstract, build/lef/birail.lef, by Magic |
| `make latchup` | layout/latchup.py on every GDS file |
| `make trim` | the production trim of 40 mismatch dies at each corner, with the table in build/trim/trim.csv and a summary (outside CI, recorded in the datasheet) |
| `make plots` | the datasheet's plots, each from fresh runs under build/plots (the trim plot reads build/trim/trim.csv) |
| `make crossings` | each block's shortest bench at the crossings, written to doc/crossings.md (outside CI) |
| `make check` | what CI runs: the OpenVAF build, the layouts and the LEF, the unit tests, the latch-up check, the list in signoff/pending and `signoff run` on each configuration, each timed |

signoff loads the kit's compiled models before any OSDI file of the project's. The OpenVAF build is byte for byte the kit's copy (the cmp in `make osdi`), so the models simulated are the ones built from source.

## Crossings

Before the corners were closed, each block's shortest bench ran once at the crossings that the ranges allow: ss at 70 °C with 1.32 V and 1.08 V, ff at 0 and 70 °C with 1.08 V, and ss MOS with bcs passives and ff MOS with wcs passives at 0 and 70 °C. doc/crossings.md holds every result. In the last run (`make crossings`, 2026-12-25, commit 2b4fad6, schematic, 56 runs of startup, release with its three collapses, held_1ms with two samples, hysteresis, chain, rejection and the deglitch's presence bench with 20 mismatch samples) signoff printed met for every row at every crossing but in one run. The hysteresis bench voided its run with ff MOS, wcs passives, 0 °C and 1.32 V, because its rising DC sweep at code 8 and its check transient differed by 1.66 mV, the weakness of design note 35, and doc/crossings.md keeps it as a listed miss. With the rising trip read from one DC sweep that turns back up (design note 49), the hysteresis bench alone ran again at all eight crossings (2026-12-26, schematic) and gave 19.25 to 30.65 mV, within 0.44 mV of its check transient, at every one, that case included (doc/crossings.md). The tightest were the reference current, 12.9 nA with ff MOS and wcs passives at 0 °C and 30.9 nA with ss MOS and bcs passives at 70 °C against 12 to 32 nA, the assert after a sustained dip, 19.1 µs with ff MOS and wcs passives at 0 °C against 30 µs, and the presence level, 0.119 V in a mismatch sample with ff MOS and wcs passives at 70 °C against 0.10 V. The first run's one failed run, the hysteresis check transient at ss, 70 °C and 1.08 V (design note 26), is kept as the row hysteresis_slow_hot. The passive crossings cannot be kept as rows, because `at` moves only supply and temperature on a corner.

## What is not met or not built

signoff/pending is the one list, and CI prints it. Every row of the specification and every row of the project's own is met in every configuration. These stay on the list:

- The specification asks for our own script measuring LU.b and the wide-metal spacing. layout/latchup.py measures LU.b in every block and the whole macro and stands in for the kit's rule, which passes an N+ area that only touches the 20 µm zone around a tie (a 'tool:' row). The wide-metal part is not written, because signoff's drc runs those rules with the specification's values and the project writes no check that signoff makes.
- birail33, the 3.3 V variant, is not built yet.

The LEF is checked by signoff's own lef check in signoff/macro.toml, so the project has no unit test of its own for the LEF's size and pins.

## CI time

The CI run named under Sign-off took 1045 s (17 minutes 25 s) of wall time for the whole of `.ci/run` on 8 cores, against an aim of 30 minutes, and 4574 s of CPU, 76.2 core-minutes (user 4487 s and system 87 s, from `/usr/bin/time -v bash .ci/run`, which counts every child). That is under the 80 core-minutes asked of the whole CI before birail33 and the 180 of the whole budget, so on 2 cores it would take about 38 minutes. signoff/birail.toml took 510 s of wall time and 3260 s of CPU, 54.3 core-minutes, under its budget of 60. The 480 trim runs took 1624 s by their own cpu_s (a median of 3.05 s a run, the most 9.5 s, no sweep retried), and ngspice's analysis took 244 s in chain, 208 s in the six hysteresis runs, 170 s in release with its three collapses, 167 s in the three rejection runs, 117 s in the 60 held_1ms runs, 118 s in the model bench and less than 60 s in each other bench. The other seven configurations took 1269 s, 21.2 core-minutes, together. A second clean-clone run of the same kind, of e59891f (which differs from a52ec83 only in docs and one bench comment), also exited 0 with every configuration SIGNOFF PASS. It took 17 minutes 50 s and 4739 s of CPU, 79.0 core-minutes, 55.8 of them in signoff/birail.toml, so this machine's spread alone can take the whole CI close to its 80.

In the clean-clone run of 6f2de1c the same configuration took 75.2 core-minutes, with 1801 s in the trim, 602 s in rejection, 432 s in chain, 342 s in release and 278 s in held_1ms. Three changes took it under its budget (design note 52). The first is a charge tolerance of 1e-16 C in place of 1e-20 C in [spice] options; with 1e-15 the chain stopped at slow and fast. The second is ngspice's default charge tolerance in the rejection and held_1ms decks, where the detector never flips, with step ceilings of 8 ns and 100 µs. The third is trim sweeps that step V0P6 5 mV at a time above the part where a trip is expected. Design notes 46 to 48 had already taken it to that figure from 125 core-minutes in the run of 603e038, with each die's trim in one load of the macro at 1 mV steps and the rejection run started from the operating point. CPU times differ between runs of this machine: the other seven configurations, whose netlists and benches did not change, took 21.2 core-minutes here, 21.9 in the run of 6f2de1c and 15.9 in that of 7a96a7a. On copies of 48 of 6f2de1c's trim runs, side by side on this machine, the new sweeps took 118 s against 149 s, while in CI the trim's share fell from 1801 s to 1624 s. Each bench prints its own CPU time. `make trim` and `make plots` run outside CI.
