# RESETN rose for 0.2 µs after a 1 µs dropout once every block was extracted

Seen in the chain bench at slow, on the whole macro extracted (`signoff run signoff/macro.toml`, 2026-12-25) and then on signoff/birail.toml with every block extracted (`signoff sim signoff/birail.toml chain --corner slow`). At the moment V1P2 crossed 0.8 V on its way back from the 1 µs dropout at 3.4 ms, RESETN / V1P2 was 0.574 on the whole macro and 0.543 in signoff/birail.toml, against 0.1 allowed, so main_corners failed at slow. tt and fast passed. Until the reference, deglitch and output were drawn, the same bench passed at slow (design note 4).

Cause: the fix of design note 4 relies on ARM being low whenever V1P2 returns. A copy of the failing deck that also saved ARM, READY and nb showed that it is not after a dropout this short. With V1P2 at 0 for 1 µs, READY held about 0.3 V and ARM about 0.38 V on CDLY, and DET_OK and BOD_OK held 0.2 to 0.3 V. As V1P2 came back, all three NAND inputs were stale and nb stayed near 0 V, so the driver's PMOS let RESETN follow V1P2 until READY and BOD_OK settled about 0.1 µs later.

Fix: a cap_cmim of 3.5 µm by 3.5 µm (about 18 fF) from V1P2 to nb in birail_output, drawn beside the device row with its bottom plate on V1P2. The return of V1P2 is coupled into nb, so the driver's NMOS conducts and its PMOS stays off until the inputs settle. In steady state the capacitor carries no current, and the NAND holds nb firmly whenever RESETN is high, so V1P2 ripple moves nb by only a few millivolts. On copies of the failing deck, 15 fF and 30 fF ideal capacitors at that node gave 6.2e-4 and 8.8e-5. With the drawn capacitor, RESETN / V1P2 after the dropouts was at most 0.0025 at slow in signoff/birail.toml and 0.0064 on the whole macro, and signoff/macro.toml passed at all three corners (2026-12-25). signoff/output.toml passes DRC, LVS and output_edges with it.
