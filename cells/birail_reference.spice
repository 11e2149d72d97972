* birail_reference: subthreshold beta-multiplier bias with READY

.subckt birail_reference V1P2 VSS VBP READY

* pmos mirror
XMP1 VC  VBP V1P2 V1P2 sg13_lv_pmos w=1u l=4u ng=1 $ unit source, 1:1 with MP2
XMP2 VBP VBP V1P2 V1P2 sg13_lv_pmos w=1u l=4u ng=1 $ VBP diode, exactly the unit source

* nmos pair 1:4
XMN1  VBN VBN VSS VSS sg13_lv_nmos w=3u l=3u ng=1 $ W/L 1 keeps the pair in weak inversion, 9 um2 for matching
XMN2A ND  VBN NR  VSS sg13_lv_nmos w=3u l=3u ng=1 $ four copies of MN1 set ln(4)
XMN2B ND  VBN NR  VSS sg13_lv_nmos w=3u l=3u ng=1
XMN2C ND  VBN NR  VSS sg13_lv_nmos w=3u l=3u ng=1
XMN2D ND  VBN NR  VSS sg13_lv_nmos w=3u l=3u ng=1

* cascodes
* MC2 is deliberately the same size as the MC1 diode rather than four
* copies, so MN2 runs at a Vds about IR below that of MN1. At ff and 70 C
* VBN falls to a few Vt, the smaller Vds trims the 1:4 ratio, and the
* fast-corner current drops by about 15 % against 3 % at tt. With 1:4
* cascodes the fast corner lands near 35 nA, outside the window.
XMC1 VC  VC VBN VSS sg13_lv_nmos w=1u l=1u ng=1 $ cascode bias diode
XMC2 VBP VC ND  VSS sg13_lv_nmos w=1u l=1u ng=1 $ shields MN2 from VBP, same size as MC1

* degeneration, about 2.05 Mohm
XR1 NR  NR1 VSS rhigh w=0.5u l=317u $ 317/0.42 squares each, sets 18.8 nA at tt
XR2 NR1 VSS VSS rhigh w=0.5u l=317u

* vbp decoupling
XCBP V1P2 VBP cap_cmim w=25.8u l=25.8u $ 1 pF, holds Vsg through ripple and dropouts

* start-up sense leg
XMS1  SENSE VBP V1P2 V1P2 sg13_lv_pmos w=1u l=4u ng=1  $ unit mirror of the branch current
XMS2A SENSE VBN PD1  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 $ 30 um stack, about 1/50 of MN1
XMS2B PD1   VBN PD2  VSS  sg13_lv_nmos w=0.15u l=10u ng=1
XMS2C PD2   VBN VSS  VSS  sg13_lv_nmos w=0.15u l=10u ng=1
XCS   SENSE VSS cap_cmim w=5u l=5u $ 37 fF, holds SENSE low against fast V1P2 edges

* start-up kick
XMS3 VBP NRDY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ short channel for the lowest off leakage

* ready buffer
XMI1P NRDY  SENSE V1P2 V1P2 sg13_lv_pmos w=0.5u l=0.13u ng=1 $ strong pmos raises the threshold
XMI1N NRDY  SENSE VSS  VSS  sg13_lv_nmos w=0.15u l=1u ng=1
XMI2P READY NRDY  V1P2 V1P2 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives about 5 fF
XMI2N READY NRDY  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ready discharge in a dropout
* When V1P2 collapses, the VBP decoupling cap pulls VBP below ground and
* this PMOS drains READY into the dead rail instead of leaving it floating.
* It carries nothing while READY is high and is far weaker than MI2N
* during the start-up kick.
XMR READY VBP V1P2 V1P2 sg13_lv_pmos w=0.15u l=4u ng=1 $ weak, long channel

.ends birail_reference
