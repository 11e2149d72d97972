# ngspice stopped with "timestep too small" where a latch flips

Seen in chain, held and hysteresis runs of the whole macro: ngspice aborted with "Timestep too small ... trouble with node v1p2" at the moments where the detector latch, the comparator or the deglitch Schmitt trigger flips (2.295, 2.548 and 3.01 ms in chain at tt, other places at slow and fast). After the abort every node of the circuit held NaN.

Cause, as far as it was traced here: once a Newton iteration across a flip fails, ngspice retries the shorter step from the failed iterate, and the kit's compiled PSP103 and r3_cmc models carry no voltage limiting, so a wild iterate turns into NaN and every retry fails down to the minimum step. The step control also let the step grow to the full maximum step right up to a flip: the small wire-load capacitors fall under the default charge tolerance (chgtol = 1e-14 C), so nothing slowed the steps ahead of a regenerative event.

Attempts, each on the same chain deck at tt (all failed unless noted): reltol 1e-3; abstol 1e-10 and 1e-11; vntol 1e-5; gmin 1e-10, 1e-13 and 1e-15; rshunt 1e11 to 1e13; cshunt 1e-15 and 1e-14; itl4 3 to 100; trtol 1; trap instead of gear; maxord 1 (passed at tt in 145 s, failed at slow and fast); pivtol and pivrel; KLU; newtrunc; a maximum step of 0.5, 0.25 and 0.1 µs; plain resistors and capacitors in place of rhigh and cap_cmim (still failed, so the PSP devices are involved); TRIM driven through plain 1 kΩ ties in place of controlled sources.

Fix, partial: chgtol = 1e-20 with trtol = 1 makes every capacitor count in the truncation error, so the step shrinks ahead of most flips, and the deglitch Schmitt trigger's inner nodes got their wire-load estimates (1 fF each). With both, chain runs through at tt and fast (about 85 s and 100 s of CPU against 30 s before). At slow, chain still stopped at 3.12 ms, where the Schmitt trigger flips after the 0.44 V dip. Release, held_100ms and some held_1ms samples also stopped at slow while the benches overrode the corner's supplies (design note 12). With the slow corner's own 1.08 V they run through: release, release_100ms and held_100ms at slow, and all 20 held_1ms samples at each corner, in the signoff sim runs of 2026-12-24. The hysteresis bench's slow transient needed a 1 µs maximum step on top of this.

Fix at slow: the chain deck sets abstol = 1e-14 (10 fA) in place of the default 1 pA. At slow and 0 °C the reference, comparator and Schmitt trigger run on a few nA and their off branches on fA, so a 1 pA current tolerance is coarse against them; that is the likely reason the iterates at the flip went astray. Looser tolerances (1e-10 and 1e-11) had failed above; of six variants tried on the slow chain run (reltol 1e-5, reltol 3e-5 with vntol 1e-7, vntol 1e-8, maxord 3, gmin 1e-14 with rshunt 1e14, abstol 1e-14), only abstol 1e-14 ran through. With it, chain counts 0 errors at tt, slow and fast (signoff sim, 2026-12-25). The option later moved into [spice] options for every bench of the macro (design note 32).

Later: signoff/birail.toml sets chgtol = 1e-16, which ran every transient bench of the configuration to the same figures at about 0.6 times the chain's and release's CPU; with 1e-15 the chain stopped at slow and at fast (design note 52).
