* birail deglitch_delay: filter delays of the deglitch alone, fed by the comparator's output stage
.include ../cells/birail_deglitch.spice
.include ../cells/birail_output.spice
.include ../cells/birail_reference.spice

.param tready=20u tfall=150u trise=250u tdips=350u

* V1P2 through the PMU's source resistance into the decoupling
vv1 v1p2_src 0 pwl(0 0 10u {vdd})
rv1 v1p2_src v1p2 10
cv1 v1p2 0 2.3n

* IN from an inverter of the comparator's output size; its input nc swings as the second stage does
* IN falls at tfall and rises at trise, then dips for 200 ns every microsecond from tdips.
vnc nc dips pwl(0 0 {tfall} 0 {tfall + 200n} {vdd} {trise} {vdd} {trise + 200n} 0)
vdips dips 0 pulse(0 {vdd} {tdips} 20n 20n 180n 1u)
xdrvp in nc v1p2 v1p2 sg13_lv_pmos w=0.6u l=0.3u
xdrvn in nc 0 0 sg13_lv_nmos w=0.3u l=0.3u

* READY from an inverter of the reference's READY buffer size
vnrdy nrdy 0 pwl(0 {vdd} {tready} {vdd} {tready + 200n} 0)
xrdyp ready nrdy v1p2 v1p2 sg13_lv_pmos w=0.3u l=0.13u
xrdyn ready nrdy 0 0 sg13_lv_nmos w=0.15u l=0.13u

* V0P6 healthy throughout; VBP from the reference, whose own READY only loads it
vv0 v0p6_src 0 {v0p6}
rv0 v0p6_src v0p6 10
xref v1p2 0 vbp ready_ref birail_reference
cready_ref ready_ref 0 8f

xdut v1p2 0 in ready bod_ok arm v0p6 vbp birail_deglitch

* BOD_OK and ARM into the output gate, DET_OK high, RESETN into its wiring
xout v1p2 0 v1p2 bod_ok arm resetn birail_output
cresetn resetn 0 200f

* wiring between the blocks, that of benches/toplevel.inc
cwire_ready ready 0 8f
cwire_bod_ok bod_ok 0 3f
cwire_arm arm 0 3f
cwire_vbp vbp 0 18f

vhalf half 0 {vdd/2}

.control
set num_threads=1
save v(v1p2) v(in) v(ready) v(bod_ok) v(half) v(xdut.cf)
tran 20n 390u 0 100n

let tfall = 150u
let trise = 250u
let tdips = 350u
let tstop = 390u
let errors = 0

* crossings, each from a failing start
let t_ready = -1
meas tran t_ready when v(ready)=v(half) rise=1
let t_release = -1
meas tran t_release when v(bod_ok)=v(half) rise=1
let t_in_fall = -1
meas tran t_in_fall when v(in)=v(half) fall=1 td=$&tfall
let t_bod_fall = -1
meas tran t_bod_fall when v(bod_ok)=v(half) fall=1 td=$&tfall
let t_in_rise = -1
meas tran t_in_rise when v(in)=v(half) rise=1 td=$&trise
let t_bod_rise = -1
meas tran t_bod_rise when v(bod_ok)=v(half) rise=1 td=$&trise

* Schmitt window, read at cf where BOD_OK crosses
let window_low_v = -1
let window_high_v = -1
if t_bod_fall > 0
  meas tran window_low_v find v(xdut.cf) at=$&t_bod_fall
end
if t_bod_rise > 0
  meas tran window_high_v find v(xdut.cf) at=$&t_bod_rise
end

* dips at IN: every one must reach the ground rail, and BOD_OK must hold
let vsafe = v(v1p2) + 1e-9
let bod_ratio = v(bod_ok)/vsafe
let in_ratio = v(in)/vsafe
let in_dip_max_ratio = 1
meas tran in_dip_max_ratio min in_ratio from=$&tdips to=$&tstop
let t_dip_last = -1
meas tran t_dip_last when v(in)=v(half) fall=30 td=$&tdips
let bod_dip_min_ratio = 0
meas tran bod_dip_min_ratio min bod_ratio from=$&tdips to=$&tstop

* a crossing out of its phase voids the run
if t_ready < 0 | t_release < t_ready | t_release > tfall
  echo "void: BOD_OK did not rise once after READY and before IN fell"
  let errors = errors + 1
end
if t_in_fall < tfall | t_bod_fall < t_in_fall | t_bod_fall > trise
  echo "void: BOD_OK did not fall between IN falling and IN rising"
  let errors = errors + 1
end
if t_in_rise < trise | t_bod_rise < t_in_rise | t_bod_rise > tdips
  echo "void: BOD_OK did not rise between IN rising and the dips"
  let errors = errors + 1
end
if in_dip_max_ratio > 0.1 | t_dip_last < tdips
  echo "void: the dips at IN missed their definition"
  let errors = errors + 1
end

if errors = 0
  let release_us = (t_release - t_ready)*1e6
  let delay_us = (t_bod_fall - t_in_fall)*1e6
  let delay_rise_us = (t_bod_rise - t_in_rise)*1e6
  echo "delay_us = $&delay_us"
  echo "delay_rise_us = $&delay_rise_us"
  echo "release_us = $&release_us"
  echo "window_low_v = $&window_low_v"
  echo "window_high_v = $&window_high_v"
  echo "bod_dip_min_ratio = $&bod_dip_min_ratio"
end
echo "errors = $&errors"
rusage time
.endc
.end
