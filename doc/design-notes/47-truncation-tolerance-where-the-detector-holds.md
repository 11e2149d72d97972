# The rejection and held benches ran at the truncation tolerance that only the detector's release needs, and past the assert

Budget: signoff/birail.toml under 60 core-minutes. In the clean-clone CI run of 7a96a7a (2026-12-26) it took 92.9, of which the three rejection runs took 1280 s of CPU and the 60 held_1ms runs 410 s.

Cause: every bench took trtol = 1 from [spice] options, which design note 30 set for the detector's flip at its release, where NX is left with no DC path. The rejection bench starts from the released, healthy operating point and its detector never flips; in held_1ms V0P6 stays at 0 and the detector stays in reset. In both, the step was set by the truncation error at trtol = 1: on an 8 µs piece of the rejection deck at tt ngspice took 9339 steps and rejected 2605 more, about 0.86 ns a step against the 4 ns ceiling.

Fix: benches/rejection.sp and benches/held_1ms.sp set ngspice's default trtol = 7 for their own transients; the other options of [spice] stay. On the same 8 µs piece the run took 3854 points and 16.7 s against 46 s, and trtol = 3 took 24.4 s.

Runs with `signoff sim` on the extracted blocks (2026-12-26, several runs at once on 8 cores):

| bench, corner | analysis time, trtol = 1 | trtol = 7 | figures, trtol = 1 | trtol = 7 |
|---|---|---|---|---|
| rejection, tt | 456 s | 245 s | ratio 0.99947, assert 13.94 µs | 0.99946, 13.94 µs |
| rejection, slow | 464 s | 277 s | ratio 0.99922, assert 20.17 µs | 0.99922, 20.17 µs |
| held_1ms, 3 samples at each of tt, slow and fast | 75.9 s for the 9 runs | 61.5 s | RESETN / V1P2 at most 5.83e-6, DET_OK / V1P2 at most 9.32e-6 | 5.88e-6 and 9.23e-6 |

The trtol = 1 rejection times are those of design note 46.

The rejection run also went on for the rest of the 30 µs after RESETN had asserted, though no row reads past the assert. It now ends there: `stop when time > 55u when v(resetn) < tenth` ends the transient at the first point after 55 µs with RESETN below a tenth of V1P2, and the assert time is read at that crossing as before. A run whose RESETN never asserts still goes on to 85 µs and gives no assert time. With trtol = 7 and the stop (same day): tt 204.5 s of analysis against 245 s, slow 245.9 s against 277 s, with the same figures (0.99946 and 13.94 µs at tt, 0.99922 and 20.17 µs at slow), and fast 0.99963 and 8.82 µs, as before.

Tried and not taken: trtol = 7 in the chain, release and power-up benches, where the detector releases. Power-up ran through at all three corners, 2.2 to 2.8 times faster, but the chain stopped at tt at 3.114 ms and the release bench at fast at 2.008 ms, both with "Timestep too small ... trouble with node v1p2". trtol = 2 and 3 ran through at every corner, with 26 % and 38 % fewer points in the chain at tt, but took about as long (chain 181 to 208 s and 158 to 184 s against 172 to 192 s), since the time goes into the steps retried at the flips (runs of 2026-12-26). In the hysteresis bench's check transient trtol = 7 changed nothing, since its 1 µs step ceiling binds (6948 points against 8226, 31.3 s against 32.3 s at tt, 1.08 V and 70 °C).
