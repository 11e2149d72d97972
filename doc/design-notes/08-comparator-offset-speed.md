# Comparator offset and speed

Seen in the comparator-only runs: 3.2 mV input offset (1 σ, 20 samples at tt) with small loads, and 4.46 µs from a +48 mV to -32 mV input step at slow with a 40 nA tail.

Cause: the NMOS loads dominate the offset (the kit's mismatch coefficient is about 3.9 mV·µm for NMOS against 2.2 for PMOS), and the large second-stage device loaded the latch node.

Fix: load width raised to 2.5 µm per device (σ 2.0 mV); tail raised to 2.5 bias units with a half-unit second stage, and the second-stage device made eight times smaller in gate area (3.68 µs at slow). Input pair L = 8 µm was tried and reverted: σ 2.08 mV and 4.05 µs, both worse than L = 4 µm.
