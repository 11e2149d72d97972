* birail hysteresis: falling and rising trips by DC sweeps at codes 0, 8 and 15, checked by a slow transient
.include ../cells/birail.spice
.include fixture.inc

.param vdd=1.2 v0p6=0.6

* The comparator's flip leaves DC sweeps with no nearby solution; a 1 Tohm shunt on every node
* (1 pA at 1 V) lets Newton find the far side without the transient fallback.
.option rshunt=1e12
.param vstart=0.53 vf1=0.503 vf2=0.497 vr1=0.522 vr2=0.528

vv1 v1p2_src 0 {vdd}
* slow transient: from above the rising trip, through each trip at 2 mV/ms
vv0 v0p6_src 0 pwl(0 {vstart} 20u {vstart} 40u {vf1} 3.04m {vf2} 3.06m {vr1} 6.06m {vr2})

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v0p6) v(xdut.cmp_out) v(half)
op
let half = v(half)
let worst = 0
let hyst_mv = 0

* code 0
alterparam code=0
reset
dc vv0 0.51 0.43 -0.25m
let fall0 = 0
meas dc fall0 when v(xdut.cmp_out)=$&half fall=1
dc vv0 0.44 0.53 0.25m
let rise0 = 1
meas dc rise0 when v(xdut.cmp_out)=$&half rise=1
let hyst0_mv = (rise0 - fall0)*1e3
echo "hyst0_mv = $&hyst0_mv"

* code 15
alterparam code=15
reset
dc vv0 0.57 0.49 -0.25m
let fall15 = 0
meas dc fall15 when v(xdut.cmp_out)=$&half fall=1
dc vv0 0.50 0.59 0.25m
let rise15 = 1
meas dc rise15 when v(xdut.cmp_out)=$&half rise=1
let hyst15_mv = (rise15 - fall15)*1e3
echo "hyst15_mv = $&hyst15_mv"

* code 8
alterparam code=8
reset
dc vv0 0.54 0.46 -0.25m
let fall8 = 0
meas dc fall8 when v(xdut.cmp_out)=$&half fall=1
dc vv0 0.47 0.56 0.25m
let rise8 = 1
meas dc rise8 when v(xdut.cmp_out)=$&half rise=1
let hyst8_mv = (rise8 - fall8)*1e3
echo "hyst8_mv = $&hyst8_mv"

* the code farthest from 25 mV
let hyst_mv = hyst8_mv
if abs(hyst0_mv - 25) > abs(hyst_mv - 25)
  let hyst_mv = hyst0_mv
end
if abs(hyst15_mv - 25) > abs(hyst_mv - 25)
  let hyst_mv = hyst15_mv
end

* slow transient through both trips at code 8
let vstart = rise8 + 5m
let vf1 = fall8 + 3m
let vf2 = fall8 - 3m
let vr1 = rise8 - 3m
let vr2 = rise8 + 3m
alterparam vstart = $&vstart
alterparam vf1 = $&vf1
alterparam vf2 = $&vf2
alterparam vr1 = $&vr1
alterparam vr2 = $&vr2
reset
tran 1u 6.06m 0 10u
let fall_tran = 1
let rise_tran = 0
meas tran fall_tran find v(v0p6) when v(xdut.cmp_out)=$&half fall=1
meas tran rise_tran find v(v0p6) when v(xdut.cmp_out)=$&half rise=1
let fall_error_mv = abs(fall_tran - fall8)*1e3
let rise_error_mv = abs(rise_tran - rise8)*1e3
let sweep_error_mv = fall_error_mv
if rise_error_mv > sweep_error_mv
  let sweep_error_mv = rise_error_mv
end

let fall_mv = fall8*1e3
let rise_mv = rise8*1e3
echo "fall_mv = $&fall_mv"
echo "rise_mv = $&rise_mv"
echo "sweep_error_mv = $&sweep_error_mv"
if sweep_error_mv > 0.5
  echo "void: the DC sweep and the slow transient disagree by more than 0.5 mV"
else
  echo "hyst_mv = $&hyst_mv"
end
rusage time
.endc
.end
