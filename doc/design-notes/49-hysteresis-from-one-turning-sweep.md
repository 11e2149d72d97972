# Hysteresis read from one DC sweep that turns back up

The row hysteresis_typical_low_supply_hot had been voided and met by turns (design note 35): the rising sweep at code 8 started cold below the falling trip, its first point came from ngspice's transient fallback, and at tt, 1.08 V and 70 °C the point where the comparator flips up then failed every fallback. Which case failed moved with small changes of the circuit, and the crossing runs lost one case or another the same way (doc/crossings.md).

Fix, in benches/hysteresis.sp: after each falling sweep, one more DC analysis sweeps a source TURN from below 0 to 60 mV, and V0P6's source is vv0 + max(−10 TURN, TURN) with vv0 at the falling trip less 15 mV. V0P6 therefore falls in 1 mV steps from the falling sweep's own start (0.52, 0.55 or 0.58 V), through the falling trip, to 15 mV below it, and rises in 0.1 mV steps to 45 mV above it. Every point starts Newton from the point before, so the tripped state is reached through the comparator's own flip and never from a cold start. The output must be high at the first point and low 5 mV below the falling trip on the way up, as before. The falling trip is still read from the falling sweep, and the rising trip on the sweep's own variable TURN, between the last point solved on the low side and the first on the high side.

The flip points still fail Newton and gmin stepping, and ngspice then takes them from its transient fallback. A first cut read the rising trip as V0P6's source voltage at the crossing, and at tt, 1.08 V and 70 °C it gave 546.7 mV at code 8: the fallback's point reported V0P6 = 0.5685 V where the sweep stood at 0.5250 V, and the crossing was interpolated between the two. Read on TURN, the same run gave 524.83 mV, where the old bench had 524.92 mV and the check transient 524.98 mV.

Runs on the extracted blocks with `signoff sim signoff/birail.toml hysteresis --corner C --at vdd=1.08,1.2,1.32 --at temp=0,27,70` for C = tt, slow and fast (2026-12-26): all 27 runs gave hyst_mv, with no ngspice error, from 19.65 mV (fast, 0 °C, 1.32 V) to 29.85 mV (slow, 70 °C), and the code-8 trips agreed with the check transient within 0.13 to 0.44 mV against the 0.5 mV allowed. Up to 8 points a run came from the transient fallback, all at the flips and at the first point of a turning sweep (slow, 27 °C). At tt, 1.08 V and 70 °C the codes gave 23.85, 26.85 and 25.45 mV against 23.85, 26.95 and 25.55 mV from the old bench, and the run took 66 s of CPU against 82 s.

In the clean-clone CI run of 5fb8036 (2026-12-26) the six sign-off runs gave 22.25, 22.85 and 21.55 mV at tt, slow and fast, 29.85 mV at slow, 1.08 V and 70 °C, and 20.65 and 26.85 mV at tt, 1.08 V and 0 and 70 °C, with the check transient within 0.13 to 0.38 mV. At the eight crossings, on the schematic, every run gave a figure, the case of ff MOS with wcs passives at 0 °C and 1.32 V included, which the old bench had voided (doc/crossings.md). That case still takes 19 points from the transient fallback and 340 s of wall time, so it is the one to watch.
