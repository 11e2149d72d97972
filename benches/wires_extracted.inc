* top level extracted, so the estimates of benches/toplevel.inc are off
.param toplevel_wires=0
