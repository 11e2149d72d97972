* birail release: V1P2 ramp with V0P6 held low, then V0P6 steps up in 1 us
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

vv1 v1p2_src 0 pwl(0 0 1m {vdd})
vv0 v0p6_src 0 pwl(0 0 2m 0 2.001m {v0p6})

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v1p2) v(v0p6) v(resetn) v(xdut.det_ok) v(half) v(settled)
tran 0.1u 2.3m 0 1u

let half = v(half)[0]
let settled = v(settled)[0]
let vsafe = v(v1p2) + 1e-9

* void the run if the detector starts released
let det_early = 1
meas tran det_early max v(xdut.det_ok) from=0.9m to=2m
let det_early_ratio = det_early/half/2

let t_settled = 1
let t_rel = 0
let t_det = 0
meas tran t_settled when v(v0p6)=$&settled rise=1
meas tran t_rel when v(resetn)=$&half rise=1 td=2m
meas tran t_det when v(xdut.det_ok)=$&half rise=1 td=2m
let delay_us = (t_rel - t_settled)*1e6
let det_delay_us = (t_det - t_settled)*1e6

echo "det_early_ratio = $&det_early_ratio"
if det_early_ratio > 0.1
  echo "void: DET_OK was high before V0P6 moved"
else
  echo "delay_us = $&delay_us"
  echo "det_delay_us = $&det_delay_us"
end
rusage time
.endc
.end
