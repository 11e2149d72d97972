* birail V0P6 first: V0P6 at its level before V1P2 starts, then V1P2 ramped in 1 ms
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

* V0P6 up from the start; V1P2 from 10 us to vdd in 1 ms
vv1 v1p2_src 0 pwl(0 0 10u 0 1.01m {vdd})
vv0 v0p6_src 0 {v0p6}

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v1p2) v(resetn) v(half)
tran 1u 1.2m 0 1u

let half = v(half)[0]
let vsafe = v(v1p2) + 1e-9
let rr = v(resetn)/vsafe

* V1P2 where RESETN rises through half the final supply, and RESETN / V1P2 as V1P2 passes 0.8 V
let v1p2_at_release_v = 2
meas tran v1p2_at_release_v find v(v1p2) when v(resetn)=$&half rise=1
let t_08 = 1
meas tran t_08 when v(v1p2)=0.8 rise=1
let ratio_at_08v = 0
meas tran ratio_at_08v find rr at=$&t_08
* RESETN / V1P2 at the end, 0.19 ms after V1P2 reached its level
let resetn_end = 0
let v1p2_end = 1
meas tran resetn_end find v(resetn) at=1.2m
meas tran v1p2_end find v(v1p2) at=1.2m
let resetn_end_ratio = resetn_end/v1p2_end

echo "v1p2_at_release_v = $&v1p2_at_release_v"
echo "ratio_at_08v = $&ratio_at_08v"
echo "resetn_end_ratio = $&resetn_end_ratio"
rusage time
.endc
.end
