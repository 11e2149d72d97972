# Held runs voided by the release that they do not score

Seen in the first whole sign-off run: 18 of the 60 held_1ms runs (9 of 20 samples at tt, 6 at slow, 3 at fast) stopped with "timestep too small" between 11.01 and 11.03 ms, after the V0P6 step, where the comparator and the deglitch Schmitt trigger flip. Their reset-held figures, which end at the step, were lost with them.

Cause: design note 5; the release phase adds flips that the held rows never score.

Fix: the held benches end at the V0P6 step. The release after a 100 ms ramp, which the project's own row release_after_100ms scores, has its own bench (release_100ms), so a stopped release no longer voids the held figures.
