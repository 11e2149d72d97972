* birail V1P2 sags: with V0P6 healthy, V1P2 falls in 1 us to a lower level for 100 us and returns in 1 us
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc
.include healthy.inc

* The transient starts from the healthy operating point at the pins' DC levels, the state a power-up
* reaches; at slow the macro came out of that operating point reset and released within 20 us, so
* the sags wait until t0 = 100 us and RESETN must be high from 50 us. Sags of 100 us every 180 us
* step down from 0.8 to 0.4 V in 50 mV, and the run ends at the first restart, once RESETN has
* fallen below 40 mV (a tenth of the deepest sag), or 80 us after the last sag.
.param t0=100u period=180u tend={t0 + 9*period}
.param s1=0.8 s2=0.75 s3=0.7 s4=0.65 s5=0.6 s6=0.55 s7=0.5 s8=0.45 s9=0.4
.csparam t0={t0} period={period} tend={tend}
.csparam s1={s1} s2={s2} s3={s3} s4={s4} s5={s5} s6={s6} s7={s7} s8={s8} s9={s9}
vv1 v1p2_src 0 pwl(0 {vdd}
+ {t0} {vdd} {t0 + 1u} {s1} {t0 + 101u} {s1} {t0 + 102u} {vdd}
+ {t0 + period} {vdd} {t0 + period + 1u} {s2} {t0 + period + 101u} {s2} {t0 + period + 102u} {vdd}
+ {t0 + 2*period} {vdd} {t0 + 2*period + 1u} {s3} {t0 + 2*period + 101u} {s3} {t0 + 2*period + 102u} {vdd}
+ {t0 + 3*period} {vdd} {t0 + 3*period + 1u} {s4} {t0 + 3*period + 101u} {s4} {t0 + 3*period + 102u} {vdd}
+ {t0 + 4*period} {vdd} {t0 + 4*period + 1u} {s5} {t0 + 4*period + 101u} {s5} {t0 + 4*period + 102u} {vdd}
+ {t0 + 5*period} {vdd} {t0 + 5*period + 1u} {s6} {t0 + 5*period + 101u} {s6} {t0 + 5*period + 102u} {vdd}
+ {t0 + 6*period} {vdd} {t0 + 6*period + 1u} {s7} {t0 + 6*period + 101u} {s7} {t0 + 6*period + 102u} {vdd}
+ {t0 + 7*period} {vdd} {t0 + 7*period + 1u} {s8} {t0 + 7*period + 101u} {s8} {t0 + 7*period + 102u} {vdd}
+ {t0 + 8*period} {vdd} {t0 + 8*period + 1u} {s9} {t0 + 8*period + 101u} {s9} {t0 + 8*period + 102u} {vdd}
+ {tend} {vdd})
vv0 v0p6_src 0 {v0p6}

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v1p2) v(resetn)
stop when time > 100u when v(resetn) < 0.04
tran 1u $&tend 0 1u

let vsafe = v(v1p2) + 1e-9
let rr = v(resetn)/vsafe
let errors = 0

* the released, healthy state before the first sag
let start_min = 0
meas tran start_min min rr from=50u to=$&t0
if start_min < 0.9
  let errors = errors + 1
  echo "check failed: RESETN is not high before the first sag"
end

* RESETN / V1P2 from each sag's start to the next one's, or to the run's end; below 0.1 is a
* restart. The first restart gives the level, and the sags before it the least RESETN / V1P2 kept.
let levels = vector(9)
let levels[0] = s1
let levels[1] = s2
let levels[2] = s3
let levels[3] = s4
let levels[4] = s5
let levels[5] = s6
let levels[6] = s7
let levels[7] = s8
let levels[8] = s9
let t_end = time[length(time) - 1]
let restart_level_v = 0
let kept_min_ratio = 1
let k = 0
while k < 9
  let t_from = t0 + k*period
  if t_end < t_from + 2u
    break
  end
  let t_to = t_from + period
  if t_end < t_to
    let t_to = t_end
  end
  let sag_min = 1
  meas tran sag_min min rr from=$&t_from to=$&t_to
  if sag_min < 0.1
    let restart_level_v = levels[k]
    break
  end
  if sag_min < kept_min_ratio
    let kept_min_ratio = sag_min
  end
  let k = k + 1
end

* the shallowest sag that restarts; 0 where none down to 0.4 V does
echo "restart_level_v = $&restart_level_v"
echo "kept_min_ratio = $&kept_min_ratio"
echo "start_min = $&start_min"
echo "errors = $&errors"
rusage time
.endc
.end
