# Deglitch resistor pitch and the gap between its MIMs

The deglitch's filter and READY-delay resistors are 45 straight rhigh segments under the two MIMs. The pitch is not set by the PCell's own outline: the salicide blocks of neighbouring segments must stand 0.42 µm apart (Sal.b), and abutted segments fail the kit's DRC as well, because their implants and EXTBlock leave notches.

Fix: a segment pitch of 1.32 µm, which keeps neighbouring salicide blocks 0.42 µm apart. DRC of the drawn deglitch passes (`signoff run signoff/deglitch.toml`, 2026-12-25).

CF and CDLY share one grounded Metal5 plate. CF's TopMetal1 overhangs its MIM slightly, so the gap between the two capacitors was set by TopMetal1 spacing (TM1.b) rather than by the MIM rule. The resistors sit under the plate, which shields them from the top-level wiring above. The extraction puts about 6 fF between ARM and the filter node cf, which the deglitch_delay row includes because it runs on the extracted block.
