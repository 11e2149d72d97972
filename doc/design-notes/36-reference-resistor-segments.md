# Reference resistors split into uneven segments

R1 and R2 of the reference are 317 µm of rhigh each, and LVS merges series resistors and compares their summed length within 1 %. The plan split each into twelve equal straight segments under CBP. 317 µm over twelve is 26.4167 µm, which is off the 5 nm drawing grid, and 317 has no divisor that fits the array's height.

Fix: eleven segments of 26.415 µm and one of 26.435 µm, so each resistor still sums to exactly 317 µm. The longer segment is the outer one of each resistor, and it stands a little further off its neighbour, because its salicide block must clear the next segment's head. LVS of the drawn reference passes with these lengths (`signoff run signoff/reference.toml`, 2026-12-25).

Two further points came up while drawing the block:

- The PMOS mirror row (MP1, MP2 and MS1 between two dummies) needs an NWell tie at each end, not one, for the kit's latch-up rule LU.a.
- Each dummy has all its terminals on its row's rail (VSS for the NMOS pair, V1P2 for the PMOS mirror), so LVS drops it as a shorted dummy rather than counting an extra device.
