* top level as a schematic, with the wire loads of benches/toplevel.inc
.param toplevel_wires=1
