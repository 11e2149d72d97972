* birail V1P2 sags: with V0P6 healthy, V1P2 falls in 1 us to a lower level for 100 us and returns in 1 us
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc
.include healthy.inc

* The transient starts from the healthy operating point at the pins' DC levels, the state a power-up
* reaches; at slow the macro came out of that operating point reset and released within 20 us, so
* the sags wait until 100 us and RESETN must be high from 50 us. Sags of 100 us every 180 us step
* down from 0.8 to 0.4 V in 50 mV, and the run ends at the first restart, once RESETN has fallen
* below 40 mV (a tenth of the deepest sag), or 80 us after the last sag.
vv1 v1p2_src 0 pwl(0 {vdd} 100u {vdd} 101u 0.8 201u 0.8 202u {vdd}
+ 280u {vdd} 281u 0.75 381u 0.75 382u {vdd}
+ 460u {vdd} 461u 0.7 561u 0.7 562u {vdd}
+ 640u {vdd} 641u 0.65 741u 0.65 742u {vdd}
+ 820u {vdd} 821u 0.6 921u 0.6 922u {vdd}
+ 1000u {vdd} 1001u 0.55 1101u 0.55 1102u {vdd}
+ 1180u {vdd} 1181u 0.5 1281u 0.5 1282u {vdd}
+ 1360u {vdd} 1361u 0.45 1461u 0.45 1462u {vdd}
+ 1540u {vdd} 1541u 0.4 1641u 0.4 1642u {vdd} 1720u {vdd})
vv0 v0p6_src 0 {v0p6}

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v1p2) v(resetn)
stop when time > 100u when v(resetn) < 0.04
tran 1u 1720u 0 1u

let vsafe = v(v1p2) + 1e-9
let rr = v(resetn)/vsafe
let errors = 0

* the released, healthy state before the first sag
let start_min = 0
meas tran start_min min rr from=50u to=100u
if start_min < 0.9
  let errors = errors + 1
  echo "check failed: RESETN is not high before the first sag"
end

* RESETN / V1P2 from each sag's start to the next one's, or to the run's end; below 0.1 is a
* restart. A sag after the run's end is not read and keeps 1.
let t_end = time[length(time) - 1]
let sag1_min_ratio = 1
if t_end > 102u
  let to1 = 280u
  if t_end < to1
    let to1 = t_end
  end
  meas tran sag1_min_ratio min rr from=100u to=$&to1
end
let sag2_min_ratio = 1
if t_end > 282u
  let to2 = 460u
  if t_end < to2
    let to2 = t_end
  end
  meas tran sag2_min_ratio min rr from=280u to=$&to2
end
let sag3_min_ratio = 1
if t_end > 462u
  let to3 = 640u
  if t_end < to3
    let to3 = t_end
  end
  meas tran sag3_min_ratio min rr from=460u to=$&to3
end
let sag4_min_ratio = 1
if t_end > 642u
  let to4 = 820u
  if t_end < to4
    let to4 = t_end
  end
  meas tran sag4_min_ratio min rr from=640u to=$&to4
end
let sag5_min_ratio = 1
if t_end > 822u
  let to5 = 1000u
  if t_end < to5
    let to5 = t_end
  end
  meas tran sag5_min_ratio min rr from=820u to=$&to5
end
let sag6_min_ratio = 1
if t_end > 1002u
  let to6 = 1180u
  if t_end < to6
    let to6 = t_end
  end
  meas tran sag6_min_ratio min rr from=1000u to=$&to6
end
let sag7_min_ratio = 1
if t_end > 1182u
  let to7 = 1360u
  if t_end < to7
    let to7 = t_end
  end
  meas tran sag7_min_ratio min rr from=1180u to=$&to7
end
let sag8_min_ratio = 1
if t_end > 1362u
  let to8 = 1540u
  if t_end < to8
    let to8 = t_end
  end
  meas tran sag8_min_ratio min rr from=1360u to=$&to8
end
let sag9_min_ratio = 1
if t_end > 1542u
  let to9 = 1720u
  if t_end < to9
    let to9 = t_end
  end
  meas tran sag9_min_ratio min rr from=1540u to=$&to9
end

* the shallowest sag that restarts; 0 where none down to 0.4 V does
let restart_level_v = 0
if sag9_min_ratio < 0.1
  let restart_level_v = 0.4
end
if sag8_min_ratio < 0.1
  let restart_level_v = 0.45
end
if sag7_min_ratio < 0.1
  let restart_level_v = 0.5
end
if sag6_min_ratio < 0.1
  let restart_level_v = 0.55
end
if sag5_min_ratio < 0.1
  let restart_level_v = 0.6
end
if sag4_min_ratio < 0.1
  let restart_level_v = 0.65
end
if sag3_min_ratio < 0.1
  let restart_level_v = 0.7
end
if sag2_min_ratio < 0.1
  let restart_level_v = 0.75
end
if sag1_min_ratio < 0.1
  let restart_level_v = 0.8
end

echo "restart_level_v = $&restart_level_v"
echo "start_min = $&start_min"
echo "errors = $&errors"
rusage time
.endc
.end
