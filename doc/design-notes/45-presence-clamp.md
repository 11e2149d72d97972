# A V0P6 collapse shorter than the deglitch delay gave no reset

Seen on the whole macro's flat extraction (`signoff extract signoff/macro.toml` of 6a8a7ed) at fast. With V1P2 up, V0P6 fell from 0.66 V to 0 in 1, 2 or 4 µs, stayed at 0 for 1 µs and came back in 1 µs, and RESETN / V1P2 stayed at 0.99999. V0P6 was below the trip for 2.5 to 5 µs, less than the 6.2 µs deglitch delay at fast, so the brown-out path took the collapse for a dip, and the detector did not re-arm. At tt and slow the detector did re-arm, and RESETN fell at the end of the fall and rose 0.6 µs after V0P6 returned, a runt of 1.4 to 1.8 µs. That re-arm was never designed in. It depends on the charge left on NX, which floats after release, and on how fast V0P6 falls.

The release bench now ends with three such collapses, 0.1, 1 and 4 µs falls each with 1 µs at 0 and 1 µs back up, 70 µs apart from 2.25 ms. Run on the schematic blocks of 6a8a7ed at fast (`signoff sim` of the release bench on a scratch configuration of the schematics, 2026-12-25), every collapse pulled RESETN low through the detector's re-arm, and RESETN came back above 90 % of V1P2 0.58 µs before V0P6 was back at 99 % of its level, so collapse_hold would read −0.58 µs against at least 2 µs.

## Fix

A presence clamp in the deglitch block. MV, six stacks of two sg13_lv NMOS of 0.9/0.13 µm with their gates on V0P6 (1.40 µm² of gate), pulls LOSTB down against MPL, a PMOS on VBP of the reference's unit size (1/4 µm) that sources one reference branch, about 20 nA at tt. Two inverters take LOSTB to LOST, and XCLAMPV, the READY clamp's size, empties CF while LOST is high. The first inverter switches low (a 0.15/0.5 µm PMOS against a 0.6/0.13 µm NMOS), so LOST follows LOSTB early in a fall. The block gains the ports V0P6 and VBP.

The presence level is where MV's current equals MPL's. Longer MV devices were not used, because the "V0P6 collapse" section of the birail architecture gives 2.6 nA at VGS = 0 for a 0.3/1 µm sg13_lv NMOS at ff and 70 °C. The gate area for matching therefore comes from stacks of short devices. The level must stay above 0.10 V, so that a collapse is caught before V0P6 reaches 0, and below 0.44 V, clear of the lowest dips the macro must ride out (10 mV below the falling trip at code 0, about 0.458 V).

## First sizing: too slow once drawn

The first clamp had MV as three stacks of four of the same devices and MPL at 0.5/8 µm, a quarter of a branch (about 5 nA). Its presence level on the schematic (the presence bench, a DC sweep of V0P6 from 0.6 V down with LOST read at half of V1P2; `signoff sim` on scratch configurations of the deglitch schematic, 2026-12-25) was 0.261 V at tt, 0.356 V at slow and 0.164 V at fast, 0.371 V and 0.141 V at the two passive crossings, with 5 mV of σ over 20 mismatch samples. An earlier try with two stacks of six gave 0.293, 0.382 and 0.200 V and was dropped for its margin at slow. On the schematic blocks every collapse row was met.

The clean-clone CI run of 78bc815 (2026-12-25), with every block extracted, missed collapse_hold at tt (−0.385 µs) and at slow (−0.304 µs). On the 0.1 µs fall RESETN fell through the detector's re-arm and rose again while V0P6 came back, since the clamp never fired. A copy of the release bench that saved the clamp's nodes at tt showed why. The fall coupled LOSTB down to −66 mV, and MPL then charged it at 0.36 V/µs, so it peaked at 0.466 V, short of the first inverter's threshold, before V0P6 returned. LOSTB carries 9.7 fF of extracted wiring beside 3 to 4 fF of device capacitance, so 5 nA needs well over a microsecond.

MV is now six stacks of two, with the same twelve devices and gate area, which makes it four times stronger at the same gate voltage. MPL then carries four times the current, a whole branch, for about the same presence level:

| presence level | tt | slow | fast | ss, bcs, 0 °C | ff, wcs, 70 °C | 20 mismatch samples at slow and fast |
|---|---|---|---|---|---|---|
| three stacks of four, 5 nA | 0.261 V | 0.356 V | 0.164 V | 0.371 V | 0.141 V | 0.157 to 0.366 V |
| six stacks of two, 20 nA | 0.250 V | 0.348 V | 0.149 V | 0.364 V | 0.125 V | 0.143 to 0.356 V |

The crossings are schematic runs (`python3 benches/crossings.py --one`), and the other columns of the second row come from `signoff run signoff/deglitch.toml` on the extracted deglitch, which gave the same figures as the schematic at slow and fast. The lower end at ff, wcs and 70 °C comes down by 16 mV, because two-device stacks leak more with V0P6 at 0. With 20 mismatch samples there it reached 0.119 V, 19 mV above the limit, and 0.375 V at ss, bcs and 0 °C. On the extracted blocks (`signoff sim signoff/birail.toml release`, 2026-12-25) every collapse row was then met at tt, slow and fast, with collapse_hold at least 7.99 µs. At slow LOST rose 0.96 µs after the 0.1 µs fall began, with V0P6 at 0, about 0.75 µs before V0P6 came back above the presence level. The clamp thus needs about a microsecond below the presence level at slow, and a collapse much shorter than that is left to the detector and the filter.

The layout puts the twelve MV devices on one strip of diffusion, every other stack reversed, so that they match and their inner nodes need no channel tracks. Five new nets (V0P6, VBP, LOSTB, LOSTM, LOST) add 3.5 µm to the deglitch's channel, and the macro grows from 145.4 by 134.1 µm to 145.4 by 137.6 µm (0.0200 mm²). The top level's share of VBP grew from 8 to 18 fF with the run down to the deglitch, and BOD_OK and ARM from 2 to 3 fF, so benches/toplevel.inc and the block benches carry those loads.

## A trim die whose guesses did not converge

The same CI run lost one trim run of 480 (tt, 0 °C, 1.32 V, sample 37). The operating point of its guesses at V0P6 = 0.557 V failed Newton, gmin stepping, source stepping and the transient fallback. Run again by hand on that die's deck, it also failed at 0.547 V, and converged at 0.567 V, or at 0.557 V without the clamp's three nodesets. The guesses are now taken once more from 10 mV higher when the first try fails, as a refused sweep is, and the trim bench prints retried_guesses. With the resized clamp all 40 dies at tt, 0 °C and 1.32 V passed without a retry (`signoff sim signoff/birail.toml trim --corner tt --at vdd=1.32 --at temp=0`, 2026-12-25).

## A planted fault that the bench first missed

The fault of signoff/deglitch.toml gates XCLAMPV from LOSTM in place of LOST, so the clamp holds CF empty while V0P6 is up. The presence bench voids such a run and withheld presence_v, but its `meas` printed `presence_v = 0.2605` on its own, and signoff read that line, so presence_level was met at tt with the fault in. The bench now measures into lost_rise_v and prints presence_v only once its checks pass. signoff then reports no value, and the fault is caught by presence_level.

## What the clamp changed elsewhere

Before is the clean-clone CI run of bd5a1fd and after that of 2b4fad6 (2026-12-25), both with every block extracted in signoff/birail.toml:

| figure | limit | before, tt / slow / fast | after, tt / slow / fast |
|---|---|---|---|
| quiescent current, tt | ≤ 0.4 µA | 0.170 µA | 0.189 µA (113.0 nA from V1P2, 75.7 nA from V0P6) |
| release, V0P6 settled to RESETN high | ≤ 200 µs | 15.4 / 23.6 / 8.1 µs | 15.41 / 23.65 / 8.13 µs |
| rejection_ripple, least RESETN / V1P2 | ≥ 0.9 | 0.9995 / 0.9992 / 0.9996 | 0.9995 / 0.9992 / 0.9996 |
| rejection_assert | ≤ 30 µs | 13.8 / 19.65 / 8.8 µs | 13.84 / 19.74 / 8.82 µs |

MPL's branch shows up in the quiescent current from V1P2 and nowhere else. MV's gates are the only new load on V0P6, and the rejection figures moved by less than 0.1 µs. The assert at slow came 0.09 µs later, which was not traced further. The CPU of signoff/birail.toml went from 115.2 to 137.8 core-minutes between those two runs. Part of that is the machine, since the next clean-clone run, of 2739a06, took 445 s in chain against 712 s with the same netlists. Run side by side on the trees of 6a8a7ed and 2b4fad6, held_1ms without mismatch took 5.65 and 6.88 s of analysis at tt and 8.15 and 9.76 s at slow, so the clamp makes each transient of the macro about a fifth slower.
