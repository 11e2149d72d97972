# PMOS farther than 20 µm from an n-well tie

The detector's V1P2 well holds xmp4, xmp2, xmp5 and xmp3 (channels of 2 µm and 5 µm) followed by the output buffer's xmp6 and xmp7. In the first cut it had one ntap1, at its left end. The first DRC run (`signoff run signoff/detector.toml --only drc,lvs`, 2026-12-25) reported LU.a (every part of P+ Activ in an n-well within 20 µm of an n-well tie) three times, at x = 45.1, 46.9 and 48.7 µm. Those are P+ areas at the right end of the well, more than 20 µm from the tie.

A second ntap1, wired to V1P2 through its own column like the first, now closes the well at its right end. With it every P+ area of the well is within about 13 µm of a tie, and the next run reported no LU.a error. The well of xmp1 is 4.4 µm long and has its tie beside the device, so it needed no change.
