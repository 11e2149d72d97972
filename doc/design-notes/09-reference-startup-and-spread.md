# Reference start-up locked on, and the current spread over corners

Seen in the reference-only runs:
- The first start-up kick (a PMOS injecting into VBN, with the sense pull-down gated by VBN) locked on at 5.4 µA: the injection strengthened the pull-down, which kept SENSE low. Fix: an NMOS pulls VBP low instead, so both sides of the sense leg follow the loop.
- The fast-to-slow current ratio was 2.92 against the 2.67 that 12 to 32 nA allows, because the lv NMOS subthreshold current rises about 70 % from Vds 0.2 to 1.0 V even at L = 2 µm. Cascodes brought it to 2.60 to 2.67; a cascode of the same size as its diode partner (so the 1:4 pair runs at a smaller Vds at fast) and the pair at 3/3 µm brought it to 2.37, with tt set to 18.8 nA to balance the margins.
- The start-up branch drew 3.5 nA at tt and 8 nA at fast with one 0.15/10 µm pull-down. Fix: a stack of three.
- READY floated at 0.12 to 0.18 V during dropouts. Fix: MR, a weak PMOS from READY to V1P2 gated by VBP, which pulls READY low as soon as V1P2 falls.
