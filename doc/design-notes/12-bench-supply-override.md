# Benches ran at the typical supplies at every corner

Seen while reading the slow and fast startup logs: the reference settled at the same supply at all three corners, and a test deck with two `.param vdd` lines printed the value of the later one.

Cause: each plain deck carried its own `.param vdd=1.2 v0p6=0.6` after the header that signoff writes with the corner's supplies. ngspice keeps the last definition of a parameter, so the chain, held, release, hysteresis, rejection, quiescent and startup benches ran at 1.2 V and 0.6 V at the slow and fast corners too. Their tt figures stand; their slow and fast figures from before the fix were not the corners' and were discarded. The trim bench sets the supply through the header itself and was not affected.

Fix: the decks no longer set vdd or v0p6; they take both from the header. The V0P6 level that the release benches call settled is now 0.99 × v0p6 from the fixture (it was a fixed 0.594 V, which is below 0.99 × 0.66 V at fast).
