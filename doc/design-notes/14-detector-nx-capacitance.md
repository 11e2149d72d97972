# NX capacitance, extracted against the schematic estimate

NX is the supply node of the detector's input inverter. CCOUPLE (cap_cmim, 6 µm × 6 µm, 54 fF) couples it to V1P2, and MPG holds it near NY − Vthn while NY is high. The schematic gave NX one wire-load capacitor of 3 fF to VSS, which was also meant to cover the n-well of xmp1. The drawn detector drops that capacitor, so NX now carries only what Magic extracts.

## Extracted figures

From `signoff extract signoff/detector.toml` (2026-12-25, capacitance only), in build/extracted/birail_detector.spice. CCOUPLE comes out as the same cap_cmim, 6 µm × 6 µm, with its top plate on nx.

| NX to | capacitance |
|---|---|
| VSS | 2.08 fF |
| V1P2 | 1.83 fF |
| NY | 1.21 fF |
| V0P6 | 0.27 fF |
| OKB | 0.24 fF |
| INB | 0.16 fF |
| DET_OK | 0.05 fF |
| NZ | 0.02 fF |
| total wiring | 5.85 fF |

The extracted wiring is about twice the schematic's estimate. Most of it is the Metal2 track of nx in the routing channel and the Metal5 lead down from the top plate. The first cut placed CCOUPLE at the far end of the row, so the nx track ran the whole 50 µm channel and NX carried 12.8 fF, 4.6 fF of it to NY. We moved CCOUPLE above xmp1, which shortened the track to about 10 µm.

## The well of xmp1

Magic's SG13G2 extraction gives no NWell-to-substrate capacitance, so the n-well of xmp1, which sits on NX, is missing from the netlist. That well is 4.36 µm × 1.62 µm (7.06 µm², 11.96 µm of edge). The kit's models hold an NWell-to-substrate junction only inside its isolation-box diode (0.070 fF/µm² of area and 0.47 fF/µm of edge at zero bias). With those coefficients the well comes to about 6 fF at 0 V and somewhat less at the 1 V where NX sits during the hold. This is an estimate, since the isolation box is a deeper well than a plain one.

To see whether it matters, we added 6 fF from nx to VSS inside the extracted netlist and reran sample 1 of detector_held at each corner with ngspice on signoff's own run folder (2026-12-25, extracted).

| corner | det_max_ratio, as extracted | with 6 fF more | nx_min_v, as extracted | with 6 fF more |
|---|---|---|---|---|
| tt | 2.336e-7 | 2.336e-7 | 1.045 V | 1.043 V |
| slow | 9.59e-8 | 9.80e-8 | 0.909 V | 0.895 V |
| fast | 6.329e-6 | 6.330e-6 | 1.164 V | 1.164 V |

Against CCOUPLE the missing well and the larger wiring are small. NX moves by at most 15 mV and DET_OK stays below 1e-5 of V1P2, so no capacitor is added back to the extracted netlist.
