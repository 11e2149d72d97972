* birail_deglitch: R-C low-pass into a Schmitt trigger, gated by READY and by V0P6's presence
.subckt birail_deglitch V1P2 VSS IN READY BOD_OK ARM V0P6 VBP

* filter, tau about 10 us at tt
* 4 x 919 squares at w - 0.08 um = 0.42 um: 5.0 Mohm at 1360 ohm/sq
xr1 IN r1 VSS rhigh w=0.5u l=386u
xr2 r1 r2 VSS rhigh w=0.5u l=386u
xr3 r2 r3 VSS rhigh w=0.5u l=386u
xr4 r3 cf VSS rhigh w=0.5u l=386u
* 1332 um2 at 1.5 fF/um2: 2.0 pF
xcf cf VSS cap_cmim w=36.5u l=36.5u

* READY low: the capacitor is held empty, so every V1P2 start gives a whole delay
* The reference restarts within 50 ns of a short V1P2 dropout, before the clamp could empty cf,
* so READY reaches the clamp through about 0.25 us of R-C. ARM also gates RESETN, since BOD_OK
* and DET_OK keep stale charge through a dropout.
* 476 squares at 0.42 um: 650 kohm; 380 fF
xrdly READY ARM VSS rhigh w=0.5u l=200u
xcdly ARM VSS cap_cmim w=16u l=16u
xrin readyb ARM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrip readyb ARM V1P2 V1P2 sg13_lv_pmos w=0.6u l=0.13u
* 1 um empties 2 pF in about 30 ns; L = 0.13 um keeps its off-leakage at cf small
xclamp cf readyb VSS VSS sg13_lv_nmos w=1u l=0.13u

* presence clamp: LOST empties cf whenever V0P6 has collapsed below about 0.3 V
* MV sinks far more than MPL while V0P6 is up. Its 1.4 um2 of gate comes from stacks of two
* 0.13 um devices, because longer sg13_lv NMOS leak nA at ff and 70 C. The short stacks let MPL
* carry a whole reference branch at the same presence level, so LOSTB, about 15 fF with its
* wiring, rises within a microsecond of a collapse even at slow.
xmva1 lostb V0P6 mva VSS sg13_lv_nmos w=0.9u l=0.13u
xmva2 mva V0P6 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xmvb1 lostb V0P6 mvb VSS sg13_lv_nmos w=0.9u l=0.13u
xmvb2 mvb V0P6 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xmvc1 lostb V0P6 mvc VSS sg13_lv_nmos w=0.9u l=0.13u
xmvc2 mvc V0P6 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xmvd1 lostb V0P6 mvd VSS sg13_lv_nmos w=0.9u l=0.13u
xmvd2 mvd V0P6 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xmve1 lostb V0P6 mve VSS sg13_lv_nmos w=0.9u l=0.13u
xmve2 mve V0P6 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
xmvf1 lostb V0P6 mvf VSS sg13_lv_nmos w=0.9u l=0.13u
xmvf2 mvf V0P6 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
* the reference's unit source: one branch current, about 20 nA at tt
xmpl lostb VBP V1P2 V1P2 sg13_lv_pmos w=1u l=4u
* the first inverter switches low, so LOST follows LOSTB early on a collapse
xlip lostm lostb V1P2 V1P2 sg13_lv_pmos w=0.15u l=0.5u
xlin lostm lostb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xlop lost lostm V1P2 V1P2 sg13_lv_pmos w=0.6u l=0.13u
xlon lost lostm VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* the READY clamp's size
xclampv cf lost VSS VSS sg13_lv_nmos w=1u l=0.13u

* Schmitt trigger, inverting
* L = 0.5 um PMOS limit the crowbar current while cf crawls through the window; NMOS stay
* at 0.13 um, since longer sg13_lv NMOS leak more
xsp1 sp cf V1P2 V1P2 sg13_lv_pmos w=0.5u l=0.5u
xsp2 sb cf sp V1P2 sg13_lv_pmos w=0.5u l=0.5u
* weak feedback devices set the window, 0.47 to 0.78 V at tt
xsp3 sp sb VSS V1P2 sg13_lv_pmos w=0.3u l=0.5u
xsn1 sn cf VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsn2 sb cf sn VSS sg13_lv_nmos w=0.3u l=0.13u
xsn3 sn sb V1P2 VSS sg13_lv_nmos w=0.15u l=0.13u

* BOD_OK = not sb and READY
xgp1 gp readyb V1P2 V1P2 sg13_lv_pmos w=0.6u l=0.13u
xgp2 BOD_OK sb gp V1P2 sg13_lv_pmos w=0.6u l=0.13u
xgn1 BOD_OK readyb VSS VSS sg13_lv_nmos w=1u l=0.13u
xgn2 BOD_OK sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends birail_deglitch
