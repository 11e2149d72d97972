* birail detector_held: the detector alone, V1P2 ramp of 1 ms with V0P6 held low
.include ../cells/birail_detector.spice
.include ../cells/birail_output.spice

.param tramp=1m

* supplies as the PMU gives them: V1P2 through 10 ohm into the decoupling, V0P6 held through 1 kohm
vv1 v1p2_src 0 pwl(0 0 {tramp} {vdd})
rv1 v1p2_src v1p2 10
cv1 v1p2 0 2.3n
vv0 v0p6_src 0 0
rv0 v0p6_src v0p6 1k
cv0 v0p6 0 2n

xdut v1p2 v0p6 0 det_ok birail_detector

* DET_OK load: the output NAND3 input and the top level's wiring
* BOD_OK is low and ARM high, as in the macro while V0P6 is held.
xload v1p2 0 det_ok 0 v1p2 resetn birail_output
cwire_det_ok det_ok 0 6f

.control
save v(v1p2) v(v0p6) v(det_ok) v(xdut.nx)
tran 1u 11m 0 20u

let tramp = 1m
let tstep = 11m
let vsafe = v(v1p2) + 1e-9
let dr = v(det_ok)/vsafe

let t_on = 1
meas tran t_on when v(v1p2)=0.8 rise=1
let det_max_ratio = 1
meas tran det_max_ratio max dr from=$&t_on to=$&tstep
let nx_min_v = 0
meas tran nx_min_v min v(xdut.nx) from=$&tramp to=$&tstep

* current that the detector pushes into the held V0P6 rail, last 5 ms of the hold
let t_late = tstep - 5m
let v0p6_hold = 1
meas tran v0p6_hold avg v(v0p6) from=$&t_late to=$&tstep
let v0p6_hold_na = v0p6_hold/1k*1e9

echo "det_max_ratio = $&det_max_ratio"
echo "nx_min_v = $&nx_min_v"
echo "v0p6_hold_na = $&v0p6_hold_na"
rusage time
.endc
.end
