# Crossing runs

The three sign-off corners pair the process corners with fixed ends of the other ranges: slow is ss at 1.08 V and 0 °C with wcs rhigh and cmim, fast is ff at 1.32 V and 70 °C with bcs passives. The specification's ranges allow other pairings, and a block can fail at one of them while every corner passes. Before the corners count as closed we therefore run each block's shortest bench once at eight crossings, outside CI.

The detector and the comparator are drawn, and the sign-off rows simulate their extracted netlists. The crossing runs do not. They pass `--schematic` to `signoff sim`, so every block is simulated from its schematic here, and every figure in this document is schematic. The scratch configuration below copies no layout keys, so it sees the same netlists.

## Crossings

Four crossings move supply and temperature on a sign-off corner with `--at`, keeping the corner's process, passives and V0P6:

- ss at 70 °C with 1.32 V, and ss at 70 °C with 1.08 V, on the slow corner (wcs passives, V0P6 at 0.60 V);
- ff at 0 °C with 1.08 V, and ff at 70 °C with 1.08 V, on the fast corner (bcs passives). The fast corner also sets V0P6 to 0.66 V, and we keep that value, so these runs see the fast corner's V0P6 at a low V1P2.

The other four put each passive corner against the opposite MOS corner, at 0 and 70 °C. The script writes a scratch configuration, build/crossings/passives.toml, with two corners of its own and the [library], [spice] and [[bench]] parts read from signoff/birail.toml, so the benches, cells and simulator options follow the sign-off configuration. Its corner ss_bcs is ss MOS with bcs rhigh and cmim, and ff_wcs is ff MOS with wcs passives. Each takes the supplies of its MOS corner: 1.08 V and V0P6 at 0.60 V with ss, 1.32 V and 0.66 V with ff. The hbt key follows the passives, though the macro contains no HBT.

The scratch configuration also carries every [[spec]] row of the specification's limits and of signoff/birail.toml, read from those files on each run. The keys that tie a row to the sign-off corners (corners with its reason, and at) are dropped, so each row holds at both scratch corners. The script checks the file with `signoff validate` before any run. As a result signoff judges the figures at all eight crossings, and every verdict below is the line that `signoff sim` printed for the case ("row NAME, met ..." or "row NAME, missed ..."), or its report of a run that gave no value. The script collects those lines and the printed figures and decides nothing itself. A row that gets no line from signoff at a case is listed with its figure as "no verdict from signoff".

## Benches

For each block we take the shortest bench whose figures depend on it. The reference runs on its own in startup (about 2 s of ngspice time), release is the shortest run of the whole macro and times the detector, hysteresis is the shortest bench that reads both comparator thresholds through the divider at codes 0, 8 and 15, and chain is the one bench that takes the deglitch filter and the output gate through assert, release and the V1P2 dropouts (about 100 s). The rejection bench stands for the deglitch filter and the comparator's pre-filter against V0P6 ripple, and at a few minutes of ngspice time a run it is the longest of the set.

| block | bench | rows |
|---|---|---|
| reference | startup | startup, reference_running, reference_running_100ms |
| detector | release, held_1ms (two mismatch samples) | release, release_stretch, reset_held_1ms, detector_held_1ms |
| divider, comparator | hysteresis | hysteresis, hysteresis_slow_hot |
| deglitch, output | chain | main_typical, main_corners |
| deglitch, comparator pre-filter | rejection | rejection_ripple, rejection_assert |

The held_1ms rows ask for 20 mismatch samples. `signoff sim` with `--samples 0` runs the deck once with no mismatch and leaves both sampled rows out of its judgement, and `--samples 1` is refused ("--samples 0, or 2 or more"). The crossings therefore run held_1ms with `--samples 2`, the fewest that signoff takes, so signoff judges reset_held_1ms and detector_held_1ms on two mismatch samples at each crossing, not on the 20 of the sign-off corners. Note that `--corner` also puts main_typical, which holds at tt alone in the sign-off configuration, on signoff's table at each crossing, with the limit of main_corners.

The results below come from the last run. The start-up bench then still printed startup_na, the start-up leg's own current read from a device vector. It now prints supply_na and overhead_na, read at the reference's supply source, because no device can be probed once the reference is drawn, and the next `make crossings` writes those columns.

<!-- crossings results begin -->

## Run

The run started 2026-12-25 04:12 and ended 2026-12-25 04:34 (UTC), with `make crossings` (`python3 benches/crossings.py`). Each case below is one `signoff sim` call for one bench, at most 3 at a time with `-j 1`, and every figure is schematic.

The tree was at commit 5ce46f2. `git status --short cells/` printed:

```
(nothing)
```

and `git diff --stat cells/`:

```
(nothing)
```

No file under cells/ changed between the first and the last case.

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
signoff sim signoff/birail.toml held_1ms --corner slow --at vdd=1.32 --at temp=70 --schematic -j 1 --samples 2 --out build/crossings/ss_70c_1v32/held_1ms
```

## chain

Stands for: deglitch and output (whole sequence).

| case | errors | det_release_v | bod_assert_us | main_typical (≤ 0) | main_corners (≤ 0) | ngspice s |
|---|---|---|---|---|---|---|
| ss_70c_1v32 | 0 | 0.3198 | 16.84 | met | met | 95.31 |
| ss_70c_1v08 | 0 | 0.3004 | 16.78 | met | met | 93.48 |
| ff_0c_1v08 | 0 | 0.2581 | 10.62 | met | met | 94.92 |
| ff_70c_1v08 | 0 | 0.2056 | 9.106 | met | met | 80.9 |
| ss_bcs_0c_1v08 | 0 | 0.3582 | 10.35 | met | met | 91.21 |
| ss_bcs_70c_1v08 | 0 | 0.3004 | 9.037 | met | met | 86.63 |
| ff_wcs_0c_1v32 | 0 | 0.2718 | 20.12 | met | met | 107.2 |
| ff_wcs_70c_1v32 | 0 | 0.2261 | 17.2 | met | met | 102.9 |

## hysteresis

Stands for: divider and comparator.

| case | hyst0_mv | hyst8_mv | hyst15_mv | fall_mv | rise_mv | sweep_error_mv | hyst_mv | hysteresis (15 to 35 mV) | hysteresis_slow_hot (15 to 35 mV) | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_70c_1v32 | 26.5 | 28.25 | 29.75 | 497.9 | 526.1 | 0.3956 | 29.75 | met | met | 24.07 |
| ss_70c_1v08 | 26.5 | 28.25 | 30 | 498.1 | 526.4 | 0.3804 | 30 | met | met | 28.52 |
| ff_0c_1v08 | 19.75 | 21 | 22.25 | 501.6 | 522.6 | 0.1927 | 19.75 | met | met | 25.48 |
| ff_70c_1v08 | 21.25 | 22.75 | 24 | 500.6 | 523.4 | 0.1748 | 21.25 | met | met | 26.31 |
| ss_bcs_0c_1v08 | 23.25 | 24.5 | 26.25 | 499.9 | 524.4 | 0.3625 | 23.25 | met | met | 26.42 |
| ss_bcs_70c_1v08 | 27.25 | 29 | 30.75 | 497.6 | 526.6 | 0.213 | 30.75 | met | met | 25.66 |
| ff_wcs_0c_1v32 | 19.25 | 20.5 | 21.75 | 501.9 | 522.4 | 0.2537 | 19.25 | met | met | 25.66 |
| ff_wcs_70c_1v32 | 20 | 21.25 | 22.5 | 501.4 | 522.6 | 0.1648 | 20 | met | met | 25.05 |

## startup

Stands for: reference.

| case | iref_na | iref_slow_na | settle_1us_pct | settle_100ms_pct | startup_na | settle_error_pct | startup (≤ 10 %) | reference_running (12 to 32 nA) | reference_running_100ms (12 to 32 nA) | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_70c_1v32 | 18.44 | 18.44 | 0.000542 | 0.000271 | 0.1532 | 0.000542 | met | met | met | 1.301 |
| ss_70c_1v08 | 18.14 | 18.14 | 0.000717 | 0 | 0.1502 | 0.000717 | met | met | met | 1.468 |
| ff_0c_1v08 | 21.56 | 21.56 | 0 | 4.64e-05 | 1.249 | 4.64e-05 | met | met | met | 1.268 |
| ff_70c_1v08 | 28.79 | 28.79 | 3.47e-05 | 0 | 1.418 | 3.47e-05 | met | met | met | 1.587 |
| ss_bcs_0c_1v08 | 21.22 | 21.22 | 4.71e-05 | 0 | 0.1483 | 4.71e-05 | met | met | met | 1.525 |
| ss_bcs_70c_1v08 | 30.86 | 30.86 | 0 | 3.24e-05 | 0.251 | 3.24e-05 | met | met | met | 1.261 |
| ff_wcs_0c_1v32 | 12.92 | 12.92 | 0.000774 | 7.74e-05 | 0.8206 | 0.000774 | met | met | met | 1.251 |
| ff_wcs_70c_1v32 | 17.43 | 17.43 | 0.000516 | 0 | 1.027 | 0.000516 | met | met | met | 2.309 |

## release

Stands for: detector.

| case | det_early_ratio | det_delay_us | delay_us | release (≤ 200 µs) | release_stretch (≤ 50 µs) | ngspice s |
|---|---|---|---|---|---|---|
| ss_70c_1v32 | 5.28e-08 | -0.368 | 18.41 | met | met (stretch) | 13.83 |
| ss_70c_1v08 | 7.48e-08 | -0.422 | 19.01 | met | met (stretch) | 11.58 |
| ff_0c_1v08 | 2.76e-07 | -0.526 | 9.453 | met | met (stretch) | 10.71 |
| ff_70c_1v08 | 4.24e-06 | -0.605 | 7.575 | met | met (stretch) | 15.16 |
| ss_bcs_0c_1v08 | 1.29e-08 | -0.351 | 11.76 | met | met (stretch) | 15.51 |
| ss_bcs_70c_1v08 | 7.48e-08 | -0.421 | 9.463 | met | met (stretch) | 11.6 |
| ff_wcs_0c_1v32 | 2.38e-07 | -0.501 | 19.21 | met | met (stretch) | 10.34 |
| ff_wcs_70c_1v32 | 3.11e-06 | -0.579 | 15.73 | met | met (stretch) | 11.92 |

## held_1ms

Stands for: detector (two mismatch samples).

| case | resetn_max_ratio | det_max_ratio | nx_min_v | v0p6_hold_na | reset_held_1ms (≤ 0.1) | detector_held_1ms (≤ 0.1) | ngspice s |
|---|---|---|---|---|---|---|---|
| ss_70c_1v32 | 9.94e-08 to 1.01e-07 | 1.18e-07 to 1.48e-07 | 1.125 to 1.134 | 0.1124 to 0.1154 | met | met | 5.357 |
| ss_70c_1v08 | 9.72e-08 to 1.05e-07 | 1.23e-07 to 1.39e-07 | 0.9136 to 0.9239 | 0.05321 to 0.05383 | met | met | 4.04 |
| ff_0c_1v08 | 2.5e-07 to 2.84e-07 | 3.24e-07 to 4.11e-07 | 0.9279 to 0.9352 | 0.2078 to 0.2146 | met | met | 4.821 |
| ff_70c_1v08 | 4.89e-06 to 5.46e-06 | 5.31e-06 to 6.6e-06 | 0.9255 to 0.9356 | 0.3341 to 0.3433 | met | met | 4.71 |
| ss_bcs_0c_1v08 | 8.04e-09 to 8.68e-09 | 2.31e-08 to 2.46e-08 | 0.8963 to 0.9019 | 0.02976 to 0.03007 | met | met | 6.063 |
| ss_bcs_70c_1v08 | 9.91e-08 to 1e-07 | 1.17e-07 to 1.43e-07 | 0.9136 to 0.9239 | 0.05616 to 0.05675 | met | met | 4.942 |
| ff_wcs_0c_1v32 | 2.48e-07 to 3.01e-07 | 3.23e-07 to 4.39e-07 | 1.134 to 1.139 | 0.5477 to 0.5733 | met | met | 4.109 |
| ff_wcs_70c_1v32 | 4.78e-06 to 5.29e-06 | 5.19e-06 to 6.38e-06 | 1.14 to 1.149 | 0.8822 to 0.9208 | met | met | 3.169 |

## rejection

Stands for: deglitch filter and comparator pre-filter against V0P6 ripple.

| case | trip_mv | ripple_mv | dip_mv | width_ns | resetn_min_ratio | assert_us | rejection_ripple (≥ 0.9) | rejection_assert (≤ 30 µs) | ngspice s |
|---|---|---|---|---|---|---|---|---|---|
| ss_70c_1v32 | 498.1 | 49.98 | -10 | 200 | 0.9995 | 16.33 | met | met | 285.3 |
| ss_70c_1v08 | 498.1 | 49.98 | -10 | 200 | 0.9992 | 16.16 | met | met | 291.9 |
| ff_0c_1v08 | 501.9 | 49.98 | -10 | 200 | 0.9995 | 9.932 | met | met | 301.8 |
| ff_70c_1v08 | 500.9 | 49.98 | -10 | 200 | 0.9994 | 8.423 | met | met | 274.3 |
| ss_bcs_0c_1v08 | 499.9 | 49.98 | -10 | 200 | 0.9992 | 9.936 | met | met | 297.6 |
| ss_bcs_70c_1v08 | 497.6 | 49.98 | -10 | 200 | 0.9992 | 8.533 | met | met | 288 |
| ff_wcs_0c_1v32 | 502.1 | 49.98 | -10 | 200 | 0.9997 | 19.23 | met | met | 261 |
| ff_wcs_70c_1v32 | 501.6 | 49.98 | -10 | 200 | 0.9996 | 16.32 | met | met | 250.7 |

## Misses and failed runs

Each line below is quoted from what `signoff sim` printed for the case.

Signoff printed no miss, and every run finished.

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

- ss_70c_1v32: t_on = 0.000606, v0p6_hold = 1.12e-07 to 1.15e-07
- ss_70c_1v08: t_on = 0.000741, v0p6_hold = 5.32e-08 to 5.38e-08
- ff_0c_1v08: t_on = 0.000741, v0p6_hold = 2.08e-07 to 2.15e-07
- ff_70c_1v08: t_on = 0.000741, v0p6_hold = 3.34e-07 to 3.43e-07
- ss_bcs_0c_1v08: t_on = 0.000741, v0p6_hold = 2.98e-08 to 3.01e-08
- ss_bcs_70c_1v08: t_on = 0.000741 to 0.000741, v0p6_hold = 5.62e-08 to 5.68e-08
- ff_wcs_0c_1v32: t_on = 0.000606, v0p6_hold = 5.48e-07 to 5.73e-07
- ff_wcs_70c_1v32: t_on = 0.000606, v0p6_hold = 8.82e-07 to 9.21e-07

rejection:

- ss_70c_1v32: trip = 0.4981, ratio_min = 0.9995, t_assert = 0.000216, v1_pp = 0.09995, v0_min = 0.4881, v0_max = 0.5581, t_down = 0.00017, t_up = 0.00017, t_upper = 0.00017, t_lower = 0.00017, above_mv = 60, edge_ns = 0.8
- ss_70c_1v08: trip = 0.4981, ratio_min = 0.9992, t_assert = 0.000216, v1_pp = 0.09995, v0_min = 0.4881, v0_max = 0.5581, t_down = 0.00017, t_up = 0.00017, t_upper = 0.00017, t_lower = 0.00017, above_mv = 60, edge_ns = 0.8
- ff_0c_1v08: trip = 0.5019, ratio_min = 0.9995, t_assert = 0.00021, v1_pp = 0.09995, v0_min = 0.4919, v0_max = 0.5619, t_down = 0.00017, t_up = 0.00017, t_upper = 0.00017, t_lower = 0.00017, above_mv = 60, edge_ns = 0.8
- ff_70c_1v08: trip = 0.5009, ratio_min = 0.9994, t_assert = 0.000208, v1_pp = 0.09995, v0_min = 0.4909, v0_max = 0.5609, t_down = 0.00017, t_up = 0.00017, t_upper = 0.00017, t_lower = 0.00017, above_mv = 60, edge_ns = 0.8
- ss_bcs_0c_1v08: trip = 0.4999, ratio_min = 0.9992, t_assert = 0.00021, v1_pp = 0.09995, v0_min = 0.4899, v0_max = 0.5599, t_down = 0.00017, t_up = 0.00017, t_upper = 0.00017, t_lower = 0.00017, above_mv = 60, edge_ns = 0.8
- ss_bcs_70c_1v08: trip = 0.4976, ratio_min = 0.9992, t_assert = 0.000209, v1_pp = 0.09995, v0_min = 0.4876, v0_max = 0.5576, t_down = 0.00017, t_up = 0.00017, t_upper = 0.00017, t_lower = 0.00017, above_mv = 60, edge_ns = 0.8
- ff_wcs_0c_1v32: trip = 0.5021, ratio_min = 0.9997, t_assert = 0.000219, v1_pp = 0.09995, v0_min = 0.4921, v0_max = 0.5621, t_down = 0.00017, t_up = 0.00017, t_upper = 0.00017, t_lower = 0.00017, above_mv = 60, edge_ns = 0.8
- ff_wcs_70c_1v32: trip = 0.5016, ratio_min = 0.9996, t_assert = 0.000216, v1_pp = 0.09995, v0_min = 0.4916, v0_max = 0.5616, t_down = 0.00017, t_up = 0.00017, t_upper = 0.00017, t_lower = 0.00017, above_mv = 60, edge_ns = 0.8

<!-- crossings results end -->

## Reading the results

The run above used the simulator options of commit 5ce46f2, in which [spice] options had no abstol and only the chain and hysteresis decks set abstol = 1e-14. abstol has since moved into [spice] options for every bench of the macro (design note 32), after the release bench stopped at slow without it, so a new `make crossings` runs every bench with it.

In the run above signoff printed "met" for every row at every crossing, 104 row lines in all, and every one of the 48 runs finished. The run took 22 min 12 s of wall time and 3726 s of CPU (three `signoff sim` calls at a time), and the eight rejection runs took 251 to 302 s of ngspice time each, about two thirds of the total.

Note that `signoff sim` with `--corner` and `--at` judges every row of the bench at the case it was given, including rows that the sign-off configuration ties to other corners or conditions. So main_typical (tt alone) got a verdict at every crossing, and hysteresis_slow_hot (slow at 1.08 V and 70 °C) got one at all eight, with the same limit as hysteresis. No row went without a verdict.

The hysteresis case that failed in the previous crossing run (ss, 70 °C, 1.08 V, where the check transient stopped with "timestep too small") now runs through with `.option abstol=1e-14` in the bench and gave 30.0 mV, with the transient 0.38 mV from the DC sweeps. Design note 26 gives the trace and the fix.

The table below sets the crossings beside the corners. The crossing figures are schematic. The corner values are from a CI run of 2026-12-25 (the one named in the README before the datasheet was written, at commit b652315), in which the detector and the comparator were simulated as extracted from their layouts, so the two columns differ in netlist as well as in conditions.

| figure | crossings (this run, schematic) | corners (CI run) | limit |
|---|---|---|---|
| reference current, settled | 12.92 nA (ff, wcs, 0 °C) to 30.86 nA (ss, bcs, 70 °C) | 12.7 nA (slow) to 30.0 nA (fast) | 12 to 32 nA |
| hysteresis, farthest code from 25 mV | 19.25 mV (ff, wcs, 0 °C) to 30.75 mV (ss, bcs, 70 °C) | 21.5 to 22.75 mV | 15 to 35 mV |
| release delay | 7.6 to 19.2 µs (ff, wcs, 0 °C) | 8.0 to 23.2 µs | 200 µs (stretch 50 µs) |
| assert after a sustained dip (rejection) | 8.4 to 19.2 µs (ff, wcs, 0 °C) | 8.6 to 19.4 µs | 30 µs |
| least RESETN / V1P2 under ripple and dips | 0.99917 (ss, 70 °C, 1.08 V, with either passive corner) | 0.9992 (slow) | 0.9 |
| chain assert after the 0.44 V dip | 9.0 to 20.1 µs (ff, wcs, 0 °C) | | 30 µs in the chain's check |
| DET_OK / V1P2 held, 1 ms ramp | up to 6.6e-6 over 2 samples (ff, bcs, 70 °C, 1.08 V) | up to 1.2e-5 over 20 samples (fast) | 0.1 |

The reference current follows rhigh and its temperature coefficient, not the MOS corner, so the passives crossings set both of its ends, 0.92 nA and 1.14 nA inside the limits. The hysteresis is widest with ss MOS at 70 °C and narrowest with ff MOS and wcs passives cold. The deglitch time constant is longest with wcs passives at 0 °C, which makes ff_wcs_0c_1v32 the slowest assert of the set, both in the chain (20.1 µs) and in the rejection bench (19.2 µs against 30 µs). The ripple and the 200 ns dips leave RESETN at 0.99917 of V1P2 or more at every crossing. None of these is a miss, so none calls for a change to a block. The cases that would need a row of their own in the configuration (passives against the opposite MOS corner) cannot be reached with `at` on the slow or fast corner, because the passive corner belongs to the [[corner]] entry.
