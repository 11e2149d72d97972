* birail held_1ms: V1P2 ramp of 1 ms with V0P6 held low
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

* the PMU holds V0P6 through its 1 kohm pull-down
.param r0src=1k
.param tramp=1m

* The detector does not flip in this run, so the kit's default truncation tolerance serves here
* in place of the trtol=1 that its release needs (design note 47), with ngspice's default charge
* tolerance, and the step may grow to 100 us over the slow ramp and the hold (design note 52).
.option trtol=7 chgtol=1e-14

vv1 v1p2_src 0 pwl(0 0 {tramp} {vdd})
vv0 v0p6_src 0 0

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v1p2) v(v0p6) v(resetn) v(xdut.det_ok) v(xdut.xdet.nx) v(half)
tran 1u 11m 0 100u

let half = v(half)[0]
let tramp = 1m
let tstep = 11m
let vsafe = v(v1p2) + 1e-9
let rr = v(resetn)/vsafe
let dr = v(xdut.det_ok)/vsafe

let t_on = 1
meas tran t_on when v(v1p2)=0.8 rise=1
let resetn_max_ratio = 1
let det_max_ratio = 1
meas tran resetn_max_ratio max rr from=$&t_on to=$&tstep
meas tran det_max_ratio max dr from=$&t_on to=$&tstep
let nx_min_v = 0
meas tran nx_min_v min v(xdut.xdet.nx) from=$&tramp to=$&tstep

* current that the macro pushes into the held V0P6 rail, last 5 ms of the hold
let t_late = tstep - 5m
let v0p6_hold = 1
meas tran v0p6_hold avg v(v0p6) from=$&t_late to=$&tstep
let v0p6_hold_na = v0p6_hold/1k*1e9

echo "resetn_max_ratio = $&resetn_max_ratio"
echo "det_max_ratio = $&det_max_ratio"
echo "nx_min_v = $&nx_min_v"
echo "v0p6_hold_na = $&v0p6_hold_na"
rusage time
.endc
.end
