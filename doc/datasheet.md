# birail datasheet

birail is a hard-reset macro on IHP SG13G2 for the stacked-die sensor patch of a wearable medical chip. It holds RESETN low while the 1.2 V analog rail (V1P2) is up and the 0.6 V digital rail (V0P6) is not, so the order in which the power manager brings up the two rails carries the system reset and no bond pad is spent on it. It also holds RESETN low whenever V0P6 browns out below a production-trimmed 0.500 V, and that trip holds while the logic on V0P6 switches.

Two paths meet in one gate. The rail-order detector is a split-control level converter on V1P2. Its input inverter draws its supply from a coupling capacitor (CCOUPLE) and from an NMOS (MPG) fed back from the latch, so the latch powers up in reset and releases once V0P6 arrives. The brown-out path divides V0P6 with an rhigh string, selects one of 16 taps with the trim code, compares the tap with a 0.40 V reference in a comparator with hysteresis, and filters the decision with an R-C low-pass into a Schmitt trigger. A beta-multiplier reference biases the comparator and gives READY, which holds the filter empty and RESETN low while V1P2 starts or returns.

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

| block | function |
|---|---|
| birail_detector | rail-order latch on V1P2, input inverter on NX (CCOUPLE 54 fF from V1P2, MPG gated from the latch) |
| birail_reference | subthreshold beta multiplier, about 20 nA a branch, with a current-sensing start-up and READY |
| birail_divider | 160 identical rhigh units (about 8 MΩ), tap ratio 133/160 at code 0 to 118/160 at code 15, four-level transmission-gate tree |
| birail_comparator | PMOS input pair (common-centroid cross-quad), diode and cross-coupled NMOS loads at a width ratio of 1.25, second stage and inverter, CTAP of 0.5 pF at the input |
| birail_deglitch | rhigh of about 5 MΩ and cap_cmim of 2 pF (τ ≈ 10 µs at tt) into a CMOS Schmitt trigger, emptied while READY is low |
| birail_output | NAND3 of DET_OK, BOD_OK and ARM, and the RESETN driver |

birail has no logic. The trim bits are pins driven from V1P2-domain storage, and the output gate is part of the analog path, simulated with the rest of the macro in every bench. There is therefore no Icarus bench and no OpenROAD flow.

## Ports

| port | kind | range | notes |
|---|---|---|---|
| V1P2 | supply | 1.08 to 1.32 V | supplies every block but the divider |
| V0P6 | supply, sensed | 0 to 0.66 V | feeds the divider and the detector's input gates |
| VSS | ground | 0 V | one ground and substrate tie |
| VREF | input | 0.40 V | gate load only. It must be within its range whenever V1P2 is above 0.8 V, also right after a V1P2 dropout, because the macro does not monitor it |
| TRIM0 to TRIM3 | input | V1P2 logic, static | trip code 0 to 15, 8 untrimmed. The code must come from V1P2-domain storage, since V0P6 logic would lose it in the brown-out it trims |
| RESETN | output | V1P2 logic | low is reset. Drives 200 fF of wiring and one inverter on V0P6 |

## Operation

When V1P2 ramps up with V0P6 at 0, the detector's latch powers up in reset and RESETN is low from V1P2 = 0.8 V on. The benches ramp V1P2 in 1 ms and in 100 ms, and hold V0P6 at 0 for 10 ms after the ramp, through which the latch stays in reset. When V0P6 arrives, DET_OK rises once V0P6 passes 0.23 to 0.36 V (fast to slow), the comparator sees the tap above its threshold, and BOD_OK rises one deglitch delay later. RESETN then goes high.

While V0P6 is up, a dip below the falling trip longer than the deglitch delay pulls BOD_OK and RESETN low. The comparator's CTAP and the deglitch filter ride through the short dips of the logic's switching (200 ns each microsecond), and V1P2 ripple at 10 MHz. The latch does not re-arm on a brown-out, so DET_OK stays high.

After a V1P2 dropout READY falls, the deglitch capacitor is emptied and ARM holds RESETN low, so every restart of V1P2 gives at least one deglitch delay of reset, and reset stays asserted throughout if V0P6 is below the trip.

| phase | DET_OK | BOD_OK | RESETN |
|---|---|---|---|
| V1P2 ramps (1 ms and 100 ms in the benches), V0P6 at 0 | low, the latch powers up in reset | low (READY low, then the tap at 0) | low from V1P2 = 0.8 V on |
| V0P6 arrives | high once V0P6 passes 0.23 to 0.36 V | high one deglitch delay after the rising trip | high |
| V0P6 below the falling trip | stays high | low after the deglitch delay | low |
| V1P2 dropout | high again if V0P6 is up | low until ARM, then one deglitch delay | low throughout if V0P6 is below the trip |

The plot shows the chain bench at tt: V1P2 ramps in 1 ms, V0P6 rises at 1 mV/µs from 2 ms, dips to 0.44 V for 100 µs, and V1P2 drops out for 1, 3 and 10 µs with V0P6 at 0.46 V before V0P6 is switched off.

![chain at tt](plot-chain.png)

## Electrical characteristics

Every figure below is the worst value at that corner, and a range covers every mismatch sample and every supply and temperature of its run. The corners are tt (1.2 V, 27 °C), slow (ss, 1.08 V, 0 °C, wcs rhigh and cmim) and fast (ff, 1.32 V, 70 °C, bcs passives, V0P6 at 0.66 V). Conditions not named are the benches' own: V1P2 and V0P6 through 10 Ω into 2.3 nF and 2 nF, VREF through 50 kΩ, TRIM tied through 1 kΩ to code 8, and RESETN loaded by 200 fF and one inverter on V0P6.

The source column says what was simulated. "Extracted" is the whole macro with the detector and the comparator extracted from their layouts (capacitance only) and the reference, divider, deglitch and output blocks as schematics with wire-load estimates. signoff's own table labels these rows "on the schematic", while the cells it simulated (cells.spice in each run folder) hold the two extracted blocks. "Model" is the trip model or the noise estimate, each from block runs at the same corner. The run named CI is `bash .ci/run` on a clean clone of commit 896f093, 2026-12-25, which runs `signoff run` on signoff/birail.toml, signoff/detector.toml and signoff/comparator.toml, and make trim is the run recorded under Trip point and trim.

| parameter | conditions | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|---|
| reset held, RESETN / V1P2 | from V1P2 = 0.8 V until V0P6 rises, 1 ms ramp, 20 mismatch samples | ≤ 0.1 | 1.6e-7 | 9.6e-9 | 6.6e-6 | extracted | CI |
| reset held, RESETN / V1P2 | the same, 100 ms ramp | ≤ 0.1 | 1.2e-7 | 2.7e-9 | 5.2e-6 | extracted | CI |
| detector held, DET_OK / V1P2 | 1 ms ramp, 20 mismatch samples | ≤ 0.1 | 3.7e-7 | 1.2e-7 | 1.2e-5 | extracted | CI |
| release delay | V0P6 at 0.594 V to RESETN at V1P2 / 2, V0P6 0 to 0.6 V in 1 µs | ≤ 200 µs (stretch 50 µs) | 15.2 µs | 23.2 µs | 8.0 µs | extracted | CI |
| release delay after a 100 ms ramp | V1P2 up in 100 ms, 10 ms hold | ≤ 200 µs | 10.3 µs | 18.3 µs | 2.5 µs | extracted | CI |
| trimmed falling trip | 40 mismatch samples a corner, each trimmed at 1.2 V and 27 °C, then at 1.08 and 1.32 V and 0 and 70 °C | 488 to 512 mV | 497.4 to 502.9 mV | 496.4 to 502.6 mV | 497.6 to 502.6 mV | extracted | CI |
| trimmed falling trip on the tester | the same dies at 1.2 V and 27 °C | 488 to 512 mV | 498.1 to 501.9 mV | 498.1 to 501.9 mV | 498.1 to 501.9 mV | extracted | make trim |
| untrimmed falling trip | code 8, as the trimmed trip | 475 to 525 mV (stretch) | 491.4 to 507.1 mV | 489.4 to 506.4 mV | 492.9 to 507.4 mV | extracted | CI |
| falling trip at codes 0 and 15 | nominal | | 470.1, 530.1 mV | 469.9, 529.9 mV | 470.4, 530.4 mV | extracted | CI (model bench) |
| trim step | code 8 to 9 | | 4.03 mV | 4.03 mV | 4.03 mV | model | CI (model bench) |
| model agreement | model against transistors, worst of codes 0, 8 and 15 | ≤ 3 mV | 0.17 mV | 0.32 mV | 0.14 mV | model, extracted | CI |
| trip noise, rms | code 8, 1 Hz to 10 MHz through the deglitch filter | | 0.066 mV | 0.062 mV | 0.074 mV | model (estimate from .noise) | CI (model bench) |
| hysteresis at V0P6 | codes 0, 8 and 15, the one farthest from 25 mV | 15 to 35 mV | 22.25 mV | 22.75 mV | 21.5 mV | extracted | CI |
| hysteresis at V0P6 | ss, wcs passives, 1.08 V, 70 °C | 15 to 35 mV | | 29.75 mV | | extracted | CI |
| comparator hysteresis at V0P6 | comparator alone, extracted, fed from the divider at code 8 | 15 to 35 mV | 23.5 mV | 24.25 mV | 22.75 mV | extracted | CI (signoff/comparator.toml) |
| comparator input hysteresis | comparator alone at INP, at the corner's temperature | | 18.3 mV | 18.9 mV | 17.7 mV | model (block runs) | CI (model bench) |
| rejection, least RESETN / V1P2 | 50 µs of 1 MHz dips to 10 mV below the trip from 60 mV above, 1 ns edges, 200 ns wide, and 50 mV at 10 MHz on V1P2 | ≥ 0.9 | 0.9995 | 0.9992 | 0.9996 | extracted | CI |
| assert delay | sustained dip to 40 mV below the trip, to RESETN below 0.1 · V1P2 | ≤ 30 µs | 13.6 µs | 19.4 µs | 8.6 µs | extracted | CI |
| quiescent current | both rails, reset released | ≤ 0.4 µA | 0.170 µA | | | extracted | CI |
| reference current, settled | after 1 µs and 100 ms V1P2 ramps | 12 to 32 nA | 18.7 nA | 12.7 nA | 30.0 nA | schematic, with the extracted comparator as its load | CI |
| reference start-up | current 100 µs after each ramp against settled | ≤ 10 % | 0.00016 % | 0.00008 % | 0.00010 % | schematic, with the extracted comparator as its load | CI |
| plain power-up, RESETN / V1P2 | V1P2 up in 1 ms, V0P6 0 to 0.6 V in 100 µs, 0.4 ms after V0P6 arrives | ≥ 0.9 | 1.000 | 1.000 | 1.000 | extracted | CI |
| DET_OK release level | V0P6 rising at 1 mV/µs | | 0.300 V | 0.359 V | 0.227 V | extracted | CI (chain) |

The drawn blocks pass DRC with no violation and match LVS (detector 14 devices and 4 ports, comparator 85 devices and 6 ports) in the same CI run.

## Trip point and trim

The falling trip at V0P6 is

    trip(code) = (VREF + Vos − Vh / 2) / r(code)

where r(code) = (133 − code) / 160 is the divider's tap ratio, Vos the comparator's input offset and Vh its input hysteresis. One code moves the trip by about 4 mV (0.8 % of the trip), from about 470 mV at code 0 to 530 mV at code 15. The divider is built from identical units, so its ratio does not depend on sheet resistance, width bias or temperature coefficient. The offset of the nominal comparator is zero by symmetry, and mismatch gives the untrimmed spread (3.1 to 3.4 mV rms at V0P6 over the corners, in the make trim run below).

The trip model in model/trip.py takes r at every code from the divider simulated alone, and the comparator's two thresholds at 0 and 70 °C from the comparator simulated alone, fed through the divider's source resistance, biased by the reference and loaded by the deglitch input. Offset and hysteresis are interpolated linearly in temperature. The model bench compares the model with the whole macro's trips on transistors at codes 0, 8 and 15, each read where the comparator output crosses V1P2 / 2 in a DC sweep of V0P6 from the healthy side.

![trip against code](plot-model.png)

Production trim measures each die's falling trip at code 8, 1.2 V and 27 °C, writes it to a file of measured trips, and picks the code whose predicted trip lies nearest 500 mV. For a die the model is its measured threshold (the trip times r(8)) over r(code). The pick then leaves a quantisation error of at most half a step (about ±2 mV), and the remaining spread across supply and temperature comes from the drift of the comparator's hysteresis, described below the table.

One run of it, `make trim` on 2026-12-25 at commit 50b8903, took 2 minutes of wall time (15.4 minutes of CPU) on 8 cores. At 896f093, where the table's rows are written by one function, tabulating the same runs again (`python3 model/make_trim.py --reuse`) gave the same file byte for byte. It measured and trimmed 40 mismatch samples at each process corner (tt, slow and fast MOS with their passives, each at 1.2 V and 27 °C) with the detector and comparator extracted, and wrote build/trim/trim.csv:

| corner | untrimmed at code 8 | codes picked | trimmed | model against verified trip |
|---|---|---|---|---|
| tt | 492.4 to 506.4 mV (3.2 mV rms) | 6 to 10 | 498.1 to 501.9 mV (1.1 mV rms) | within 0.25 mV |
| slow | 490.9 to 505.6 mV (3.4 mV rms) | 7 to 10 | 498.1 to 501.9 mV (1.1 mV rms) | within 0.51 mV |
| fast | 493.4 to 506.9 mV (3.1 mV rms) | 6 to 10 | 498.1 to 501.9 mV (1.2 mV rms) | within 0.26 mV |

Every one of the 120 runs gave a result, and no die lies outside 500 ± 12 mV. The same pick runs in the trim bench of the sign-off, where each trimmed die is then simulated at 1.08 and 1.32 V and 0 and 70 °C (the trimmed trip row above). Across those conditions the trimmed trip sits 1.0 to 2.2 mV lower at 70 °C than at 0 °C on average over the 40 dies of each corner, because the comparator's input hysteresis grows with temperature (from 17.3 mV at 0 °C to 19.9 mV at 70 °C at tt, in the model bench of the CI run). The falling threshold at INP drops by half of that, 1.3 mV, which is 1.7 mV at V0P6.

![trimmed and untrimmed trips](plot-trim.png)

## Noise

ngspice's devices make no noise in a transient, and it has no periodic noise analysis, so the trip's noise is an estimate from `.noise`. The brown-out path (divider at code 8, comparator with CTAP, reference and deglitch load) is biased 3 mV above the model's falling trip at code 8, on the healthy branch. The noise at the first stage's differential output is referred to V0P6 with the DC gain, weighted by the deglitch filter's response taken from an `.ac` run of the same circuit, and integrated from 1 Hz to 10 MHz. The kit's rhigh makes its own thermal and flicker noise (each run checks that the tap noise is close to 4kTR of the divider).

| corner | rms trip noise at code 8 | operating point |
|---|---|---|
| tt | 0.066 mV | 3 mV above the model's trip |
| slow | 0.062 mV | 3 mV above the model's trip |
| fast | 0.074 mV | 3 mV above the model's trip |

These figures come from the model bench of the CI run, nominal devices, and are estimates. At 0.07 mV rms the noise is small against the ±12 mV window, and a 5σ excursion is under 0.4 mV.

## Hysteresis and quiescent current

![hysteresis against temperature](plot-hysteresis.png)

![quiescent current against temperature](plot-quiescent.png)

The hysteresis runs use each corner's own supply, and the quiescent runs are at each corner's process and supply, both with the detector and comparator extracted (`make plots`, 2026-12-25). Hysteresis at V0P6 grows with temperature, from 20.5 to 26.75 mV at tt over codes 0 to 15 and 0 to 70 °C, 22.75 to 29.75 mV at slow and 19.75 to 24.0 mV at fast. The quiescent current at tt is 0.152, 0.170 and 0.200 µA at 0, 27 and 70 °C, and the highest is 0.300 µA at fast and 70 °C, where V0P6 sits at 0.66 V. The specification holds quiescent current at tt only.

## Layout

The detector and the comparator are drawn from the kit's PCells by one KLayout script each, and are signed off in their own configurations with zero DRC errors, an LVS match, and their rows simulated on the extracted netlist (capacitance only). The reference, divider, deglitch and output blocks are schematics with wire-load estimates.

| block | area | notes |
|---|---|---|
| detector | 1328 µm² | one row of devices under a two-layer channel. The input inverter's PMOS sits alone in an n-well tied to NX, and CCOUPLE has its bottom plate on V1P2 |
| comparator | 1876 µm² | the input pair as a cross-quad (ABBA over BAAB) with shorted dummies, the load stacks in the order diodea, crossb, crossa, diodeb so that both sides see the same neighbours, CTAP inside the cell |

Both blocks are ringed by a substrate tie. layout/latchup.py measures the largest distance from any part of an N+ area outside a well to a contacted tie, 2.6 µm in the detector and 12.5 µm in the comparator against 20 µm (CI run), because the kit's LU.b passes an area that only touches the 20 µm zone. Every port and every inner net that a bench probes is labelled on metal in the top cell under its schematic name.

![detector layout](layout-detector.png)

![comparator layout](layout-comparator.png)

## Simulating birail in a chip

A transient that takes the macro through a release or a brown-out needs method=gear, reltol=1e-4, trtol=1, chgtol=1e-20 and abstol=1e-14. Once the detector releases, NX keeps no DC path and floats on fA of leakage, and the brown-out path runs on a few nA at slow. The README gives the reasons for each option and the runs that showed them.
