* birail release_100ms: V1P2 ramp of 100 ms with V0P6 held low for 10 ms, then V0P6 released
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

* the PMU holds V0P6 through its 1 kohm pull-down
.param r0src=1k
.param tramp=100m tstep={100m + 10m}

vv1 v1p2_src 0 pwl(0 0 {tramp} {vdd})
vv0 v0p6_src 0 pwl(0 0 {tstep} 0 {tstep + 1u} {v0p6})

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v0p6) v(resetn) v(half) v(settled)
tran 1u 110.3m 0 50u

let half = v(half)[0]
let settled = v(settled)[0]
let tstep = 110m

* release once V0P6 is driven
let t_settled = 1
let t_rel = 0
meas tran t_settled when v(v0p6)=$&settled rise=1
meas tran t_rel when v(resetn)=$&half rise=1 td=$&tstep
let release_us = (t_rel - t_settled)*1e6

echo "release_us = $&release_us"
rusage time
.endc
.end
