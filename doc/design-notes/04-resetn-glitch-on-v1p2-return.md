# RESETN followed V1P2 up for a moment after a dropout at slow

Seen in chain at slow after the READY delay fix: at the instant V1P2 crossed 0.8 V on its way back from the 1 µs dropout, RESETN / V1P2 was 0.74 (0.37 after widening the BOD_OK pull-down).

Cause: DET_OK and BOD_OK keep charge through a short dropout (their PMOS drain diodes clamp them near 0.5 V to the collapsed rail). With V1P2 below about 1 V at ss, the NAND's PMOS stay off against those stale gates while its NMOS stack conducts weakly, so nb stays low and the output inverter lets RESETN follow V1P2.

Fix: the output gate is a NAND3 whose third input is ARM, the delayed READY. ARM is actively low whenever V1P2 returns, so its PMOS holds nb high from the first few hundred millivolts on, whatever the other inputs carry.
