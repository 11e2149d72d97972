# RESETN rose for 5 µs after a 1 µs V1P2 dropout during a brown-out

Seen in chain at tt: after the 1 µs dropout with V0P6 at 0.46 V, RESETN rose 5 µs after V1P2 returned and then fell again (the check "RESETN rose after the dropout at 3.4m").

Cause: the reference's VBP decoupling capacitor keeps its bias through a short dropout, so the reference current is back within about 13 ns and READY rises 18 to 52 ns after V1P2 returns. The clamp on the deglitch capacitor therefore had no time to empty it, and the 2 pF capacitor still held the healthy level from before the dropout (its 10 µs time constant barely decays in 1 µs).

Fix: READY reaches the clamp and the BOD_OK gate through an R-C of about 0.25 µs (ARM, 650 kΩ rhigh and 380 fF cap_cmim), and the clamp was widened to 1 µm so it empties 2 pF in about 30 ns. Chain at tt then ran with no failed check.
