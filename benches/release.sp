* birail release: V1P2 ramp with V0P6 held low, then V0P6 steps up in 1 us, then three V0P6 collapses
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

* Each collapse falls to 0 in tfall, stays there 1 us and comes back in 1 us. The first starts
* 250 us after V0P6 arrives, so that a release anywhere within its 200 us limit is over by then.
.param tc1=2.25m tc2=2.32m tc3=2.39m tend=2.45m
.csparam tc1={tc1} tc2={tc2} tc3={tc3} tend={tend}
vv1 v1p2_src 0 pwl(0 0 1m {vdd})
vv0 v0p6_src 0 pwl(0 0 2m 0 2.001m {v0p6}
+ {tc1} {v0p6} {tc1 + 0.1u} 0 {tc1 + 1.1u} 0 {tc1 + 2.1u} {v0p6}
+ {tc2} {v0p6} {tc2 + 1u} 0 {tc2 + 2u} 0 {tc2 + 3u} {v0p6}
+ {tc3} {v0p6} {tc3 + 4u} 0 {tc3 + 5u} 0 {tc3 + 6u} {v0p6})

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v1p2) v(v0p6) v(resetn) v(xdut.det_ok) v(half) v(settled)
tran 0.1u $&tend 0 1u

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

* collapses: V0P6 leaving 99 % of its level to RESETN below 10 % of V1P2, and V0P6 back at
* that level to RESETN above 90 %, which is negative if RESETN rises before V0P6 is back
let tenth = half/5
let ninety = half*1.8
* the collapses' start times of vv0, and the end of the run
let starts = vector(4)
let starts[0] = tc1
let starts[1] = tc2
let starts[2] = tc3
let starts[3] = tend
let assert_us = vector(3)
let hold_us = vector(3)
let collapse_errors = 0
let k = 0
while k < 3
  let t_start = starts[k]
  let t_next = starts[k + 1]
  let r_start = 0
  let t_leave = 0
  let t_assert = 0
  let t_back = 1
  let t_high = 1
  meas tran r_start find v(resetn) at=$&t_start
  meas tran t_leave when v(v0p6)=$&settled fall=1 td=$&t_start
  meas tran t_assert when v(resetn)=$&tenth fall=1 td=$&t_start
  meas tran t_back when v(v0p6)=$&settled rise=1 td=$&t_start
  meas tran t_high when v(resetn)=$&ninety rise=1 td=$&t_start
  if r_start < ninety
    echo "void: RESETN low as collapse $&k starts"
    let collapse_errors = collapse_errors + 1
  end
  if t_assert <= t_leave | t_assert >= t_next
    echo "void: collapse $&k does not assert before the next one"
    let collapse_errors = collapse_errors + 1
  end
  if t_back >= t_next | t_high >= t_next
    echo "void: V0P6 or RESETN does not rise again before the next collapse"
    let collapse_errors = collapse_errors + 1
  end
  let assert_us[k] = (t_assert - t_leave)*1e6
  let hold_us[k] = (t_high - t_back)*1e6
  let k = k + 1
end
if collapse_errors = 0
  let collapse_assert_100ns_us = assert_us[0]
  let collapse_assert_1us_us = assert_us[1]
  let collapse_assert_4us_us = assert_us[2]
  let collapse_hold_us = vecmin(hold_us)
  echo "collapse_assert_100ns_us = $&collapse_assert_100ns_us"
  echo "collapse_assert_1us_us = $&collapse_assert_1us_us"
  echo "collapse_assert_4us_us = $&collapse_assert_4us_us"
  echo "collapse_hold_us = $&collapse_hold_us"
end
rusage time
.endc
.end
