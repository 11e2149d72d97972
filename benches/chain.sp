* birail chain: power-up, release, brown-out, V1P2 dropouts and power-down
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

.param t0up={2m + v0p6*1m}

* V1P2 ramps in 1 ms, then drops out for 1, 3 and 10 us at 3.4, 3.7 and 4.0 ms
vv1 v1p2_src 0 pwl(0 0 1m {vdd}
+ 3.4m {vdd} 3.4001m 0 3.401m 0 3.4015m {vdd}
+ 3.7m {vdd} 3.7001m 0 3.703m 0 3.7035m {vdd}
+ 4.0m {vdd} 4.0001m 0 4.010m 0 4.0105m {vdd})

* V0P6 rises at 1 mV/us from 2 ms, dips to 0.44 V for 100 us, sags to 0.46 V with each dropout, then goes off
vv0 v0p6_src 0 pwl(0 0 2m 0 {t0up} {v0p6}
+ 3.0m {v0p6} 3.001m 0.44 3.1m 0.44 3.101m {v0p6}
+ 3.4m {v0p6} 3.401m 0.46 3.5m 0.46 3.501m {v0p6}
+ 3.7m {v0p6} 3.701m 0.46 3.8m 0.46 3.801m {v0p6}
+ 4.0m {v0p6} 4.001m 0.46 4.1m 0.46 4.101m {v0p6}
+ 4.3m {v0p6} 4.31m 0)

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v1p2) v(v0p6) v(resetn) v(xdut.det_ok) v(xdut.bod_ok) v(half) v(settled)
tran 0.2u 4.4m 0 1u

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(v1p2) v(v0p6) v(xdut.det_ok) v(xdut.bod_ok) v(resetn)

let half = v(half)[0]
let settled = v(settled)[0]
let vsafe = v(v1p2) + 1e-9
let rr = v(resetn)/vsafe
let dr = v(xdut.det_ok)/vsafe
let br = v(xdut.bod_ok)/vsafe
let errors = 0

* held while V0P6 is absent
let t_on = 1
meas tran t_on when v(v1p2)=0.8 rise=1
let held_resetn = 1
let held_det = 1
let held_bod = 1
meas tran held_resetn max rr from=$&t_on to=2m
meas tran held_det max dr from=$&t_on to=2m
meas tran held_bod max br from=$&t_on to=2m
if held_resetn > 0.1
  let errors = errors + 1
  echo "check failed: RESETN not held before V0P6"
end
if held_det > 0.1
  let errors = errors + 1
  echo "check failed: DET_OK not held before V0P6"
end
if held_bod > 0.1
  let errors = errors + 1
  echo "check failed: BOD_OK not held before V0P6"
end

* release on the 1 mV/us ramp
let t_det = 1
let t_rel = 1
let t_settled = 0
meas tran t_det when v(xdut.det_ok)=$&half rise=1 td=2m
meas tran t_rel when v(resetn)=$&half rise=1 td=2m
meas tran t_settled when v(v0p6)=$&settled rise=1 td=2m
let det_release_v = 1
meas tran det_release_v find v(v0p6) at=$&t_det
if t_det > t_rel
  let errors = errors + 1
  echo "check failed: RESETN rose before DET_OK"
end
if t_rel - t_settled > 200u
  let errors = errors + 1
  echo "check failed: no release within 200 us of V0P6 settling"
end
let t_held_from = t_rel + 5u
let up_min = 0
meas tran up_min min rr from=$&t_held_from to=3m
if up_min < 0.9
  let errors = errors + 1
  echo "check failed: RESETN not held high after release"
end

* brown-out to 0.44 V at 3.0 ms
let t_assert = 1
let tenth = half/5
meas tran t_assert when v(resetn)=$&tenth fall=1 td=3m
let bod_assert_us = (t_assert - 3m)*1e6
if bod_assert_us > 30
  let errors = errors + 1
  echo "check failed: no assert within 30 us of the dip"
end
if bod_assert_us < 0
  let errors = errors + 1
  echo "check failed: RESETN fell before the dip"
end
let back_dip = 0
meas tran back_dip find rr at=3.35m
if back_dip < 0.9
  let errors = errors + 1
  echo "check failed: no release after the dip"
end

* V1P2 dropouts with V0P6 at 0.46 V
let k = 0
foreach start 3.4m 3.7m 4.0m
  let k = k + 1
  let rise_count = k + 1
  let t_back = 1
  meas tran t_back when v(v1p2)=0.8 rise=$&rise_count
  let t_sag_end = $start + 100u
  let drop_max = 1
  meas tran drop_max max rr from=$&t_back to=$&t_sag_end
  if drop_max > 0.1
    let errors = errors + 1
    echo "check failed: RESETN rose after the dropout at $start"
  end
  if t_back > t_sag_end
    let errors = errors + 1
    echo "check failed: V1P2 did not return after the dropout at $start"
  end
  let t_after = $start + 290u
  let back_drop = 0
  meas tran back_drop find rr at=$&t_after
  if back_drop < 0.9
    let errors = errors + 1
    echo "check failed: no release after the dropout at $start"
  end
end

* V0P6 off
let off_max = 1
meas tran off_max max rr from=4.35m to=4.4m
if off_max > 0.1
  let errors = errors + 1
  echo "check failed: RESETN not low with V0P6 off"
end

echo "errors = $&errors"
echo "det_release_v = $&det_release_v"
echo "bod_assert_us = $&bod_assert_us"
rusage time
.endc
.end
