* birail rejection: V0P6 dips and V1P2 ripple at the pins, then a sustained dip
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

* The comparator's flip leaves DC sweeps with no nearby solution; a 1 Tohm shunt on every node
* (1 pA at 1 V) lets Newton find the far side without the transient fallback.
.option rshunt=1e12
.param vtrip=0.5

* Newton starts the trip sweep from the healthy state, and the sweep runs in from 10 mV above the
* part that is read. Without both, ten points at slow came from ngspice's transient fallback.
.include healthy.inc

* The detector does not flip in this run, so the kit's default truncation tolerance serves here
* in place of the trtol=1 that its release needs (design note 47), and ngspice's default charge
* tolerance with it: the 10 MHz ripple held the step near 2.4 ns with 1e-20 C and near 4 ns with
* 1e-16 C, and with 1e-14 C the step ceiling sets it (design note 52).
.option trtol=7 chgtol=1e-14

* The transient starts from the healthy operating point at the pins' DC levels, the state a power-up
* reaches, so no power-up is simulated at the dips' step ceiling. The ceiling is 8 ns, 12.5 points
* a period of the ripple; the dips' 1 ns edges are breakpoints of their source.
* V1P2: 50 mV of 10 MHz throughout
vv1 v1p2_dc 0 {vdd}
vrip v1p2_src v1p2_dc sin(0 50m 10meg)

* V0P6: 60 mV above the trip, 200 ns dips to 10 mV below it every 1 us from 5 us, 40 mV below it
* from 55 us; the run ends once RESETN has fallen below a tenth of V1P2 after 55 us, or 30 us
* later, at the assert row's limit
vv0 v0p6_base 0 pwl(0 {vtrip + 60m} 55u {vtrip + 60m} 55.001u {vtrip - 40m})
vdip v0p6_src v0p6_base pulse(0 -70m 5u 1n 1n 199n 1u 50)

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v1p2) v(v0p6) v(resetn) v(xdut.cmp_out) v(half)

* falling trip at code 8 from the healthy side, V1P2 held at vdd, read from 0.54 V down
let half = @vhalf[dc]
let tenth = half/5
let misses = 0
set s_half = "$&half"
set s_tenth = "$&tenth"
dc vv0 0.55 0.46 -0.25m
let trip = 0
let first = 0
meas dc first find v(xdut.cmp_out) at=0.54
if first < half
  let misses = misses + 1
  echo "the trip sweep is not on the healthy side at 0.54 V"
end
meas dc trip when v(xdut.cmp_out)=$s_half fall=1
set s_trip = "$&trip"
let trip_mv = trip*1e3
echo "trip_mv = $&trip_mv"

* the stimulus is defined at the pins, so the sources are stiff from here on
alterparam vtrip = $s_trip
alterparam r1src = 0.2
* V0P6 through 0.05 ohm, since 0.2 ohm into its 2 nF decoupling slows the 1 ns edges to 1.2 ns
alterparam r0src = 0.05
reset
stop when time > 55u when v(resetn) < $s_tenth
tran 0.5n 85u 0 8n

let vsafe = v(v1p2) + 1e-9
let rr = v(resetn)/vsafe

* the operating point must be the released, healthy state
let start_min = 0
meas tran start_min min rr from=0 to=5u
if start_min < 0.9
  let misses = misses + 1
  echo "the transient does not start with RESETN high"
end
let ratio_min = 0
meas tran ratio_min min rr from=5u to=55u
let resetn_min_ratio = ratio_min
let t_assert = 1
meas tran t_assert when v(resetn)=$s_tenth fall=1 td=55u
let assert_us = (t_assert - 55u)*1e6

* the stimulus as it reached the pins
let v1_pp = 0
meas tran v1_pp pp v(v1p2) from=5u to=55u
let ripple_mv = v1_pp/2*1e3
let v0_min = 1
let v0_max = 0
meas tran v0_min min v(v0p6) from=5u to=55u
meas tran v0_max max v(v0p6) from=5u to=55u
let dip_mv = (v0_min - $s_trip)*1e3
let above_mv = (v0_max - $s_trip)*1e3
let mid = $s_trip + 25m
let upper = $s_trip + 53m
let lower = $s_trip - 3m
let t_down = 0
let t_up = 1
let t_upper = 0
let t_lower = 1
meas tran t_down when v(v0p6)=$&mid fall=1 td=25u
meas tran t_up when v(v0p6)=$&mid rise=1 td=25u
meas tran t_upper when v(v0p6)=$&upper fall=1 td=25u
meas tran t_lower when v(v0p6)=$&lower fall=1 td=25u
let width_ns = (t_up - t_down)*1e9
let edge_ns = (t_lower - t_upper)*1e9

echo "ripple_mv = $&ripple_mv"
echo "dip_mv = $&dip_mv"
echo "above_mv = $&above_mv"
echo "width_ns = $&width_ns"
echo "edge_ns = $&edge_ns"
if ripple_mv < 49.5
  let misses = misses + 1
end
if dip_mv > -9.8
  let misses = misses + 1
end
if above_mv < 59.8
  let misses = misses + 1
end
if abs(width_ns - 200) > 5
  let misses = misses + 1
end
if edge_ns > 1
  let misses = misses + 1
end
if misses > 0
  echo "void: the trip sweep or the stimulus at the pins misses its definition"
else
  echo "resetn_min_ratio = $&resetn_min_ratio"
  echo "assert_us = $&assert_us"
end
rusage time
.endc
.end
