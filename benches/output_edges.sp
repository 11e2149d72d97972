* birail output_edges: RESETN edges into its load, each input pulsed low in turn
.include ../cells/birail_output.spice
.include fixture.inc

vv1 v1p2_src 0 {vdd}
vv0 v0p6_src 0 {v0p6}

* each input comes from an inverter the size of the detector's output stage
.param tedge=1n
vdet det_in 0 pwl(0 0 10n 0 {10n + tedge} {vdd} 30n {vdd} {30n + tedge} 0)
vbod bod_in 0 pwl(0 0 40n 0 {40n + tedge} {vdd} 60n {vdd} {60n + tedge} 0)
varm arm_in 0 pwl(0 0 70n 0 {70n + tedge} {vdd} 90n {vdd} {90n + tedge} 0)
xdetp det_ok det_in v1p2 v1p2 sg13_lv_pmos w=0.6u l=0.13u
xdetn det_ok det_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
xbodp bod_ok bod_in v1p2 v1p2 sg13_lv_pmos w=0.6u l=0.13u
xbodn bod_ok bod_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
xarmp arm arm_in v1p2 v1p2 sg13_lv_pmos w=0.6u l=0.13u
xarmn arm arm_in 0 0 sg13_lv_nmos w=0.3u l=0.13u

xdut v1p2 0 det_ok bod_ok arm resetn birail_output

.control
set num_threads=1
save v(resetn) v(v1p2) v(det_ok) v(bod_ok) v(arm)
tran 5p 100n
let errors = 0

* 20 to 80 % of the rail, as the kit's standard cells read a transition
let level = 0
meas tran level find v(v1p2) at=5n
let low = 0.2*level
let high = 0.8*level

* every edge starts at a failing 1 s and a missed crossing is counted
let fall1 = 1
let rise1 = 1
let fall2 = 1
let rise2 = 1
let fall3 = 1
let rise3 = 1
meas tran fall1 trig v(resetn) val=$&high fall=1 targ v(resetn) val=$&low fall=1
meas tran rise1 trig v(resetn) val=$&low rise=1 targ v(resetn) val=$&high rise=1
meas tran fall2 trig v(resetn) val=$&high fall=2 targ v(resetn) val=$&low fall=2
meas tran rise2 trig v(resetn) val=$&low rise=2 targ v(resetn) val=$&high rise=2
meas tran fall3 trig v(resetn) val=$&high fall=3 targ v(resetn) val=$&low fall=3
meas tran rise3 trig v(resetn) val=$&low rise=3 targ v(resetn) val=$&high rise=3

* RESETN must sit at its rails between the pulses
let resetn_start = 0
let resetn_end = 0
meas tran resetn_start find v(resetn) at=8n
meas tran resetn_end find v(resetn) at=99n
if resetn_start < high
  let errors = errors + 1
end
if resetn_end < high
  let errors = errors + 1
end

let fall_ns = fall1
if fall2 > fall_ns
  let fall_ns = fall2
end
if fall3 > fall_ns
  let fall_ns = fall3
end
let rise_ns = rise1
if rise2 > rise_ns
  let rise_ns = rise2
end
if rise3 > rise_ns
  let rise_ns = rise3
end
if fall_ns > 1u
  let errors = errors + 1
end
if rise_ns > 1u
  let errors = errors + 1
end
if fall_ns <= 0
  let errors = errors + 1
end
if rise_ns <= 0
  let errors = errors + 1
end

let fall_ns = fall_ns*1e9
let rise_ns = rise_ns*1e9
let edge_ns = fall_ns
if rise_ns > edge_ns
  let edge_ns = rise_ns
end
if errors > 0
  echo "void: RESETN missed an edge or a rail"
else
  echo "resetn_fall_ns = $&fall_ns"
  echo "resetn_rise_ns = $&rise_ns"
  echo "resetn_edge_ns = $&edge_ns"
end
rusage time
.endc
.end
