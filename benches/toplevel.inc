* birail top-level wire loads: nets between the blocks of the instance xdut
* Each is the drawn top level's share of the net, rounded up to 1 fF: the net's capacitance in the
* extraction of the whole macro less that of the same net in the blocks' own extractions.
* signoff/birail.toml sets toplevel_wires=1, since its decks hold the top level as a schematic.
* signoff/macro.toml sets it to 0, because the extracted top level carries its own wiring.

cwire_det_ok xdut.det_ok 0 {6f*toplevel_wires}
cwire_vbp xdut.vbp 0 {18f*toplevel_wires}
cwire_tap xdut.tap 0 {6f*toplevel_wires}
cwire_cmp_out xdut.cmp_out 0 {8f*toplevel_wires}
cwire_ready xdut.ready 0 {8f*toplevel_wires}
cwire_bod_ok xdut.bod_ok 0 {3f*toplevel_wires}
cwire_arm xdut.arm 0 {3f*toplevel_wires}
