Design review
=============

The plan was reviewed before any design work, and a second review of the plan added cases C1 to C3. The layout plan
got a review of its own, whose cases are L1 to L5, and so did the plan for the whole macro, whose cases are M1 to M4.
M5 is a gap that a run of the drawn macro found later, and P1 to P3 come from the review of the plan for its fix, the presence clamp.
Each finding below names the failing case, how serious it is, what was changed, and the bench or row
that now covers it. Figures of R1 to L5 are at tt unless a corner is named, from the clean-clone CI run of 896f093
(``signoff run`` on signoff/birail.toml, signoff/detector.toml and signoff/comparator.toml, 2026-12-25), in which the
detector and comparator are extracted and the other blocks are schematics. Figures of M1 to M5 and P1 to P3 come from the CI run
named in the README, with every block drawn and extracted. Figures that a bench prints but no row holds
come from the logs of the same run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The held benches keep V0P6 at 0, so the brown-out path holds RESETN low on its own and a detector that leaks over, or a bad mismatch sample, passes both reset-held rows.
     - serious
     - The held benches also print det_max_ratio (DET_OK / V1P2), nx_min_v and the V0P6 hold current, and the project's own rows hold det_max_ratio to 0.1. The chain bench checks RESETN, DET_OK and BOD_OK each while V0P6 is absent.
     - Rows detector_held_1ms (20 samples at every corner) and detector_held_100ms: det_max_ratio at most 3.7e-7 over the 20 samples and 1.8e-7 at tt. Chain counts each signal. The planted detector faults of signoff/detector.toml (L3) fail detector_held and detector_nx_held.
   * - R2
     - V1P2 through 10 Ω into 2.3 nF attenuates the 10 MHz ripple to 57 % and stretches V0P6's 1 ns edges to 44 ns, so rejection would be signed off on a weaker disturbance.
     - serious
     - The rejection bench drives V1P2 through 0.2 Ω and V0P6 through 0.05 Ω (0.2 Ω into the 2 nF decoupling still slowed the 1 ns edges to 1.2 ns), measures ripple, dip depth, dip width and edge time at the pins, and voids the run when any misses its definition.
     - Rows rejection_ripple and rejection_assert. At tt the pins saw 49.98 mV of ripple, dips to 10 mV below the trip 200 ns wide, and 0.8 ns from 90 % to 10 % of the edge; RESETN / V1P2 stayed above 0.9994.
   * - R3
     - A trip read at RESETN on a slow ramp carries the deglitch delay (2.3 to 2.8 mV), which narrows hysteresis and biases the trim and the model.
     - serious
     - Every trip is read at the comparator output by a DC sweep of V0P6 from the healthy side in 0.25 mV steps (1 mV in the trim, design note 48) with the whole macro loaded; the hysteresis bench checks the code-8 sweep against a 2 mV/ms transient within 0.5 mV and voids the run otherwise.
     - Hysteresis bench: sweep_error_mv 0.33 mV at tt. The trim and model benches read every trip from such a sweep, and the model agrees with them within 0.32 mV (model_agreement, slow).
   * - R4
     - The first CPU budget left out the third trip of every trim run, the extracted configurations and the faults' reruns, and came to 30 to 48 minutes on 8 cores.
     - serious
     - Trips by DC sweep, faults aimed at short benches, every bench prints its CPU time, and the README records the wall time of a whole CI run.
     - README, section CI time.
   * - R5
     - A V1P2 dropout of 1 to 10 µs while V0P6 sags to 0.46 V leaves the deglitch capacitor charged, so RESETN goes high for 11 to 15 µs during a brown-out.
     - serious
     - READY gates BOD_OK and holds the deglitch capacitor empty. Because the reference restarts within 50 ns of a short dropout, READY reaches the clamp through a 0.25 µs R-C (ARM), and ARM is a third input of the output gate (design notes 3 and 4).
     - Chain: dropouts of 1, 3 and 10 µs with V0P6 at 0.46 V, RESETN / V1P2 at most 1.2e-5 after each at tt.
   * - R6
     - An input-inverter PMOS with its well on V0P6 clamps NX near 0.79 V and feeds 0.62 µA from V1P2 into V0P6.
     - serious
     - The PMOS sits in a well tied to NX.
     - Held benches: nx_min_v 1.036 V and v0p6_hold_na 0.14 nA at tt on the 100 ms ramp; over the 20 samples of the 1 ms ramp, nx_min_v at least 0.88 V (slow) and v0p6_hold_na at most 0.94 nA (fast), with the detector extracted. The drawn detector puts the well on nx, and the planted layout fault that ties it to V0P6 is caught by lvs in signoff/detector.toml.
   * - R7
     - A release bench that starts with V1P2 up lets the latch start from any operating point; the release budget left out the detector.
     - minor
     - The release bench starts from the V1P2 ramp, voids the run if DET_OK is high before V0P6 moves, and prints det_delay_us.
     - Release row; det_delay_us in the release bench.
   * - R8
     - untrimmed_mv taken from the trim input does not see supply and temperature.
     - minor
     - untrimmed_mv is a third trip, at code 8 and the run's own supply and temperature.
     - Trim bench.
   * - R9
     - det_release_v read on a 1 µs edge includes the latch delay.
     - minor
     - The chain raises V0P6 at 1 mV/µs.
     - Chain: det_release_v 0.300 V at tt.
   * - R10
     - A failed ngspice measure keeps its old value, so a second trip that fails can report the first.
     - minor
     - Every measure has its own name and starts at a failing value; the trim program reads each sweep from its own file, checks the point count and that the sweep starts on the healthy side.
     - Unit tests of the trim program, the trip model and the noise reader (a missing crossing, a cut, garbled or missing file each fail). The swapped transmission gate is not planted, because no gating row would see it: the model takes r from the divider's own run and the trim takes in the shifted input trip (README, Sign-off).
   * - R11
     - rhigh's effective width is w − 0.08 µm, so a resistor drawn from squares at w is 19 % high.
     - minor
     - Every rhigh is sized from w − 0.08 µm.
     - Rejection assert row, 19.4 µs at slow against the 30 µs limit, and the reference rows reference_running and reference_running_100ms (12.7 nA at slow).
   * - R12
     - The plan's ratio range did not give its own trip span.
     - minor
     - r runs from 133/160 (code 0) to 118/160 (code 15) in steps of 1/160.
     - Hysteresis at codes 0, 8 and 15; divider unit tests; the model bench reads r at every code from the divider's own run and compares the trips at codes 0 and 15 (470.1 and 530.1 mV at tt).
   * - R13
     - A start-up bench could pass a reference that never started, and a start-up keyed on VBN or VBP cannot tell off from running.
     - minor
     - The settled value comes from 2 ms or more after the ramp; the start-up senses current through a mirror leg.
     - Startup row and the rows of C1.
   * - R14
     - Charging the deglitch capacitor and CTAP adds to a quiescent window that starts at release.
     - minor
     - The window starts 200 µs after RESETN rises; currents are taken at the pins.
     - Quiescent row: 0.170 µA at tt.
   * - C1
     - The start-up row compares the current 100 µs after the ramp with the settled value of the same run, so a reference that never starts passes at 0 %. RESETN would then never release after a 100 ms ramp.
     - serious
     - The startup bench voids the run unless the settled current after each ramp lies within 12 to 32 nA, and prints both; the project's own rows reference_running and reference_running_100ms hold them there, and release_after_100ms holds RESETN's release after the 100 ms ramp to 200 µs.
     - iref_na 18.7 nA after both ramps at tt; release_us 10.3 µs after the 100 ms ramp at tt.
   * - C2
     - The drawn comparator gets no DRC, LVS or extracted simulation, and RESETN is never simulated with extracted blocks in the chain.
     - serious
     - The comparator has its own configuration of kind analog (signoff/comparator.toml) with DRC, LVS and the extracted row comparator_hysteresis. In signoff/birail.toml the detector and comparator carry their layout keys, so every row of the macro, the chain and the held and release benches among them, simulates both extracted netlists.
     - comparator_hysteresis: 23.5, 24.25 and 22.75 mV at tt, slow and fast, comparator extracted. Every row of signoff/birail.toml, extracted detector and comparator.
   * - C3
     - A VREF that settles after V1P2 lets the comparator report a healthy rail while V0P6 is below the trip.
     - serious
     - The port table requires VREF to be within its range whenever V1P2 is above 0.8 V, including after a dropout. The macro has no VREF monitor, so a chip that derives VREF from V1P2 must meet that itself.
     - Datasheet port table. No bench drives a late VREF.
   * - L1
     - The comparator's load stacks came from one subcircuit with a width parameter, and netgen flattens such a subcircuit with its default width, so LVS would never compare the 1.25 width ratio that sets the hysteresis.
     - serious
     - Three unparameterised stacks with literal widths (birail_comparator_diode8, birail_comparator_cross8 and birail_comparator_gain8). The schematic hysteresis bench at tt gave the same figures before and after (hyst0_mv 22.25, hyst8_mv 23.5 and hyst15_mv 25.25, ``signoff sim signoff/birail.toml hysteresis --corner tt``, 2026-12-25).
     - lvs in signoff/comparator.toml: 85 devices and 6 ports match, so the stack widths are compared.
   * - L2
     - benches/healthy.inc sets initial guesses on inner nets that the layout did not label. Under a planted fault signoff keeps only labelled nets, and ngspice ignores a guess on a missing node, so a slow sweep could fall back to the state of design note 13.
     - serious
     - Every net that a bench probes or that benches/healthy.inc names is labelled on metal in the top cell of its block, under its schematic name.
     - tests/test_labels.py reads both GDS files against every inner net that benches/\*.inc and benches/\*.sp name; the planted faults of signoff/detector.toml run with the labels.
   * - L3
     - A detector fault made in the schematic alone is invisible to the macro's rows once the layout key is set, and a gate swap aimed at lvs repeats signoff's own general case.
     - serious
     - The detector's circuit faults are made in cells/birail_detector.spice and layout/detector.py alike, and ``build`` remakes the GDS. MPG gated from NZ, the planned slip, leaves DET_OK low, so it is caught by the project's row detector_nx_held on NX, and MPG feeding NZ in place of NX is caught by detector_held (design note 17). The layout fault is special to this design: the input-inverter well tied to V0P6, caught by lvs.
     - faults in signoff/detector.toml: all three caught, MPG gated from NZ by detector_nx_held (NX down to 0.073 V at fast), MPG feeding NZ by detector_held (DET_OK / V1P2 up to 1.002 at tt) and the well on V0P6 by lvs. The comparator's circuit fault, the cross-coupled loads as wide as the diode loads in cells/birail_comparator.spice and layout/comparator.py alike, collapses the hysteresis and is caught by comparator_hysteresis in signoff/comparator.toml (0 mV at every corner).
   * - L4
     - The kit's LU.b passes an N+ area that only touches the 20 µm zone around a tie, while the rule covers every part of the area.
     - serious
     - layout/latchup.py measures the largest distance from any part of an N+ area outside a well to a contacted substrate tie, in both GDS files, and runs in ``make check``. A 'tool:' row in signoff/pending says why it stands in.
     - Known-answer tests in tests/test_latchup.py (25 µm fails, 15 µm passes, a 30 µm strip whose end touches the zone fails, a missing or garbled GDS fails); the CI run measured 2.6 µm in the detector and 12.5 µm in the comparator.
   * - L5
     - Magic's SG13G2 extraction gives no NWell-to-substrate capacitance, and the drawn detector drops the 3 fF that covered the input-inverter well.
     - minor
     - The drawn blocks are whole subcircuits without wire-load estimates. Design note 14 compares NX's extracted capacitance (5.85 fF of wiring, ``signoff extract signoff/detector.toml``, 2026-12-25) with the estimate, and shows that about 6 fF more for the missing well moves NX by at most 15 mV.
     - detector_held and detector_nx_held, extracted, at every corner: DET_OK / V1P2 at most 8.7e-6 and NX at least 0.893 V over 20 samples a corner.
   * - M1
     - The CI, which may run on 2 cores and must finish within 120 minutes, had no CPU budget, and a clean-clone run of 2dbc6ca already spent about 120 core-minutes in signoff/birail.toml, most of it in the trim's full-range sweeps.
     - serious
     - A budget of 180 core-minutes for the whole CI, now 60 for signoff/birail.toml. The trim sweeps a window around each trip (557 to 481 mV for the input, 47 mV above to 6 mV below each prediction) in one ngspice session a die, which loads the macro once and starts each sweep from the guesses of the healthy state with the comparator's stack nodes (design note 48); each sweep steps 5 mV at a time above the part where a trip is expected and 1 mV through it, and is run again at 1 mV throughout if its trip lies above that part (design note 52). The rejection bench starts from the healthy operating point and ends at its assert, and it and held_1ms keep ngspice's default truncation and charge tolerances, since their detector never flips, with step ceilings of 8 ns and 100 µs (design notes 46, 47 and 52). Every other transient runs at a charge tolerance of 1e-16 C in place of 1e-20 C (design note 52). The macro's benches use the KLU solver (design note 41). Every bench prints its CPU, and `make check` times each configuration.
     - The README's CI time. In the clean-clone run of 7a96a7a signoff/birail.toml took 92.9 core-minutes, 2326 s of it in the trim and 1280 s in rejection; in the run of 5fb8036 it took 83.0, with 1923 s in the trim and 659 s in rejection, and in the run of 6f2de1c 75.2, with 1801 s in the trim and 602 s in rejection, still over its 60, while the whole CI took 97.7 core-minutes. In the run of a52ec83, named in the README, it took 54.3 core-minutes, with 1624 s in the trim, 244 s in chain, 170 s in release and 167 s in rejection, and the whole CI took 76.2 core-minutes against 180. The seven unchanged configurations took 21.2, 21.9 and 22.7 core-minutes in the last three runs against 15.9 in that of 7a96a7a, so part of each gain is hidden by this machine's own spread. Run side by side on this machine, the trim took 3529 s before design note 48 and 1814 s after it, and on 48 of its runs 149 s before design note 52 and 118 s after it.
   * - M2
     - benches/startup.sp read startup_na from a device vector of the reference, which ngspice reads as 0 without a word once the reference is drawn and its devices are renumbered.
     - minor
     - The reference draws its supply through a source of its own, and the bench prints supply_na and overhead_na from it. No deck probes a device.
     - The startup bench on the extracted reference: on the extracted reference of signoff/reference.toml, supply_na is 37.7, 25.4 and 63.9 nA at tt, slow and fast and overhead_na 0.50, 0.12 and 4.27 nA, and reference_startup is at most 0.0013 % (slow).
   * - M3
     - LVS merges series resistors and compares their length within 1 %, so a divider missing one of its 160 units, or one with its taps in the wrong order, passes it while the trip moves by a step or more.
     - minor
     - divider_ratio, the divider's own row, holds every r(code) within 2e-4 of (133 − code)/160 on the extracted string. Every dummy unit has both ends and its body on VSS.
     - divider_ratio in signoff/divider.toml: the worst error is 6.2e-5 (fast) against 2e-4. The reversed tap tree, planted in the generator, the netlist and the layout alike, passes DRC and LVS and fails divider_ratio.
   * - M4
     - Dropping the wire-load estimates of the top level together with those of the drawn blocks would leave DET_OK, VBP, TAP, CMP_OUT, READY, BOD_OK and ARM bare in every row of signoff/birail.toml.
     - minor
     - cells/birail.spice carries no capacitors, since LVS compares it with the drawn top level. The estimates live in benches/toplevel.inc, which only signoff/birail.toml switches on, and they are the drawn top level's share of each net in the extraction of the whole macro, less the blocks' own: 6, 18, 6, 8, 8, 3 and 3 fF for DET_OK, VBP, TAP, CMP_OUT, READY, BOD_OK and ARM, with VBP run down to the deglitch's presence clamp.
     - Every row of signoff/birail.toml, and macro_main in signoff/macro.toml on the whole macro extracted: every row met, and macro_main with no failed check at tt, slow and fast.
   * - M5
     - With V1P2 up, a V0P6 collapse to 0 V in 1 to 4 µs that stays at 0 for 1 µs and returns in 1 µs kept RESETN / V1P2 at 0.99999 at fast on the whole macro's extraction of 6a8a7ed. V0P6 was below the trip for less than the 6.2 µs deglitch delay, so the filter took it for a dip, and the detector did not re-arm. At tt and slow the detector did re-arm and gave a runt of 1.4 to 1.8 µs.
     - serious
     - A presence clamp in the deglitch block: MV, six stacks of two 0.9/0.13 µm NMOS on V0P6, against MPL, one reference branch from VBP, and two inverters to XCLAMPV, which empties CF while V0P6 is below the presence level. The release bench ends with three collapses (design note 45).
     - Rows collapse_assert_fall_100ns, collapse_assert_fall_1us and collapse_assert_fall_4us: at most 0.173, 1.12 and 3.50 µs (fast) against 2.1, 3 and 6 µs. collapse_hold at least 7.99 µs (fast) against 2 µs. The first clamp, a quarter branch, missed collapse_hold at tt and slow once the blocks were extracted (CI run of 78bc815), which the resized clamp mends.
   * - P1
     - collapse_assert read from V0P6 crossing 0.2 V goes negative on the 4 µs fall at slow, where the presence level is near 0.36 V, and signoff fails a lone maximum that is met only by being negative.
     - serious
     - Each fall is timed from V0P6 leaving 99 % of its level (0.594 V at 0.6 V) and held to the fall time plus 2 µs, so it is positive by construction, and a collapse that does not assert before the next one voids the run.
     - collapse_assert in the release bench: at least 0.145, 0.937 and 2.546 µs (slow) for the three falls.
   * - P2
     - A presence window of 0.15 to 0.42 V cannot be held over the corners and the passive crossings, and a single 0.3/0.13 µm MV adds 20 mV of σ. Longer MV devices leak as much as MPL supplies at ff and 70 °C.
     - serious
     - The window is set by what the clamp must do, 0.10 to 0.44 V. MV is stacks of 0.13 µm devices with 1.40 µm² of gate, the presence row has 20 mismatch samples at slow and fast, and the crossing run covers both passive crossings.
     - presence_level and presence_level_mismatch in signoff/deglitch.toml: 0.149 to 0.348 V over the corners and 0.143 to 0.356 V over the samples, with about 4 mV of σ. In the crossing run recorded in doc/crossings.md (schematic) the samples span 0.119 V (ff MOS, wcs passives, 70 °C) to 0.375 V (ss MOS, bcs passives, 0 °C).
   * - P3
     - In birail33, three VCAS diodes float an lv drain under its cascode up to 1.44 V at slow while V0P6 is absent, and an hv MPL of 3.2 nA makes LOST 1.46 µs late.
     - serious
     - VCAS from two hv diodes, MPL about 8 nA at slow with MV widened, and the collapse bench of birail33 prints lv_stress_v.
     - Not built yet: birail33 stands on signoff/pending. The birail clamp showed the same hazard, since 5 nA into LOSTB was too slow once drawn (design note 45).
