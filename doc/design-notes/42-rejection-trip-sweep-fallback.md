# The rejection bench's trip sweep took points from the transient fallback

In the CI run of 896f093 the rejection bench's DC trip sweep at slow took ten of its points, the first among them, from ngspice's transient fallback, and signoff printed a note about it. The sweep read the trip at code 8 that sets the bench's dip levels, starting from `op` without benches/healthy.inc, and the trip it read agreed with the hysteresis bench's (500.1 mV), so no figure was wrong, but a point from the fallback is not a DC solution.

Fix: the bench includes benches/healthy.inc, so Newton starts from the healthy state, and the sweep runs in from 0.55 V, 10 mV above the part that is read. The output must be high at 0.54 V, or the run is voided with the stimulus checks. At slow (`signoff sim signoff/birail.toml rejection --corner slow`, 2026-12-25, the divider still a schematic) the log shows no transient fallback, the output sat at 1.08 V at 0.54 V, and the trip was 500.12 mV.
