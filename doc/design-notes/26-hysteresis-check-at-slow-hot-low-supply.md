# Hysteresis check transient stopped at ss, 70 °C and 1.08 V

Seen in the crossing runs (`make crossings`, 2026-12-25, schematic). At the slow corner moved to 70 °C with V1P2 at 1.08 V, the hysteresis bench's slow transient stopped with "Timestep too small; time = 0.0046508, timestep = 1.25e-18: trouble with node v1p2", so signoff voided the run and the hysteresis row went unmeasured there. The DC sweeps before it had finished: 26.5, 28.25 and 30.0 mV at codes 0, 8 and 15, all inside 15 to 35 mV. The other seven crossings ran through.

Cause, as far as it was traced: ngspice was run again on a copy of the deck that signoff wrote for this case, with the rails, RESETN, BOD_OK, READY and the comparator output saved. The comparator output rose at the rising trip (4.6375 ms, V0P6 = 0.5265 V) and the run stopped 13 µs later, with BOD_OK and RESETN still low and READY high. That puts the stop in the deglitch filter's charge, at or just ahead of the Schmitt trigger's rising flip, which is the flip that design note 5 names. The chain deck, which sets abstol = 1e-14 for that flip (design note 5), ran through its own Schmitt flips at this crossing, while the hysteresis deck then kept the default 1 pA.

Two changes of the check transient were tried on copies of the eight crossing decks (ngspice alone, same models and options as signoff's run):

| change | crossings that ran through | sweep against transient | ngspice time a run |
|---|---|---|---|
| none (1 µs maximum step, default abstol) | 7 of 8 | 0.16 to 0.40 mV | 20 to 31 s |
| maximum step 0.5 µs | 8 of 8 | 0.16 to 0.40 mV | 34 to 42 s |
| abstol = 1e-14, 1 µs maximum step | 8 of 8 | 0.16 to 0.40 mV | 24 to 31 s |

With either change hyst_mv came out equal to the DC sweeps of the original runs at every crossing, 30.0 mV at this one.

Fix: `.option abstol=1e-14` in the hysteresis bench, as in the chain bench, the cheaper of the two. It is applied in benches/hysteresis.sp, and the crossing is kept as the row hysteresis_slow_hot in signoff/birail.toml (slow corner at 1.08 V and 70 °C, 15 to 35 mV), so every sign-off run of the macro judges it. In the rerun of the crossings (`make crossings`, 2026-12-25 04:12 UTC, schematic) the case ran through, and `signoff sim signoff/birail.toml hysteresis --corner slow --at vdd=1.08 --at temp=70 --schematic -j 1` printed 26.5, 28.25 and 30.0 mV at codes 0, 8 and 15, with the check transient 0.38 mV from the sweeps, in 28.5 s of ngspice time. Signoff printed "met" for hysteresis and hysteresis_slow_hot at 30 mV. The other seven crossings ran through as well, from 19.25 mV (ff MOS, wcs passives, 0 °C) to 30.75 mV (ss MOS, bcs passives, 70 °C).

abstol later moved from the bench into [spice] options of signoff/birail.toml, for every bench of the macro (design note 32).
