# Comparator hysteresis collapsed at fast with long-channel loads

Seen in the comparator-only DC sweeps: with diode and cross-coupled NMOS loads of L = 4 to 8 µm, the input hysteresis was 9.75 mV at tt for a 1.33 width ratio and fell to 0 at ff and 70 °C.

Cause: the long sg13_lv NMOS has a low threshold (reverse short-channel behaviour), so the loads ran with a gate-source voltage near 0.1 V and the latch loop lost its gain.

Fix: each load is a series stack of sixteen minimum-length devices (two eight-device stacks, now birail_comparator_diode8, birail_comparator_cross8 and birail_comparator_gain8 with literal widths), which keeps Vgs near 0.25 V at ff and 70 °C. Eight-device stacks still gave 12.75 mV at fast with a 12 nA bias; sixteen give 15.75 to 19.75 mV input-referred over corners and bias.
