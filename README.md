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

Schematic figures from `signoff run signoff/birail.toml` in the CI run (`bash .ci/run`) on a clean clone, 2026-12-25, on the kit's tt, slow (ss, 1.08 V, 0 °C, wcs passives) and fast (ff, 1.32 V, 70 °C, bcs passives) corners. No block is drawn yet, so nothing here is extracted. Each cell is the worst value at that corner; a range covers every mismatch sample and every supply and temperature of the row.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| main_typical: failed checks of the chain | 0 | 0 | | |
| main_corners: failed checks of the chain | 0 | 0 | 0 | 0 |
| reset_held_1ms: RESETN / V1P2, 1 ms ramp, 20 samples | ≤ 0.1 | 1.4e-7 | 9.9e-9 | 6.0e-6 |
| reset_held_100ms: RESETN / V1P2, 100 ms ramp | ≤ 0.1 | 1.2e-7 | 2.7e-9 | 5.2e-6 |
| detector_held_1ms: DET_OK / V1P2, 1 ms ramp, 20 samples | ≤ 0.1 | 2.4e-7 | 3.2e-8 | 8.9e-6 |
| detector_held_100ms: DET_OK / V1P2, 100 ms ramp | ≤ 0.1 | 1.8e-7 | 8.0e-9 | 7.3e-6 |
| release: V0P6 settled to RESETN high | ≤ 200 µs (50 µs stretch) | 14.7 µs | 23.0 µs | 7.6 µs |
| release_after_100ms: the same after a 100 ms V1P2 ramp | ≤ 200 µs | 10.0 µs | 16.8 µs | 2.6 µs |
| trip_trimmed: 40 samples, 1.08 and 1.32 V, 0 and 70 °C | 488 to 512 mV | 496.9 to 502.6 mV | 496.9 to 503.1 mV | 497.6 to 502.6 mV |
| trip_untrimmed (stretch): the same at code 8 | 475 to 525 mV | 490.9 to 509.9 mV | 488.4 to 509.9 mV | 492.4 to 510.1 mV |
| hysteresis: codes 0, 8 and 15, the farthest from 25 mV | 15 to 35 mV | 22.2 mV | 23.0 mV | 21.5 mV |
| rejection_ripple: least RESETN / V1P2 | ≥ 0.9 | 0.9995 | 0.9992 | 0.9996 |
| rejection_assert: sustained dip to RESETN low | ≤ 30 µs | 13.6 µs | 19.1 µs | 8.6 µs |
| quiescent: both rails, reset released | ≤ 0.4 µA | 0.170 µA | | |
| startup: reference current 100 µs after each ramp, against settled | ≤ 10 % | 0.00011 % | 0.0011 % | 0.00007 % |
| reference_running: settled reference current, both ramps | 12 to 32 nA | 18.7 nA | 12.7 nA | 30.0 nA |
| model_agreement | ≤ 3 mV | not built | | |

Four slow samples of held_1ms reached their operating point at t = 0 through ngspice's transient fallback, which signoff notes. With both rails at 0 V there, their logs show every node at 0 V but VREF.

The full table with every value is written to `build/signoff/birail/spec/table.md` by each run.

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

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; `birail.spice` is the top level. `birail_divider.spice` is generated by `gen_divider.py`; the others are hand-written |
| benches/ | ngspice decks, one per bench, `fixture.inc` with the supplies, VREF, TRIM and RESETN load, and `healthy.inc` with the initial guesses for DC runs that start with the rails up (design note 13) |
| model/ | the trim program (`trim.py`), the divider's ratio table and the trim bench (`trim_bench.py`) |
| signoff/ | `birail.toml`, the locked limits and `pending` |
| tests/ | unit tests of the trim program and the divider generator; inputs in tests/cases |
| doc/ | the design review table and the design notes |

## Commands

`make` compiles the kit's PSP103 and r3_cmc Verilog-A with OpenVAF into build/osdi and runs the chain bench at typical. `make check` is what CI runs (`bash .ci/run`): the OpenVAF build, the unit tests, the list in signoff/pending and the whole sign-off.

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN: everything that fails is on signoff/pending.

The kit's models are used as the kit ships them compiled: signoff loads those before any OSDI file of the project's, and ngspice keeps the first model of a name, so the OpenVAF build is made but not simulated (a row of signoff/pending).

## What is not met or not built

signoff/pending is the one list, and CI prints it. In short: the trip model, the model agreement row and `make trim` are not written; neither layout is drawn; the three planted faults, the datasheet and the crossing runs are not built. The specification also asks for our own script measuring LU.b and the wide-metal spacing; it is not written, because signoff's drc check runs the kit's deck, which holds both rules, and the project writes no check that signoff makes.

## CI time

The whole CI run (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-25) took 1175 s of wall time on 8 cores, against a target of 30 minutes; signoff's spec check took 1164 s of it. Of the 7717 s of CPU, the 480 trim runs took 6146 s and the three rejection runs 858 s, as their logs in that run print. Each bench prints its own CPU time.
