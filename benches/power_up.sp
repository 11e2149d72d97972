* birail power_up: plain power-up transient, as a chip-level simulation would run the macro
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

vv1 v1p2_src 0 pwl(0 0 1m {vdd})
vv0 v0p6_src 0 pwl(0 0 1.5m 0 1.6m {v0p6})

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v1p2) v(resetn) v(half)
tran 1u 2m 0 1u

let half = v(half)[0]
* release timed from the start of the V0P6 ramp
let t_rel = 0
meas tran t_rel when v(resetn)=$&half rise=1 td=1.5m
let release_us = (t_rel - 1.5m)*1e6
let resetn_end = 0
let v1p2_end = 1
meas tran resetn_end find v(resetn) at=2m
meas tran v1p2_end find v(v1p2) at=2m
let resetn_end_ratio = resetn_end/v1p2_end

echo "release_us = $&release_us"
echo "resetn_end_ratio = $&resetn_end_ratio"
rusage time
.endc
.end
