# Slow-transient check of the DC trips lagged by 1.9 mV

Seen in the comparator-only runs: a 60 mV/ms input ramp read both trips 1.9 mV outside the DC sweep, which would void the hysteresis bench's 0.5 mV agreement check.

Cause: near its trip the comparator's latch node charges with a current proportional to the overdrive, so the lag grows roughly with the square root of the ramp rate.

Fix: the hysteresis bench ramps V0P6 at 2 mV/ms through a 6 mV window around each trip found by the sweep; a 1 mV/ms input ramp agreed with the DC trips within 0.2 mV in the block runs.
