# Reaching the blocks' ports from the top level

The blocks were drawn before the top level, and most of their ports are labels on inner wires rather than pads on the block edge. The top level therefore enters each block from above. At each port a via stack goes up to Metal3 or Metal4 where those layers are clear in the block, and the wire then leaves the block on that layer. The layers used inside each block were listed from its GDS before any wire was drawn. For example, the comparator's OUT is a Metal1 strip between the output inverter's drains, with the nc net on Metal2 0.6 µm below the via, so a single Via1 is placed on the strip and the wire rises to Metal3.

The output block had its four signal ports on Metal1 poly-contact pads and a 0.16 µm RESETN strip, too narrow for a via. layout/output.py now puts a Via1 and a Metal2 pad on each of DET_OK, BOD_OK, ARM and RESETN, with a wider Metal1 landing under RESETN, and labels those ports on Metal2. signoff/output.toml passes DRC, LVS and its output_edges row with the change (2026-12-25).

The first top-level GDS failed DRC on the 5 nm grid (Offgrid on Metal1), because the VSS straps sat at fractions of each block's height. Every computed coordinate of layout/birail.py is now rounded to the grid.
