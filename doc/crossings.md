# Crossing runs

The three sign-off corners pair the process corners with fixed ends of the other ranges: slow is ss at 1.08 V and 0 °C with wcs rhigh and cmim, fast is ff at 1.32 V and 70 °C with bcs passives. The specification's ranges allow other pairings, and a block can fail at one of them while every corner passes. Before the corners count as closed we therefore run each block's shortest bench once at eight crossings, outside CI. Every figure here is schematic. The runs pass `--schematic`, so the drawn detector and comparator are simulated from their schematics too, and the scratch configuration below, which copies no layout keys, sees the same netlists.

## Crossings

Four crossings move supply and temperature on a sign-off corner with `--at`, keeping the corner's process, passives and V0P6:

- ss at 70 °C with 1.32 V, and ss at 70 °C with 1.08 V, on the slow corner (wcs passives, V0P6 at 0.60 V);
- ff at 0 °C with 1.08 V, and ff at 70 °C with 1.08 V, on the fast corner (bcs passives). The fast corner also sets V0P6 to 0.66 V, and we keep that value, so these runs see the fast corner's V0P6 at a low V1P2.

The other four put each passive corner against the opposite MOS corner, at 0 and 70 °C. The script writes a scratch configuration, build/crossings/passives.toml, with two corners of its own and the [library], [spice] and [[bench]] parts read from signoff/birail.toml, so the benches, cells and simulator options follow the sign-off configuration. Its corner ss_bcs is ss MOS with bcs rhigh and cmim, and ff_wcs is ff MOS with wcs passives. Each takes the supplies of its MOS corner: 1.08 V and V0P6 at 0.60 V with ss, 1.32 V and 0.66 V with ff. The hbt key follows the passives, though the macro contains no HBT. The scratch configuration holds no rows, so the script judges every figure itself against the rows of the specification's limits and of signoff/birail.toml.

## Benches

For each block we take the shortest bench whose figures depend on it. The reference runs on its own in startup (about 2 s of ngspice time), release is the shortest run of the whole macro and times the detector, hysteresis is the shortest bench that reads both comparator thresholds through the divider at codes 0, 8 and 15, and chain is the one bench that takes the deglitch filter and the output gate through assert, release and the V1P2 dropouts (about 100 s, against about 290 s for one rejection run in the CI time given in the birail overview).

| block | bench | rows judged |
|---|---|---|
| reference | startup | startup, reference_running, reference_running_100ms |
| detector | release, held_1ms (nominal) | release, release_stretch, reset_held_1ms, detector_held_1ms |
| divider, comparator | hysteresis | hysteresis |
| deglitch, output | chain | main_corners |

The held_1ms rows ask for 20 mismatch samples, and `signoff sim` without `--samples` runs all 20 at the corner given (84 s at tt on one core in a trial run, 2026-12-25). `--samples 1` is refused with "--samples 0, or 2 or more". `--samples 0` runs the deck once with no mismatch (its header loads mos_ss and no mismatch library) and leaves the two sampled rows out of signoff's own table. The crossings run held_1ms with `--samples 0`, and the script judges resetn_max_ratio and det_max_ratio against reset_held_1ms and detector_held_1ms itself. Note that `--corner` also puts main_typical, which holds at tt alone, on signoff's table at each crossing. It has the limit of main_corners, so the tables below leave it out.

<!-- crossings results begin -->

## Run

The run started 2026-12-25 03:50 and ended 2026-12-25 04:01 (UTC), with `make crossings` (`python3 benches/crossings.py`). Each case below is one `signoff sim` call for one bench, at most 2 at a time with `-j 1`, and every figure is schematic.

The tree was at commit e5f2f61. `git status --short cells/` printed:

```
 M cells/birail_comparator.spice
 M cells/birail_detector.spice
```

and `git diff --stat cells/`:

```
 cells/birail_comparator.spice | 71 +++++++++++++++++++++++++++----------------
 cells/birail_detector.spice   |  8 -----
 2 files changed, 44 insertions(+), 35 deletions(-)
```

These cells changed in their comments alone while the cases ran, so every run saw the same netlist: birail_detector.spice.

The tables were written again from the run's logs with `python3 benches/crossings.py --report`, against the rows of the configuration and limits as they stand at that time.

| case | corner | V1P2 | temperature | V0P6 | MOS | res, cap | configuration |
|---|---|---|---|---|---|---|---|
| ss_70c_1v32 | slow | 1.32 V | 70 °C | 0.60 V | ss | wcs | signoff/birail.toml |
| ss_70c_1v08 | slow | 1.08 V | 70 °C | 0.60 V | ss | wcs | signoff/birail.toml |
| ff_0c_1v08 | fast | 1.08 V | 0 °C | 0.66 V | ff | bcs | signoff/birail.toml |
| ff_70c_1v08 | fast | 1.08 V | 70 °C | 0.66 V | ff | bcs | signoff/birail.toml |
| ss_bcs_0c_1v08 | ss_bcs | 1.08 V | 0 °C | 0.60 V | ss | bcs | build/crossings/passives.toml |
| ss_bcs_70c_1v08 | ss_bcs | 1.08 V | 70 °C | 0.60 V | ss | bcs | build/crossings/passives.toml |
| ff_wcs_0c_1v32 | ff_wcs | 1.32 V | 0 °C | 0.66 V | ff | wcs | build/crossings/passives.toml |
| ff_wcs_70c_1v32 | ff_wcs | 1.32 V | 70 °C | 0.66 V | ff | wcs | build/crossings/passives.toml |

The commands of the first case on each configuration, and of held_1ms:

```
signoff sim signoff/birail.toml chain --corner slow --at vdd=1.32 --at temp=70 --schematic -j 1 --out build/crossings/ss_70c_1v32/chain
signoff sim build/crossings/passives.toml chain --corner ss_bcs --at vdd=1.08 --at temp=0 --schematic -j 1 --out build/crossings/ss_bcs_0c_1v08/chain
signoff sim signoff/birail.toml held_1ms --corner slow --at vdd=1.32 --at temp=70 --schematic -j 1 --samples 0 --out build/crossings/ss_70c_1v32/held_1ms
```

## chain

Stands for: deglitch and output (whole sequence).
Left out, because the row holds at tt alone: main_typical.

| case | errors | det_release_v | bod_assert_us | main_corners (≤ 0) | ngspice s |
|---|---|---|---|---|---|
| ss_70c_1v32 | 0 | 0.3198 | 16.84 | met | 108.4 |
| ss_70c_1v08 | 0 | 0.3004 | 16.78 | met | 95.53 |
| ff_0c_1v08 | 0 | 0.2581 | 10.62 | met | 101.5 |
| ff_70c_1v08 | 0 | 0.2056 | 9.106 | met | 96.77 |
| ss_bcs_0c_1v08 | 0 | 0.3582 | 10.35 | met | 90.62 |
| ss_bcs_70c_1v08 | 0 | 0.3004 | 9.037 | met | 89.28 |
| ff_wcs_0c_1v32 | 0 | 0.2718 | 20.12 | met | 106.5 |
| ff_wcs_70c_1v32 | 0 | 0.2261 | 17.2 | met | 95.09 |

## hysteresis

Stands for: divider and comparator.

| case | hyst0_mv | hyst8_mv | hyst15_mv | fall_mv | rise_mv | sweep_error_mv | hyst_mv | hysteresis (15 to 35 mV) | hysteresis_slow_hot (15 to 35 mV) | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_70c_1v32 | 26.5 | 28.25 | 29.75 | 497.9 | 526.1 | 0.3953 | 29.75 | met | not its crossing | 19.6 |
| ss_70c_1v08 | 26.5 | 28.25 | 30 | 498.1 | 526.4 | 0.3801 | 30 | missed, run failed | missed, run failed | 18.6 |
| ff_0c_1v08 | 19.75 | 21 | 22.25 | 501.6 | 522.6 | 0.1923 | 19.75 | met | not its crossing | 19.32 |
| ff_70c_1v08 | 21.25 | 22.75 | 24 | 500.6 | 523.4 | 0.1744 | 21.25 | met | not its crossing | 17.93 |
| ss_bcs_0c_1v08 | 23.25 | 24.5 | 26.25 | 499.9 | 524.4 | 0.3622 | 23.25 | met | not its crossing | 22.03 |
| ss_bcs_70c_1v08 | 27.25 | 29 | 30.75 | 497.6 | 526.6 | 0.2126 | 30.75 | met | not its crossing | 26.59 |
| ff_wcs_0c_1v32 | 19.25 | 20.5 | 21.75 | 501.9 | 522.4 | 0.2535 | 19.25 | met | not its crossing | 20.07 |
| ff_wcs_70c_1v32 | 20 | 21.25 | 22.5 | 501.4 | 522.6 | 0.1645 | 20 | met | not its crossing | 16.3 |

## startup

Stands for: reference.

| case | iref_na | iref_slow_na | settle_1us_pct | settle_100ms_pct | startup_na | settle_error_pct | startup (≤ 10 %) | reference_running (12 to 32 nA) | reference_running_100ms (12 to 32 nA) | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_70c_1v32 | 18.44 | 18.44 | 0.000542 | 0.000271 | 0.1532 | 0.000542 | met | met | met | 1.255 |
| ss_70c_1v08 | 18.14 | 18.14 | 0.000717 | 0 | 0.1502 | 0.000717 | met | met | met | 1.217 |
| ff_0c_1v08 | 21.56 | 21.56 | 0 | 4.64e-05 | 1.249 | 4.64e-05 | met | met | met | 1.27 |
| ff_70c_1v08 | 28.79 | 28.79 | 3.47e-05 | 0 | 1.418 | 3.47e-05 | met | met | met | 1.159 |
| ss_bcs_0c_1v08 | 21.22 | 21.22 | 4.71e-05 | 0 | 0.1483 | 4.71e-05 | met | met | met | 1.493 |
| ss_bcs_70c_1v08 | 30.86 | 30.86 | 0 | 3.24e-05 | 0.251 | 3.24e-05 | met | met | met | 1.335 |
| ff_wcs_0c_1v32 | 12.92 | 12.92 | 0.000774 | 7.74e-05 | 0.8206 | 0.000774 | met | met | met | 1.656 |
| ff_wcs_70c_1v32 | 17.43 | 17.43 | 0.000516 | 0 | 1.027 | 0.000516 | met | met | met | 1.401 |

## release

Stands for: detector.

| case | det_early_ratio | det_delay_us | delay_us | release (≤ 200 µs) | release_stretch (≤ 50 µs) | ngspice s |
|---|---|---|---|---|---|---|
| ss_70c_1v32 | 5.28e-08 | -0.368 | 18.41 | met | met (stretch) | 12.74 |
| ss_70c_1v08 | 7.48e-08 | -0.422 | 19.01 | met | met (stretch) | 12.11 |
| ff_0c_1v08 | 2.76e-07 | -0.526 | 9.453 | met | met (stretch) | 10.41 |
| ff_70c_1v08 | 4.24e-06 | -0.605 | 7.575 | met | met (stretch) | 8.962 |
| ss_bcs_0c_1v08 | 1.29e-08 | -0.351 | 11.76 | met | met (stretch) | 13.7 |
| ss_bcs_70c_1v08 | 7.48e-08 | -0.421 | 9.463 | met | met (stretch) | 10.72 |
| ff_wcs_0c_1v32 | 2.38e-07 | -0.501 | 19.21 | met | met (stretch) | 10.55 |
| ff_wcs_70c_1v32 | 3.11e-06 | -0.579 | 15.73 | met | met (stretch) | 12.15 |

## held_1ms

Stands for: detector (nominal, no mismatch).

| case | resetn_max_ratio | det_max_ratio | nx_min_v | v0p6_hold_na | reset_held_1ms (≤ 0.1) | detector_held_1ms (≤ 0.1) | ngspice s |
|---|---|---|---|---|---|---|---|
| ss_70c_1v32 | 1.02e-07 | 1.44e-07 | 1.137 | 0.1143 | met | met | 2.432 |
| ss_70c_1v08 | 1.04e-07 | 1.45e-07 | 0.9261 | 0.05339 | met | met | 2.523 |
| ff_0c_1v08 | 2.67e-07 | 4.53e-07 | 0.939 | 0.2108 | met | met | 2.934 |
| ff_70c_1v08 | 5.19e-06 | 7.23e-06 | 0.9379 | 0.3387 | met | met | 1.628 |
| ss_bcs_0c_1v08 | 9.3e-09 | 2.76e-08 | 0.9064 | 0.02952 | met | met | 3.214 |
| ss_bcs_70c_1v08 | 1.08e-07 | 1.51e-07 | 0.9261 | 0.05627 | met | met | 2.188 |
| ff_wcs_0c_1v32 | 2.62e-07 | 4.46e-07 | 1.144 | 0.5639 | met | met | 2.088 |
| ff_wcs_70c_1v32 | 4.95e-06 | 6.88e-06 | 1.152 | 0.9075 | met | met | 1.704 |

## Misses and failed runs

- ss_70c_1v08 (ss MOS, wcs passives, 70 °C, 1.08 V), hysteresis: the run failed (signoff exit 1, ngspice aborted), so the figures it printed count for no row, and hysteresis and hysteresis_slow_hot stand unmeasured there.
  Log: `row hysteresis, not measured: 1 of 1 runs gave no value: at slow temp=70.0 vdd=1.08, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0046508, timestep = 1.25e-18: trouble with node "v1p2", tran simulation(s) aborted and 1 more; see build/crossings/ss_70c_1v08/hysteresis/spec/hysteresis/slow_temp_70.0_vdd_1.08/run.log`
  Log: `Warning: Dynamic gmin stepping failed`
  Log: `Warning: True gmin stepping failed`
  Log: `doAnalyses: TRAN:  Timestep too small; time = 0.0046508, timestep = 1.25e-18: trouble with node "v1p2"`
  Log: `tran simulation(s) aborted`
  Log: `Error: incomplete or empty netlist`

## Every printed value

Each run's measures as ngspice printed them (crossing times in seconds), beside the figures above.

chain:

- ss_70c_1v32: t_on = 0.000606, held_resetn = 1.12e-07, held_det = 1.59e-07, held_bod = 1.55e-07, t_det = 0.00232, t_rel = 0.002554, t_settled = 0.002594, up_min = 1, t_assert = 0.003017, back_dip = 1, t_back = 0.003401 to 0.00401, drop_max = 1.56e-05 to 1.57e-05, back_drop = 1, off_max = 3.86e-08
- ss_70c_1v08: t_on = 0.000741, held_resetn = 1.1e-07, held_det = 1.54e-07, held_bod = 1.5e-07, t_det = 0.0023, t_rel = 0.002555, t_settled = 0.002594, up_min = 1, t_assert = 0.003017, back_dip = 1, t_back = 0.003401 to 0.00401, drop_max = 1.42e-05 to 1.42e-05, back_drop = 1, off_max = 4.72e-08
- ff_0c_1v08: t_on = 0.000741, held_resetn = 2.77e-07, held_det = 4.7e-07, held_bod = 4.66e-07, t_det = 0.002258, t_rel = 0.002542, t_settled = 0.002653, up_min = 1, t_assert = 0.003011, back_dip = 1, t_back = 0.003401 to 0.00401, drop_max = 9.38e-06 to 9.46e-06, back_drop = 1, off_max = 1.6e-07
- ff_70c_1v08: t_on = 0.000741, held_resetn = 5.24e-06, held_det = 7.3e-06, held_bod = 7.29e-06, t_det = 0.002206, t_rel = 0.002538, t_settled = 0.002653, up_min = 1, t_assert = 0.003009, back_dip = 1, t_back = 0.003401 to 0.00401, drop_max = 1.47e-05 to 1.48e-05, back_drop = 1, off_max = 2.9e-06
- ss_bcs_0c_1v08: t_on = 0.000741, held_resetn = 9.47e-09, held_det = 2.82e-08, held_bod = 2.48e-08, t_det = 0.002358, t_rel = 0.002545, t_settled = 0.002594, up_min = 1, t_assert = 0.00301, back_dip = 1, t_back = 0.003401 to 0.00401, drop_max = 1.45e-05 to 1.45e-05, back_drop = 1, off_max = 2.26e-09
- ss_bcs_70c_1v08: t_on = 0.000741, held_resetn = 1.1e-07, held_det = 1.54e-07, held_bod = 1.5e-07, t_det = 0.0023, t_rel = 0.002544, t_settled = 0.002594, up_min = 1, t_assert = 0.003009, back_dip = 1, t_back = 0.003401 to 0.00401, drop_max = 1.42e-05 to 1.42e-05, back_drop = 1, off_max = 4.72e-08
- ff_wcs_0c_1v32: t_on = 0.000606, held_resetn = 2.78e-07, held_det = 4.73e-07, held_bod = 4.69e-07, t_det = 0.002272, t_rel = 0.002552, t_settled = 0.002653, up_min = 1, t_assert = 0.00302, back_dip = 1, t_back = 0.003401 to 0.00401, drop_max = 1.06e-05 to 1.06e-05, back_drop = 1, off_max = 1.55e-07
- ff_wcs_70c_1v32: t_on = 0.000606, held_resetn = 5.24e-06, held_det = 7.3e-06, held_bod = 7.3e-06, t_det = 0.002226, t_rel = 0.002546, t_settled = 0.002653, up_min = 1, t_assert = 0.003017, back_dip = 1, t_back = 0.003401 to 0.00401, drop_max = 1.57e-05 to 1.58e-05, back_drop = 1, off_max = 2.34e-06

hysteresis:

- ss_70c_1v32: fall0 = 0.4681, rise0 = 0.4946, fall15 = 0.5276, rise15 = 0.5574, fall8 = 0.4979, rise8 = 0.5261, fall_tran = 0.4977, rise_tran = 0.5265
- ss_70c_1v08: fall0 = 0.4681, rise0 = 0.4946, fall15 = 0.5276, rise15 = 0.5576, fall8 = 0.4981, rise8 = 0.5264, fall_tran = 0.4977, rise_tran = 0.5265
- ff_0c_1v08: fall0 = 0.4714, rise0 = 0.4911, fall15 = 0.5314, rise15 = 0.5536, fall8 = 0.5016, rise8 = 0.5226, fall_tran = 0.5014, rise_tran = 0.5228
- ff_70c_1v08: fall0 = 0.4706, rise0 = 0.4919, fall15 = 0.5304, rise15 = 0.5544, fall8 = 0.5006, rise8 = 0.5234, fall_tran = 0.5006, rise_tran = 0.5235
- ss_bcs_0c_1v08: fall0 = 0.4696, rise0 = 0.4929, fall15 = 0.5294, rise15 = 0.5556, fall8 = 0.4999, rise8 = 0.5244, fall_tran = 0.4995, rise_tran = 0.5247
- ss_bcs_70c_1v08: fall0 = 0.4676, rise0 = 0.4949, fall15 = 0.5271, rise15 = 0.5579, fall8 = 0.4976, rise8 = 0.5266, fall_tran = 0.4974, rise_tran = 0.5268
- ff_wcs_0c_1v32: fall0 = 0.4716, rise0 = 0.4909, fall15 = 0.5316, rise15 = 0.5534, fall8 = 0.5019, rise8 = 0.5224, fall_tran = 0.5016, rise_tran = 0.5226
- ff_wcs_70c_1v32: fall0 = 0.4711, rise0 = 0.4911, fall15 = 0.5311, rise15 = 0.5536, fall8 = 0.5014, rise8 = 0.5226, fall_tran = 0.5012, rise_tran = 0.5228

startup:

- ss_70c_1v32: i_early = 1.84e-08, i_late = 1.84e-08, i_startup = 1.53e-10
- ss_70c_1v08: i_early = 1.81e-08, i_late = 1.81e-08, i_startup = 1.5e-10
- ff_0c_1v08: i_early = 2.16e-08, i_late = 2.16e-08, i_startup = 1.25e-09
- ff_70c_1v08: i_early = 2.88e-08, i_late = 2.88e-08, i_startup = 1.42e-09
- ss_bcs_0c_1v08: i_early = 2.12e-08, i_late = 2.12e-08, i_startup = 1.48e-10
- ss_bcs_70c_1v08: i_early = 3.09e-08, i_late = 3.09e-08, i_startup = 2.51e-10
- ff_wcs_0c_1v32: i_early = 1.29e-08, i_late = 1.29e-08, i_startup = 8.21e-10
- ff_wcs_70c_1v32: i_early = 1.74e-08, i_late = 1.74e-08, i_startup = 1.03e-09

release:

- ss_70c_1v32: det_early = 6.97e-08, t_settled = 0.002001, t_rel = 0.002019, t_det = 0.002001
- ss_70c_1v08: det_early = 8.08e-08, t_settled = 0.002001, t_rel = 0.00202, t_det = 0.002001
- ff_0c_1v08: det_early = 2.98e-07, t_settled = 0.002001, t_rel = 0.002011, t_det = 0.002001
- ff_70c_1v08: det_early = 4.58e-06, t_settled = 0.002001, t_rel = 0.002009, t_det = 0.002
- ss_bcs_0c_1v08: det_early = 1.39e-08, t_settled = 0.002001, t_rel = 0.002013, t_det = 0.002001
- ss_bcs_70c_1v08: det_early = 8.08e-08, t_settled = 0.002001, t_rel = 0.002011, t_det = 0.002001
- ff_wcs_0c_1v32: det_early = 3.15e-07, t_settled = 0.002001, t_rel = 0.00202, t_det = 0.002001
- ff_wcs_70c_1v32: det_early = 4.1e-06, t_settled = 0.002001, t_rel = 0.002017, t_det = 0.002

held_1ms:

- ss_70c_1v32: t_on = 0.000606, v0p6_hold = 1.14e-07
- ss_70c_1v08: t_on = 0.000741, v0p6_hold = 5.34e-08
- ff_0c_1v08: t_on = 0.000741, v0p6_hold = 2.11e-07
- ff_70c_1v08: t_on = 0.000741, v0p6_hold = 3.39e-07
- ss_bcs_0c_1v08: t_on = 0.000741, v0p6_hold = 2.95e-08
- ss_bcs_70c_1v08: t_on = 0.000741, v0p6_hold = 5.63e-08
- ff_wcs_0c_1v32: t_on = 0.000606, v0p6_hold = 5.64e-07
- ff_wcs_70c_1v32: t_on = 0.000606, v0p6_hold = 9.07e-07

<!-- crossings results end -->

## Reading the results

The cells that ran are those of commit da3574f, which landed during the run. Its detector differs from the one at the start of the run in a comment alone.

Every bench ran at every crossing and met every row, with one exception. At ss, 70 °C and 1.08 V the hysteresis bench's slow check transient stopped with "timestep too small" 13 µs after the comparator output rose at the rising trip, while the deglitch filter was charging toward the Schmitt trigger's flip. Signoff voids such a run, so the hysteresis row stands unmeasured at that crossing in this run. The DC sweeps before it gave 26.5, 28.25 and 30.0 mV at codes 0, 8 and 15. On copies of the eight crossing decks, `.option abstol=1e-14` (the chain bench's option) or a 0.5 µs maximum step let the transient run through at all eight with unchanged figures. Design note 26 gives the trace and the timings.

The hysteresis bench has since been given `.option abstol=1e-14`. With it, `signoff sim signoff/birail.toml hysteresis --corner slow --at vdd=1.08 --at temp=70 --schematic -j 1 --out build/crossings/recheck/ss_70c_1v08_hysteresis` (2026-12-25 04:04 UTC, schematic) ran through and printed hyst_mv = 30 mV, which meets 15 to 35 mV, with the transient 0.38 mV from the sweeps. The same bench at tt, slow and fast (`--corner tt`, `slow` and `fast`, same date) printed 22.25, 23.0 and 21.5 mV with no stop. This recheck covers the one failed case only, and the other seven crossings ran on the bench without the option.

The table below sets the crossings beside the corners. The reference current and the hysteresis reach their extremes at crossings, while release and the held ratio stay worst at the corners. The corner values quoted here are from the CI run under Results in the birail overview, which ran before the detector and comparator lost their wire-load capacitors.

| figure | crossings (this run) | corners (CI run) | limit |
|---|---|---|---|
| reference current, settled | 12.92 nA (ff, wcs, 0 °C) to 30.86 nA (ss, bcs, 70 °C) | 12.7 nA (slow) to 30.0 nA (fast) | 12 to 32 nA |
| hysteresis, farthest code from 25 mV | 19.25 mV (ff, wcs, 0 °C) to 30.75 mV (ss, bcs, 70 °C) | 21.5 to 23.0 mV | 15 to 35 mV |
| release delay | 7.6 to 19.2 µs (ff, wcs, 0 °C) | 7.6 to 23.0 µs | 200 µs (stretch 50 µs) |
| chain assert after the 0.44 V dip | 9.0 to 20.1 µs (ff, wcs, 0 °C) | | 30 µs in the chain's check |
| DET_OK / V1P2 held, 1 ms ramp, nominal | up to 7.3e-6 (ff, bcs, 70 °C, 1.08 V) | up to 8.9e-6 over 20 samples (fast) | 0.1 |

The reference current follows rhigh and its temperature coefficient, not the MOS corner, so the passives crossings set both of its ends, 0.9 nA and 1.1 nA inside the limits. The hysteresis is widest with ss MOS at 70 °C and narrowest with ff MOS and wcs passives cold. The deglitch time constant is longest with wcs passives at 0 °C, which makes ff_wcs_0c_1v32 the slowest assert of the set. The rejection bench, which holds the 30 µs assert row, was not run at the crossings, and ff MOS with wcs passives at 0 °C is the case to run it at. None of these is a miss, so none calls for a change to a block. The cases that would need a row of their own in the configuration (passives against the opposite MOS corner) cannot be reached with `at` on the slow or fast corner, because the passive corner belongs to the [[corner]] entry.
