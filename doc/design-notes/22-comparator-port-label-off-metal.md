# INN port label placed beside its wire

Seen in the first LVS run of the drawn comparator (`signoff run signoff/comparator.toml --only drc,lvs`, 2026-12-25): "port INN lacks 1 sg13_lv_pmos gate", an unmatched layout net with one pmos gate in the lower row of the quad, and a Pin.f_M2 error at the label.

Cause: the INN pin box and text were placed at x = 8 µm, left of the point where the INN line in the channel of the quad begins (11 µm). The pin became a separate Metal2 island named INN, and the gates on the real INN line lost their port.

Fix: the label moved onto the INN line. The next run gave an LVS match (85 devices and 6 ports) with no Pin errors.
