# A plain power-up transient stopped at the detector's flip

A transient of the macro with only the kit's recommended options (method=gear, reltol=1e-4), V1P2 up in 1 ms and V0P6 from 0 to 0.6 V in 100 µs from 1.5 ms, stopped with "Timestep too small" at 1.5496 ms at tt and at 1.5891 ms at fast. Both are the moment the detector latch flips, with V0P6 near 0.30 V. It ran through at slow. The deck is benches/power_up.sp; runs of 2026-12-25 with `signoff sim` on scratch configurations under build/, schematic.

Cause: once MN3 pulls NY low, MPG turns off and NX keeps no DC path. Its only elements are CCOUPLE, the source and well of the input-inverter PMOS (whose well sits on NX by design) and MPG's source, all reverse-biased or in deep subthreshold. The node's conductance falls to the fA/V range, so the current tolerance lets Newton place NX almost anywhere, and ngspice's default truncation control (trtol = 7) lets the step grow right up to the flip. The retried steps then start from a wild iterate.

Each variant below is the same deck at tt unless noted, changing one thing:

| variant | tt | slow | fast |
|---|---|---|---|
| kit options only | stops at 1.55 ms | runs | stops at 1.59 ms |
| abstol = 1e-14 | runs | runs | stops at 1.53 ms |
| chgtol = 1e-20 | stops at 1.60 ms | | |
| trtol = 1 | runs | runs | runs |
| chgtol = 1e-20, trtol = 1, abstol = 1e-14 (project) | runs | runs | runs |
| 30 fF more on NX | stops at 1.55 ms | | |
| 1 GΩ from NX to VSS (trial only) | runs | runs | runs |
| input-inverter well on V1P2 (trial only) | runs | stops at 1.61 ms | runs |

A DC path at NX cures it, which confirms the cause, and more capacitance does not. The circuit is left as it is, because every such path costs the detector: a 1 GΩ leak needs about 735,000 squares of rhigh and draws 0.7 nA from MPG through the hold, and moving the well to V1P2 adds body effect to the input inverter, puts the well's junction leakage on V1P2 and still stopped at slow.

Fix: the macro needs trtol = 1 with chgtol = 1e-20, which every bench sets through [spice] options, and the README's section on simulating birail in a chip says so. abstol = 1e-14, which the Schmitt trigger's flips need (design notes 5 and 32), is in [spice] options as well. benches/power_up.sp is the plain case, held by the project's row power_up_plain at every corner.

Later: signoff/birail.toml sets chgtol = 1e-16, which ran every transient bench of the configuration to the same figures at about 0.6 times the chain's and release's CPU; with 1e-15 the chain stopped at slow and at fast (design note 52).
