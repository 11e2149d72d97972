# The flat extraction of the whole macro with the kit's options alone

A chip team will simulate birail inside its own top level, perhaps with the kit's recommended options only (method=gear, reltol=1e-4). ngspice has been seen to stop such a run with "Timestep too small ... trouble with node xdut.xdiv_u129", the divider's string node between units 129 and 130 (the node that code 4 taps through the transmission gates xn0_2a and xp0_2a onto tree node t0_2), at slow 0.34 µs into a V1P2 ramp with V0P6 still at 0. The runs below looked for that stop.

Runs by hand (2026-12-26) of copies of signoff's decks, with the kit's options alone and the flat extraction of `signoff extract signoff/macro.toml` (build/extracted/birail.spice) in place of the blocks:

| deck | corner | solver | result |
|---|---|---|---|
| benches/power_up.sp | slow | sparse | runs through, release 112.5 µs, 168 s of analysis |
| benches/power_up.sp | slow | KLU | runs through |
| benches/power_up.sp | tt | sparse and KLU | stops at 1.5506 ms, "trouble with node v1p2" |
| benches/chain.sp | slow | sparse | stops at 2.557 ms, "trouble with node v1p2" |
| benches/chain.sp | fast | sparse | stops at 2.226 ms, "trouble with node v1p2" |
| benches/quiescent.sp | slow | sparse and KLU | stops at 223.5 and 224.0 µs, 22.5 µs after V0P6's 1 µs step up, "trouble with node v1p2" |

The tt stop of the power-up is the detector's release of design note 30, the chain stops lie in V0P6's rise at 1 mV/µs, across the detector's release and the comparator's rising trip, and the quiescent stop follows V0P6's step up, where the detector releases. None of these runs stopped at a divider node, and the stop at u129 was not reproduced, so its cause was not found and nothing in the divider was changed.

What the runs do show of the divider: every DC analysis of the macro (the trim and hysteresis sweeps) prints "singular matrix: check node xdut.xdiv.t0_1" before gmin stepping, because the tree nodes on the side not selected by the code keep only off transmission gates, with no DC path but gmin. Those nodes are of the same kind as NX, which design note 30 traces. The string node u129 itself has a DC path of about 1.2 MΩ through the string. The README and the datasheet name both nodes, with the cases above, and keep the advice to run the macro with the project's three options.
