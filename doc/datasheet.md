# birail datasheet

birail is a hard-reset macro on IHP SG13G2 for the stacked-die sensor patch of a wearable medical chip. It holds RESETN low while the 1.2 V analog rail (V1P2) is up and the 0.6 V digital rail (V0P6) is not, so the order in which the power manager brings up the two rails carries the system reset and no bond pad is spent on it. It also holds RESETN low whenever V0P6 browns out below a production-trimmed 0.500 V, and that trip holds while the logic on V0P6 switches.

Two paths meet in one gate. The rail-order detector is a split-control level converter on V1P2. Its input inverter draws its supply from a coupling capacitor (CCOUPLE) and from an NMOS (MPG) fed back from the latch, so the latch powers up in reset and releases once V0P6 arrives. The brown-out path divides V0P6 with an rhigh string, selects one of 16 taps with the trim code, compares the tap with a 0.40 V reference in a comparator with hysteresis, and filters the decision with an R-C low-pass into a Schmitt trigger. A beta-multiplier reference biases the comparator and gives READY, which holds the filter empty and RESETN low while V1P2 starts or returns. A presence clamp in the deglitch block holds the filter empty in the same way while V0P6 is collapsed.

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
| birail_deglitch | rhigh of about 5 MΩ and cap_cmim of 2 pF (τ ≈ 10 µs at tt) into a CMOS Schmitt trigger, emptied while READY is low and, by the presence clamp, while V0P6 is below the presence level |
| birail_output | NAND3 of DET_OK, BOD_OK and ARM, the RESETN driver, and an 18 fF capacitor from V1P2 to the driver's input |

birail has no logic. The trim bits are pins driven from V1P2-domain storage, and the output gate is part of the analog path, simulated with the rest of the macro in every bench. There is therefore no Icarus bench and no OpenROAD flow.

## Ports

| port | kind | range | notes |
|---|---|---|---|
| V1P2 | supply | 1.08 to 1.32 V | supplies every block but the divider |
| V0P6 | supply, sensed | 0 to 0.66 V | feeds the divider, the detector's input gates and the gates of the presence clamp |
| VSS | ground | 0 V | one ground and substrate tie |
| VREF | input | 0.40 V | gate load only. It must be within its range whenever V1P2 is above 0.8 V, also right after a V1P2 dropout, because the macro does not monitor it |
| TRIM0 to TRIM3 | input | V1P2 logic, static | trip code 0 to 15, 8 untrimmed. The code must come from V1P2-domain storage, since V0P6 logic would lose it in the brown-out it trims |
| RESETN | output | V1P2 logic | low is reset. Drives 200 fF of wiring and one inverter on V0P6 |

## Operation

When V1P2 ramps up with V0P6 at 0, the detector's latch powers up in reset and RESETN is low from V1P2 = 0.8 V on. The benches ramp V1P2 in 1 ms and in 100 ms, and hold V0P6 at 0 for 10 ms after the ramp, through which the latch stays in reset. When V0P6 arrives, DET_OK rises once V0P6 passes 0.23 to 0.36 V (fast to slow), the comparator sees the tap above its threshold, and BOD_OK rises one deglitch delay later. RESETN then goes high.

While V0P6 is up, a dip below the falling trip longer than the deglitch delay pulls BOD_OK and RESETN low. The comparator's CTAP and the deglitch filter ride through the short dips of the logic's switching (200 ns each microsecond), and V1P2 ripple at 10 MHz. DET_OK stays high through a brown-out. The latch is not designed to re-arm, but on a collapse of V0P6 towards 0 V it may, depending on the charge left on NX and on how fast V0P6 falls, so RESETN does not rely on it.

A collapse of V0P6 takes the logic's supply away, so it resets however short it is. The presence clamp in the deglitch block watches V0P6 with short NMOS stacks against one branch current of the reference (about 20 nA at tt). Once V0P6 falls below the presence level (0.10 to 0.44 V over the corners, the crossings and mismatch), the clamp empties the filter capacitor as READY does, and BOD_OK and RESETN fall at once. When V0P6 returns, the clamp lets go at the presence level and the filter charges again if the comparator reads healthy, so RESETN stays low for one deglitch delay after V0P6 is back. The clamp needs about a microsecond below the presence level to fire at slow, where LOST rose 0.96 µs after a 0.1 µs fall began (release bench, blocks extracted, `signoff sim` of 2026-12-25). A dip that stays above the presence level is left to the comparator and the filter, as before. A dip to 0.43 V that is shorter than the deglitch delay therefore gets no reset.

After a V1P2 dropout READY falls, the deglitch capacitor is emptied and ARM holds RESETN low, so every restart of V1P2 gives at least one deglitch delay of reset, and reset stays asserted throughout if V0P6 is below the trip. A sag of V1P2 restarts the macro only once it is deep enough. With V0P6 healthy, 100 µs sags stepping down from 0.8 V in 50 mV first restarted it at 0.65 V at tt, 0.70 V at slow and 0.55 V at fast, and every shallower sag left RESETN at V1P2 (RESETN / V1P2 at least 0.9995) (v1p2_sag bench, CI). After each restart RESETN / V1P2 was back at 1.000 97 µs after V1P2 returned (a first cut of the same bench with sags to 0.9, 0.75, 0.6, 0.45 and 0.3 V that ran on past the restarts, `signoff sim` of 2026-12-26 at the three corners). Dropouts to 0 V of 1, 3 and 10 µs each give a reset (chain bench); shorter or shallower sags were not simulated. A dropout of about a microsecond leaves READY and ARM near 0.4 V and every NAND input stale as V1P2 returns. The capacitor from V1P2 to the driver's input then carries the return into that node, so RESETN stays low until the inputs settle (design note 40).

| phase | DET_OK | BOD_OK | RESETN |
|---|---|---|---|
| V1P2 ramps (1 ms and 100 ms in the benches), V0P6 at 0 | low, the latch powers up in reset | low (READY low, then the tap at 0) | low from V1P2 = 0.8 V on |
| V0P6 arrives | high once V0P6 passes 0.23 to 0.36 V | high one deglitch delay after the rising trip | high |
| V0P6 below the falling trip | stays high | low after the deglitch delay | low |
| V0P6 collapses below the presence level | not relied on | low within about 1 µs, the clamp empties the filter | low within the fall time plus 2 µs of V0P6 leaving 0.594 V, and until one deglitch delay after V0P6 is back |
| V1P2 dropout | high again if V0P6 is up | low until ARM, then one deglitch delay | low throughout if V0P6 is below the trip |
| V1P2 sags for 100 µs, V0P6 up | | | stays at V1P2 down to 0.70 V (tt), 0.75 V (slow) and 0.60 V (fast); from 0.65, 0.70 and 0.55 V on, a restart as after a dropout |
| V0P6 up before V1P2 starts, V1P2 up in 1 ms | high as RESETN rises | high as RESETN rises | follows V1P2 once V1P2 passes 0.66 to 0.75 V (fast to slow), so no reset is held at V1P2 = 0.8 V |

The order with V0P6 first is not one that the specification asks to reset: it asks for reset only while V1P2 is up and V0P6 is not. With V0P6 at its level before V1P2 starts and V1P2 ramped in 1 ms, the detector releases as V1P2 comes up and the filter charges on the way, so RESETN crosses half the final supply while V1P2 is still at 0.672 V at tt, 0.745 V at slow and 0.660 V at fast, and RESETN / V1P2 is 1.000 as V1P2 passes 0.8 V (v0p6_first bench, CI). A chip that needs a reset in that order must make it elsewhere.

The plot shows the chain bench at tt: V1P2 ramps in 1 ms, V0P6 rises at 1 mV/µs from 2 ms, dips to 0.44 V for 100 µs, and V1P2 drops out for 1, 3 and 10 µs with V0P6 at 0.46 V before V0P6 is switched off.

![chain at tt](plot-chain.png)

## Electrical characteristics

Every figure below is the worst value at that corner, and a range covers every mismatch sample and every supply and temperature of its run. The corners are tt (1.2 V, 27 °C), slow (ss, 1.08 V, 0 °C, wcs rhigh and cmim) and fast (ff, 1.32 V, 70 °C, bcs passives, V0P6 at 0.66 V). Conditions not named are the benches' own: V1P2 and V0P6 through 10 Ω into 2.3 nF and 2 nF, VREF through 50 kΩ, TRIM tied through 1 kΩ to code 8, and RESETN loaded by 200 fF and one inverter on V0P6.

The source column says what was simulated. "Blocks extracted" is the macro with every block extracted from its layout (capacitance only) and the top-level wiring estimated by benches/toplevel.inc, as signoff/birail.toml runs it. signoff's own table labels these runs "configured". "Whole macro" is the flat extraction of the drawn macro in signoff/macro.toml, and "block" a block alone in its own configuration, extracted and loaded as in the macro. "Model" is the trip model or the noise estimate, each from block runs at the same corner. The run named CI is `bash .ci/run` on a clean clone of commit a52ec83, 2026-12-26, which runs `signoff run` on the eight configurations, and make trim is the run recorded under Trip point and trim.

| parameter | conditions | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|---|
| power-up, release, brown-out and dropouts | chain bench, failed checks | 0 | 0 | 0 | 0 | blocks extracted | CI |
| the same on the drawn macro | chain bench, failed checks | 0 | 0 | 0 | 0 | whole macro | CI |
| reset held, RESETN / V1P2 | from V1P2 = 0.8 V until V0P6 rises, 1 ms ramp, 20 mismatch samples | ≤ 0.1 | 1.3e-7 | 9.2e-9 | 5.9e-6 | blocks extracted | CI |
| reset held, RESETN / V1P2 | the same, 100 ms ramp | ≤ 0.1 | 1.2e-7 | 2.5e-9 | 5.2e-6 | blocks extracted | CI |
| detector held, DET_OK / V1P2 | 1 ms ramp, 20 mismatch samples | ≤ 0.1 | 3.1e-7 | 1.2e-7 | 1.1e-5 | blocks extracted | CI |
| detector held, DET_OK / V1P2 | detector alone with its load, 1 ms ramp, 20 mismatch samples | ≤ 0.1 | 3.2e-7 | 1.2e-7 | 8.7e-6 | block | CI |
| release delay | V0P6 at 0.594 V to RESETN at V1P2 / 2, V0P6 0 to 0.6 V in 1 µs | ≤ 200 µs (stretch 50 µs) | 15.4 µs | 23.6 µs | 8.1 µs | blocks extracted | CI |
| release delay after a 100 ms ramp | V1P2 up in 100 ms, 10 ms hold | ≤ 200 µs | 10.5 µs | 18.7 µs | 2.7 µs | blocks extracted | CI |
| trimmed falling trip | 40 mismatch samples a corner, each trimmed at 1.2 V and 27 °C, then at 1.08 and 1.32 V and 0 and 70 °C | 488 to 512 mV | 497.5 to 502.5 mV | 496.5 to 502.5 mV | 497.5 to 502.5 mV | blocks extracted | CI |
| trimmed falling trip on the tester | the same dies at 1.2 V and 27 °C | 488 to 512 mV | 498.25 to 501.75 mV | 498.25 to 501.75 mV | 498.25 to 501.75 mV | blocks extracted | make trim |
| untrimmed falling trip | code 8, as the trimmed trip | 475 to 525 mV (stretch) | 492.5 to 506.5 mV | 490.5 to 506.5 mV | 494.5 to 507.5 mV | blocks extracted | CI |
| falling trip at codes 0 and 15 | nominal | | 470.1, 530.1 mV | 469.9, 529.9 mV | 470.4, 530.4 mV | blocks extracted | CI (model bench) |
| trim step | code 8 to 9 | | 4.03 mV | 4.03 mV | 4.03 mV | model | CI (model bench) |
| model agreement | model against transistors, worst of codes 0, 8 and 15 | ≤ 3 mV | 0.17 mV | 0.32 mV | 0.13 mV | model, blocks extracted | CI |
| trip noise, rms | code 8, 1 Hz to 10 MHz through the deglitch filter | | 0.065 mV | 0.062 mV | 0.074 mV | model (estimate from .noise) | CI (model bench) |
| hysteresis at V0P6 | codes 0, 8 and 15, the one farthest from 25 mV | 15 to 35 mV | 22.25 mV | 22.85 mV | 21.55 mV | blocks extracted | CI |
| hysteresis at V0P6 | ss, wcs passives, 1.08 V, 70 °C | 15 to 35 mV | | 29.85 mV | | blocks extracted | CI |
| hysteresis at V0P6 | tt, 1.08 V, 0 °C | 15 to 35 mV | 20.65 mV | | | blocks extracted | CI |
| hysteresis at V0P6 | tt, 1.08 V, 70 °C | 15 to 35 mV | 26.85 mV | | | blocks extracted | CI |
| comparator hysteresis at V0P6 | comparator alone, fed from the divider at code 8 | 15 to 35 mV | 23.5 mV | 24.25 mV | 22.75 mV | block | CI |
| comparator input hysteresis | comparator alone at INP, at the corner's temperature | | 18.3 mV | 18.9 mV | 17.7 mV | model (block runs) | CI (model bench) |
| divider ratio error | worst \|r(code) − (133 − code)/160\| over the 16 codes | ≤ 2e-4 | 6.2e-6 | 1.8e-7 | 6.2e-5 | block | CI |
| rejection, least RESETN / V1P2 | 50 µs of 1 MHz dips to 10 mV below the trip from 60 mV above, 1 ns edges, 200 ns wide, and 50 mV at 10 MHz on V1P2 | ≥ 0.9 | 0.9994 | 0.9992 | 0.9996 | blocks extracted | CI |
| assert delay | sustained dip to 40 mV below the trip, to RESETN below 0.1 · V1P2 | ≤ 30 µs | 13.9 µs | 20.15 µs | 8.8 µs | blocks extracted | CI |
| collapse assert, 0.1 µs fall | V1P2 up, V0P6 to 0 V in 0.1 µs, 1 µs at 0, back in 1 µs; V0P6 leaving 0.99 · V0P6 to RESETN below 0.1 · V1P2 | ≤ 2.1 µs | 0.163 µs | 0.145 µs | 0.173 µs | blocks extracted | CI |
| collapse assert, 1 µs fall | the same with a 1 µs fall | ≤ 3 µs | 1.00 µs | 0.94 µs | 1.12 µs | blocks extracted | CI |
| collapse assert, 4 µs fall | the same with a 4 µs fall | ≤ 6 µs | 2.94 µs | 2.55 µs | 3.50 µs | blocks extracted | CI |
| collapse hold | V0P6 back at 0.99 · V0P6 to RESETN above 0.9 · V1P2, least of the three collapses | ≥ 2 µs | 14.7 µs | 22.0 µs | 8.0 µs | blocks extracted | CI |
| presence level | deglitch alone, V0P6 falling at which LOST crosses V1P2 / 2 | 0.10 to 0.44 V | 0.250 V | 0.348 V | 0.149 V | block | CI |
| presence level with mismatch | 20 mismatch samples | 0.10 to 0.44 V | | 0.342 to 0.356 V | 0.143 to 0.156 V | block | CI |
| deglitch delay | deglitch alone, IN falling to BOD_OK falling, both at V1P2 / 2 | 1 to 25 µs | 10.0 µs | 14.7 µs | 6.2 µs | block | CI |
| RESETN edges | 20 to 80 %, 200 fF and one inverter on V0P6 | ≤ 2.5 ns | 0.50 ns | 0.75 ns | 0.36 ns | block | CI |
| quiescent current | both rails, reset released | ≤ 0.4 µA | 0.189 µA | | | blocks extracted | CI |
| reference current, settled | after 1 µs and 100 ms V1P2 ramps | 12 to 32 nA | 18.6 nA | 12.6 nA | 29.8 nA | blocks extracted | CI |
| reference start-up | current 100 µs after each ramp against settled | ≤ 10 % | 0.00011 % | 0.00024 % | 0.00007 % | blocks extracted | CI |
| reference start-up, alone | the same, reference extracted with its comparator load | ≤ 10 % | 0.00016 % | 0.0013 % | 0.00003 % | block | CI |
| reference supply current | the reference's own supply once running | | 37.7 nA | 25.4 nA | 63.9 nA | blocks extracted | CI (startup) |
| plain power-up, RESETN / V1P2 | V1P2 up in 1 ms, V0P6 0 to 0.6 V in 100 µs, 0.4 ms after V0P6 arrives | ≥ 0.9 | 1.000 | 1.000 | 1.000 | blocks extracted | CI |
| V0P6 first, RESETN / V1P2 | V0P6 up before V1P2 starts, V1P2 up in 1 ms, 0.19 ms after the ramp | ≥ 0.9 | 1.000 | 1.000 | 1.000 | blocks extracted | CI |
| V0P6 first, V1P2 at release | the same, V1P2 where RESETN rises through half the final supply | ≤ 0.8 V (stretch) | 0.672 V | 0.745 V | 0.660 V | blocks extracted | CI |
| V1P2 sag that restarts | V0P6 up, 100 µs sags of V1P2 from 0.8 V down in 50 mV steps, the shallowest with RESETN / V1P2 below 0.1 | ≥ 0.4 V (stretch) | 0.65 V | 0.70 V | 0.55 V | blocks extracted | CI |
| DET_OK release level | V0P6 rising at 1 mV/µs | | 0.300 V | 0.359 V | 0.227 V | blocks extracted | CI (chain) |

Every block and the macro pass DRC with no violation and match LVS in the same CI run (after merging, detector 18 devices, reference 23, divider 93, comparator 88, deglitch 43, output 15 and the macro 253).

## Trip point and trim

The falling trip at V0P6 is

    trip(code) = (VREF + Vos − Vh / 2) / r(code)

where r(code) = (133 − code) / 160 is the divider's tap ratio, Vos the comparator's input offset and Vh its input hysteresis. One code moves the trip by about 4 mV (0.8 % of the trip), from about 470 mV at code 0 to 530 mV at code 15. The divider is built from identical units, so its ratio does not depend on sheet resistance, width bias or temperature coefficient. The offset of the nominal comparator is zero by symmetry, and mismatch gives the untrimmed spread (2.6 to 2.9 mV rms at V0P6 over the corners, in the make trim run below).

The trip model in model/trip.py takes r at every code from the divider simulated alone, and the comparator's two thresholds at 0 and 70 °C from the comparator simulated alone, fed through the divider's source resistance, biased by the reference and loaded by the deglitch input. Offset and hysteresis are interpolated linearly in temperature. The model bench compares the model with the whole macro's trips on transistors at codes 0, 8 and 15, each read where the comparator output crosses V1P2 / 2 in a DC sweep of V0P6 from the healthy side.

![trip against code](plot-model.png)

Production trim measures each die's falling trip at code 8, 1.2 V and 27 °C, writes it to a file of measured trips, and picks the code whose predicted trip lies nearest 500 mV. For a die the model is its measured threshold (the trip times r(8)) over r(code). The pick then leaves a quantisation error of at most half a step (about ±2 mV), and the remaining spread across supply and temperature comes from the drift of the comparator's hysteresis, described below the table.

One run of it, `make trim` on 2026-12-25 at commit da4e65b, took 99 s of wall time (12.2 minutes of CPU) on 8 cores. It measured and trimmed 40 mismatch samples at each process corner (tt, slow and fast MOS with their passives, each at 1.2 V and 27 °C) with every block extracted and the top level estimated, and wrote build/trim/trim.csv:

| corner | untrimmed at code 8 | codes picked | trimmed | model against verified trip |
|---|---|---|---|---|
| tt | 493.75 to 506.25 mV (2.7 mV rms) | 6 to 10 | 498.25 to 501.75 mV (1.1 mV rms) | within 0.03 mV |
| slow | 492.25 to 505.75 mV (2.9 mV rms) | 7 to 10 | 498.25 to 501.75 mV (1.2 mV rms) | within 0.49 mV |
| fast | 494.75 to 506.75 mV (2.6 mV rms) | 6 to 9 | 498.25 to 501.75 mV (1.1 mV rms) | within 0.51 mV |

Every one of the 120 runs gave a result, and no die lies outside 500 ± 12 mV. The same pick runs in the trim bench of the sign-off, where each trimmed die is then simulated at 1.08 and 1.32 V and 0 and 70 °C (the trimmed trip row above). Across those conditions the trimmed trip sits 0.9 to 2.1 mV lower at 70 °C than at 0 °C on average over the 40 dies of each corner, because the comparator's input hysteresis grows with temperature (from 17.3 mV at 0 °C to 19.9 mV at 70 °C at tt, read from the model bench's comparator sweeps in the CI run). The falling threshold at INP drops by half of that, 1.3 mV, which is 1.7 mV at V0P6.

![trimmed and untrimmed trips](plot-trim.png)

## Noise

ngspice's devices make no noise in a transient, and it has no periodic noise analysis, so the trip's noise is an estimate from `.noise`. The brown-out path (divider at code 8, comparator with CTAP, reference and deglitch load) is biased 3 mV above the model's falling trip at code 8, on the healthy branch. The noise at the first stage's differential output is referred to V0P6 with the DC gain, weighted by the deglitch filter's response taken from an `.ac` run of the same circuit, and integrated from 1 Hz to 10 MHz. The kit's rhigh makes its own thermal and flicker noise (each run checks that the tap noise is close to 4kTR of the divider).

| corner | rms trip noise at code 8 | operating point |
|---|---|---|
| tt | 0.065 mV | 3 mV above the model's trip |
| slow | 0.062 mV | 3 mV above the model's trip |
| fast | 0.074 mV | 3 mV above the model's trip |

These figures come from the model bench of the CI run, nominal devices, and are estimates. At 0.07 mV rms the noise is small against the ±12 mV window, and a 5σ excursion is under 0.4 mV.

## Hysteresis and quiescent current

![hysteresis against temperature](plot-hysteresis.png)

![quiescent current against temperature](plot-quiescent.png)

The hysteresis runs use each corner's own supply, and the quiescent runs are at each corner's process and supply, both with every block extracted and the top level estimated (`make plots`, 2026-12-25, commit da4e65b). Hysteresis at V0P6 grows with temperature, from 20.65 to 26.85 mV at tt over codes 0 to 15 and 0 to 70 °C, 22.85 to 29.85 mV at slow and 19.65 to 24.05 mV at fast. The quiescent current at tt is 0.152, 0.170 and 0.200 µA at 0, 27 and 70 °C, and the highest is 0.300 µA at fast and 70 °C, where V0P6 sits at 0.66 V. Those runs predate the presence clamp, whose MPL adds one reference branch, about 19 nA at tt (0.189 µA in the CI run against 0.170 µA before). The specification holds quiescent current at tt only.

## Layout

birail is a hard macro of 145.4 µm by 137.6 µm (0.0200 mm²), drawn from the kit's PCells by one KLayout script a block and one for the top level (layout/birail.py), with no router. Every block is a whole subcircuit ringed by substrate ties, and LVS compares every device of it. The top level places the six block cells inside a VSS ring on Metal1 and a V1P2 ring on Metal2, and draws each wire between them by hand on Metal3 and Metal4, entering each block from above through a via stack at its port. V0P6 comes in at the left edge to the divider and the detector, and runs through the gap between them to the deglitch's presence clamp. TAP and CMP_OUT run down the gap between the two columns of blocks, and VBP along the top to the comparator and down past its right side to the deglitch, away from RESETN.

| block | area | matching and notes |
|---|---|---|
| detector | 1328 µm² | one row of devices under a two-layer channel. The input inverter's PMOS sits alone in an n-well tied to NX, and CCOUPLE has its bottom plate on V1P2 |
| reference | 1723 µm² | MN1 and the four MN2 copies as B B A B B with a dummy at each end, the PMOS mirror between dummies and well ties, R1 and R2 as twelve straight rhigh segments each (317 µm apiece), CBP over the resistors |
| divider | 3204 µm² | the 160 units as straight rhigh segments of one length in two rows, a dummy at each row end with both ends and its body on VSS, every tap taken on metal from its junction, the transmission-gate tree and its inverters in one strip above |
| comparator | 1876 µm² | the input pair as a cross-quad (ABBA over BAAB) with shorted dummies, the load stacks in the order diodea, crossb, crossa, diodeb so that both sides see the same neighbours, CTAP inside the cell |
| deglitch | 3618 µm² | the filter and READY-delay resistors as 45 straight segments under CF and CDLY, which share one Metal5 plate on VSS, and the Schmitt trigger, gate and presence clamp in one row. The clamp's twelve MV devices share one strip of diffusion as three stacks of four, the middle one reversed, under one gate on V0P6 |
| output | 175 µm² | NAND3 and driver in one row, the 18 fF kick capacitor beside it |
| birail | 20011 µm² | the six blocks, the two rings and the wiring |

Block areas are signoff's figures for each drawn cell. layout/latchup.py measures the largest distance from any part of an N+ area outside a well to a contacted substrate tie, because the kit's LU.b passes an area that only touches the 20 µm zone. In the CI run it found 2.6 µm in the detector, 11.2 µm in the reference, 11.6 µm in the divider, 12.5 µm in the comparator, 2.6 µm in the deglitch and the output, and 12.5 µm in the whole macro, against 20 µm. Every port and every net that a bench probes is labelled on metal in the top cell of its block, and the top level labels DET_OK, BOD_OK, ARM, READY, CMP_OUT, VBP and TAP.

| pin | layer | edge |
|---|---|---|
| VSS | Metal1, the outer ring | bottom, and the whole ring |
| V1P2 | Metal2, a tab from the inner ring | bottom |
| V0P6 | Metal3 | left |
| TRIM0 to TRIM3 | Metal3 | left |
| VREF | Metal3 | top |
| RESETN | Metal3 | bottom |

`make lef` writes the LEF abstract build/lef/birail.lef with Magic (class BLOCK, V1P2 as a power pin and VSS as a ground pin, every other layer an obstruction), and signoff/macro.toml checks it against the layout.

![birail layout](layout-birail.png)

| | |
|---|---|
| ![detector layout](layout-detector.png) | ![reference layout](layout-reference.png) |
| ![divider layout](layout-divider.png) | ![comparator layout](layout-comparator.png) |
| ![deglitch layout](layout-deglitch.png) | ![output layout](layout-output.png) |

## Simulating birail in a chip

A transient that takes the macro through a release or a brown-out needs method=gear, reltol=1e-4, trtol=1, a chgtol of 1e-16 or less and abstol=1e-14 (with chgtol=1e-15 the chain bench stopped at slow and at fast, design note 52), and with the macro's extracted netlist the KLU solver (`klu`) ran the benches up to 15 times faster (design note 41). Once the detector releases, NX keeps no DC path and floats on fA of leakage, and the brown-out path runs on a few nA at slow. The divider's tree nodes on the side that the code does not select keep only off transmission gates, and a run of the whole macro's flat extraction with the kit's options alone has stopped naming the divider's string node xdut.xdiv_u129 (code 4's tap node), at slow 0.34 µs into a V1P2 ramp with V0P6 at 0, a case not reproduced in the runs of design note 50, where the stops came at the detector's release and in V0P6's rise. The README gives the reasons for each option and the runs that showed them.
