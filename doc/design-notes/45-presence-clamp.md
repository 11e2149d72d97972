# A V0P6 collapse shorter than the deglitch delay gave no reset

Seen on the whole macro's flat extraction (`signoff extract signoff/macro.toml` of 6a8a7ed) at fast. With V1P2 up, V0P6 fell from 0.66 V to 0 in 1, 2 or 4 µs, stayed at 0 for 1 µs and came back in 1 µs, and RESETN / V1P2 stayed at 0.99999. V0P6 was below the trip for 2.5 to 5 µs, less than the 6.2 µs deglitch delay at fast, so the brown-out path took the collapse for a dip, and the detector did not re-arm. At tt and slow the detector did re-arm, and RESETN fell at the end of the fall and rose 0.6 µs after V0P6 returned, a runt of 1.4 to 1.8 µs. That re-arm was never designed in. It depends on the charge left on NX, which floats after release, and on how fast V0P6 falls.

The release bench now ends with three such collapses, 0.1, 1 and 4 µs falls each with 1 µs at 0 and 1 µs back up, 70 µs apart from 2.25 ms. Run on the schematic blocks of 6a8a7ed at fast (`signoff sim` of the release bench on a scratch configuration of the schematics, 2026-12-25), every collapse pulled RESETN low through the detector's re-arm, and RESETN came back above 90 % of V1P2 0.58 µs before V0P6 was back at 99 % of its level, so collapse_hold would read −0.58 µs against at least 2 µs.

## Fix

A presence clamp in the deglitch block. MV, three series stacks of four sg13_lv NMOS of 0.9/0.13 µm with their gates on V0P6 (1.40 µm² of gate), pulls LOSTB down against MPL, a 0.5/8 µm PMOS on VBP that sources about 5 nA, a quarter of a reference branch. Two inverters take LOSTB to LOST, and XCLAMPV, the READY clamp's size, empties CF while LOST is high. The first inverter switches low (a 0.15/0.5 µm PMOS against a 0.6/0.13 µm NMOS), so LOST follows LOSTB early in a fall. The block gains the ports V0P6 and VBP.

The presence level is where MV's current equals MPL's. Longer MV devices were not used, because the "V0P6 collapse" section of the birail architecture gives 2.6 nA at VGS = 0 for a 0.3/1 µm sg13_lv NMOS at ff and 70 °C, as much as MPL supplies. The gate area for matching therefore comes from series stacks of short devices. From the deglitch's presence bench on the schematic (a DC sweep of V0P6 from 0.6 V down, LOST read at half of V1P2; `signoff sim` on scratch configurations of the deglitch schematic, 2026-12-25):

| MV | tt | slow | fast | ss, bcs, 0 °C | ff, wcs, 70 °C | mismatch σ, 20 samples |
|---|---|---|---|---|---|---|
| two stacks of six | 0.293 V | 0.382 V | 0.200 V | | | |
| three stacks of four | 0.261 V | 0.356 V | 0.164 V | 0.371 V | 0.141 V | 5.1 mV at slow, 4.9 mV at fast |

Two stacks of six left 58 mV between slow and the 0.44 V limit, and three stacks of four leave 84 mV at slow and 70 mV at the ss, bcs crossing, with the same gate area. The level must stay above 0.10 V, so that a collapse is caught before V0P6 reaches 0, and below 0.44 V, clear of the lowest dips the macro must ride out (10 mV below the falling trip at code 0, about 0.458 V).

The layout puts the twelve MV devices on one strip of diffusion, the middle stack reversed, so that they match and their inner nodes need no channel tracks. Five new nets (V0P6, VBP, LOSTB, LOSTM, LOST) add 3.5 µm to the deglitch's channel, and the macro grows from 145.4 by 134.1 µm to 145.4 by 137.6 µm (0.0200 mm²). The top level's share of VBP grew from 8 to 18 fF with the run down to the deglitch, and BOD_OK and ARM from 2 to 3 fF, so benches/toplevel.inc and the block benches carry those loads.

## A planted fault that the bench first missed

The fault of signoff/deglitch.toml gates XCLAMPV from LOSTM in place of LOST, so the clamp holds CF empty while V0P6 is up. The presence bench voids such a run and withheld presence_v, but its `meas` printed `presence_v = 0.2605` on its own, and signoff read that line, so presence_level was met at tt with the fault in. The bench now measures into lost_rise_v and prints presence_v only once its checks pass. signoff then reports no value, and the fault is caught by presence_level.
