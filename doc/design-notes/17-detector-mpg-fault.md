# MPG gated from NZ passes detector_held

The detector's planted circuit fault was to be MPG gated from NZ in place of NY, made alike in the schematic and the layout. We built it on a copy of the project (LVS matched, DRC clean) and ran detector_held on the extracted netlist with 20 mismatch samples at each corner (`signoff sim signoff/detector.toml detector_held --corner C`, 2026-12-25). The row held everywhere.

| corner | det_max_ratio, worst sample | nx_min_v, faulted | nx_min_v, as designed |
|---|---|---|---|
| tt | 3.2e-7 | 0.087 to 0.144 V | 1.02 to 1.05 V |
| slow | 1.2e-7 | 0.455 to 0.565 V | 0.89 to 0.91 V |
| fast | 9.3e-6 | 0.073 to 0.093 V | 1.13 to 1.17 V |

With NZ low in reset, the faulted MPG stays off and only CCOUPLE feeds NX, which then leaks down during the hold. INB follows NX down, so MN2 no longer holds NZ low. The latch still stays in reset, because its split pull-ups are skewed toward NY high and nothing pulls NY down while V0P6 is at 0. DET_OK never moves, so a row on DET_OK alone cannot see this slip. It shows only in nx_min_v, which no row bounds. A 100 ms ramp does not change this. The same faulted copy, with the bench's ramp stretched to 100 ms and its hold to 10 ms (`signoff sim ... --samples 0`, 2026-12-25, extracted, no mismatch), kept DET_OK / V1P2 below 1e-5 at all three corners while NX fell to 0.09 V at tt, 0.40 V at slow and 0.08 V at fast.

The planted fault is therefore the nearest slip that does fail the row: MPG feeding NZ in place of NX, an nx and nz mix-up on the same device (tests/faults/detector_mpg_on_nz.patch). While NY is high, MPG then pulls NZ toward V1P2 against MN2, whose gate INB is low because NX is no longer fed, and the latch leaves reset before the hold ends. In the whole run of the configuration (`signoff run signoff/detector.toml -j 2`, 2026-12-25, extracted) it failed detector_held in every sample at tt and fast and in one of 20 samples at slow, with DET_OK / V1P2 up to 1.002.

Several faulted samples at tt take 20 to 190 s of ngspice time, against under 0.5 s for a healthy sample. In sample 14, the slowest, NZ rises with V1P2 through the ramp and DET_OK rises at its end, and ngspice takes over 400,000 steps, some of 3 ps, through that slow flip. The fault's rerun took 449 s of ngspice time in that run, against 12 s for the 60 healthy samples of the row.
