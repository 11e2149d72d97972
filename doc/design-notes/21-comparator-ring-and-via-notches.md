# Metal notches at the tie-ring corners and the capacitor tab

Seen in the same first DRC run as design note 20: four M1.b errors at the corners of the substrate-tie ring and one M2.b, M3.b and M4.b error each at the via stack that ties the capacitor's bottom plate to the ring.

Cause: the ring is four ptap1 strips, and each strip's Metal1 stops 0.08 to 0.15 µm short of its active, so the strips' metal left notches narrower than 0.18 µm where two strips meet. Under the capacitor tab we had placed two Metal1-to-Metal5 stacks 0.5 µm apart, whose 0.38 µm pads left a 0.12 µm gap on every metal in between.

Fix: a continuous Metal1 frame 0.84 µm wide is drawn over the four strips, and the tab has one via stack, which is plenty for a plate that carries only leakage. The ring frame is the only Metal1 wider than 0.3 µm over a run above 1 µm, and the nearest other net (the via pads of the na trunk) is 0.79 µm from it, against the 0.22 µm that M1.e asks for. The capacitor's Metal5 bottom plate is the only metal wider than 10 µm, and the INP landing pad beside it keeps 0.8 µm against the 0.6 µm of Mx.f.
