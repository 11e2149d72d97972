* birail_detector: rail-order latch, split-control level converter on V1P2

.subckt birail_detector V1P2 V0P6 VSS DET_OK

* coupled rail for the input inverter
* The bottom plate of xccouple goes on V1P2, so its substrate parasitic loads the rail and not NX.
xccouple nx V1P2 cap_cmim w=6u l=6u $ 54 fF, keeps 49 fF at cmim wcs, above the 32 fF floor
xmpg V1P2 ny nx VSS sg13_lv_nmos w=0.3u l=1u $ long L has the lower Vth here, so NX holds near NY

* input inverter
* The well of xmp1 must sit on NX. A well on V0P6 would clamp NX and feed V1P2 into V0P6.
xmp1 inb V0P6 nx nx sg13_lv_pmos w=0.15u l=1u $ weak, so xmn1 takes INB low early in the V0P6 ramp
xmn1 inb V0P6 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ L=0.5u for drive at low V0P6

* latch pull-downs
xmn2 nz inb VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ L=0.5u for the lower Vth, so it acts while INB is still low
xmn3 ny V0P6 VSS VSS sg13_lv_nmos w=1u l=0.5u $ overpowers the NY pull-up near 0.35 V at ss

* split-control pull-ups
* NY side is the stronger one, so slow ramps settle with NY high. xmp4 weakens it as V0P6 rises
* and xmp5 weakens the NZ side while INB is high.
xmp4 ny_split V0P6 V1P2 V1P2 sg13_lv_pmos w=0.3u l=2u $ reset skew against xmn3 leakage at ff
xmp2 ny nz ny_split V1P2 sg13_lv_pmos w=0.3u l=2u $ same as xmp4
xmp5 nz_split inb V1P2 V1P2 sg13_lv_pmos w=0.15u l=5u $ weak side of the skew
xmp3 nz ny nz_split V1P2 sg13_lv_pmos w=0.15u l=5u $ same as xmp5

* output buffer
xmp6 okb nz V1P2 V1P2 sg13_lv_pmos w=0.3u l=0.13u $ minimum load on NZ
xmn6 okb nz VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xmp7 DET_OK okb V1P2 V1P2 sg13_lv_pmos w=0.6u l=0.13u $ one NAND3 input plus wiring, about 5 fF
xmn7 DET_OK okb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half of xmp7

.ends birail_detector
