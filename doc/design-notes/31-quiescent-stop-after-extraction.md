# The quiescent transient stopped once the blocks were extracted

With the detector and comparator simulated as extracted, the quiescent bench stopped with "Timestep too small ... trouble with node v1p2" at 215 µs at tt and at 224 µs at slow (`signoff sim signoff/birail.toml quiescent --corner tt,slow`, 2026-12-25). That is about 15 µs after V0P6 steps up, where the deglitch filter has charged and the Schmitt trigger flips. The same bench at slow with every block as a schematic (`--schematic`) stopped at 222 µs as well, so the drawn blocks only moved the stop. The row holds at tt only, and its earlier runs at tt had gone through.

Cause: the Schmitt trigger's flip with a 1 pA current tolerance, as in the chain and hysteresis benches (design notes 5 and 26).

Fix: abstol = 1e-14 for the quiescent bench, as for those two. It then ran at all three corners, with iq_ua 0.170 µA at tt, 0.120 µA at slow and 0.300 µA at fast (same command, extracted detector and comparator). A trial of the trim bench at slow with abstol in [spice] options (two samples, four supply and temperature points) gave the same trips to the 0.25 mV step and about the same CPU time. Once release stopped at the same flip too (design note 32), abstol moved into [spice] options for every bench of the macro.
