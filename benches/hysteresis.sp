* birail hysteresis: falling and rising trips by DC sweeps at codes 0, 8 and 15, checked by a slow transient
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

* The comparator's flip leaves DC sweeps with no nearby solution; a 1 Tohm shunt on every node
* (1 pA at 1 V) lets Newton find the far side without the transient fallback.
.option rshunt=1e12
.param vstart=0.53 vf1=0.503 vf2=0.497 vr1=0.522 vr2=0.528

* Newton starts every DC analysis from the healthy state. Without it the first points at slow came
* from ngspice's 10 us transient fallback, not from a DC solution. Each sweep also starts 10 mV above
* the part that is read, and the output must sit on its own side where reading starts, since a first
* point can still come from the fallback.
.include healthy.inc

vv1 v1p2_src 0 {vdd}
* slow transient: from above the rising trip, through each trip at 2 mV/ms
vv0 v0p6_base 0 pwl(0 {vstart} 20u {vstart} 40u {vf1} 3.04m {vf2} 3.06m {vr1} 6.06m {vr2})

* The rising trip comes from one DC analysis that turns V0P6 back up: V0P6 = base + max(-10 turn, turn)
* falls in 1 mV steps from the healthy side through the falling trip while TURN runs up to 0, then
* rises in 0.1 mV steps. Every point starts Newton from the one before, so the tripped state is reached
* by the comparator's own flip. A rising sweep begun cold below the falling trip started from
* ngspice's transient fallback, and at tt, 1.08 V and 70 C its flip point then failed every fallback
* (design notes 35 and 49). At 0.25 mV and more the rising sweep stepped over the fold onto the unstable
* branch and read the rising trip up to 2.3 mV late against the slow transient.
* The point where the comparator flips up can fail Newton, and ngspice then takes it from its
* transient fallback, whose node voltages (V0P6's source included) need not be that point's. The
* trip is therefore read on the sweep's own variable, between the last point solved on the low side
* and the first on the high side. TURN is 0 in every other run, so V0P6 follows vv0 alone there.
vturn turn 0 0
bturn v0p6_src v0p6_base v=max(-10*v(turn), v(turn))

xdut v1p2 v0p6 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(v0p6) v(xdut.cmp_out)
let half = @vhalf[dc]
set s_half = "$&half"
let unsettled = 0

* code 0
alterparam code=0
reset
dc vv0 0.52 0.43 -0.25m
let start0f = 0
meas dc start0f find v(xdut.cmp_out) at=0.51
if start0f < half
  let unsettled = unsettled + 1
end
let fall0 = 0
meas dc fall0 when v(xdut.cmp_out)=$s_half fall=1
set s_fall0 = "$&fall0"
* turning sweep: down from 0.52 V to 15 mV below the falling trip, then up to 45 mV above it
let base0 = $s_fall0 - 15m
let down0 = -floor((0.52 - base0)/10/0.1m)*0.1m
set s_down0 = "$&down0"
set s_base0 = "$&base0"
alter vv0 dc=$&base0
dc vturn $s_down0 60m 0.1m
let turned0 = 0
meas dc turned0 find v(xdut.cmp_out) at=$s_down0
if turned0 < half
  let unsettled = unsettled + 1
end
* read from 5 mV below the falling trip on the way up, where the output must be low
let start0r = 1
meas dc start0r find v(xdut.cmp_out) at=10m
if start0r > half
  let unsettled = unsettled + 1
end
let turnup0 = 1
meas dc turnup0 when v(xdut.cmp_out)=$s_half rise=1
let rise0 = $s_base0 + turnup0
set s_rise0 = "$&rise0"
let hyst0_mv = ($s_rise0 - $s_fall0)*1e3
set s_hyst0 = "$&hyst0_mv"
echo "hyst0_mv = $&hyst0_mv"

* code 15
alterparam code=15
reset
dc vv0 0.58 0.49 -0.25m
let start15f = 0
meas dc start15f find v(xdut.cmp_out) at=0.57
if start15f < half
  let unsettled = unsettled + 1
end
let fall15 = 0
meas dc fall15 when v(xdut.cmp_out)=$s_half fall=1
set s_fall15 = "$&fall15"
* turning sweep: down from 0.58 V to 15 mV below the falling trip, then up to 45 mV above it
let base15 = $s_fall15 - 15m
let down15 = -floor((0.58 - base15)/10/0.1m)*0.1m
set s_down15 = "$&down15"
set s_base15 = "$&base15"
alter vv0 dc=$&base15
dc vturn $s_down15 60m 0.1m
let turned15 = 0
meas dc turned15 find v(xdut.cmp_out) at=$s_down15
if turned15 < half
  let unsettled = unsettled + 1
end
* read from 5 mV below the falling trip on the way up, where the output must be low
let start15r = 1
meas dc start15r find v(xdut.cmp_out) at=10m
if start15r > half
  let unsettled = unsettled + 1
end
let turnup15 = 1
meas dc turnup15 when v(xdut.cmp_out)=$s_half rise=1
let rise15 = $s_base15 + turnup15
set s_rise15 = "$&rise15"
let hyst15_mv = ($s_rise15 - $s_fall15)*1e3
set s_hyst15 = "$&hyst15_mv"
echo "hyst15_mv = $&hyst15_mv"

* code 8
alterparam code=8
reset
dc vv0 0.55 0.46 -0.25m
let start8f = 0
meas dc start8f find v(xdut.cmp_out) at=0.54
if start8f < half
  let unsettled = unsettled + 1
end
let fall8 = 0
meas dc fall8 when v(xdut.cmp_out)=$s_half fall=1
set s_fall8 = "$&fall8"
* turning sweep: down from 0.55 V to 15 mV below the falling trip, then up to 45 mV above it
let base8 = $s_fall8 - 15m
let down8 = -floor((0.55 - base8)/10/0.1m)*0.1m
set s_down8 = "$&down8"
set s_base8 = "$&base8"
alter vv0 dc=$&base8
dc vturn $s_down8 60m 0.1m
let turned8 = 0
meas dc turned8 find v(xdut.cmp_out) at=$s_down8
if turned8 < half
  let unsettled = unsettled + 1
end
* read from 5 mV below the falling trip on the way up, where the output must be low
let start8r = 1
meas dc start8r find v(xdut.cmp_out) at=10m
if start8r > half
  let unsettled = unsettled + 1
end
let turnup8 = 1
meas dc turnup8 when v(xdut.cmp_out)=$s_half rise=1
let rise8 = $s_base8 + turnup8
set s_rise8 = "$&rise8"
let hyst8_mv = ($s_rise8 - $s_fall8)*1e3
set s_hyst8 = "$&hyst8_mv"
echo "hyst8_mv = $&hyst8_mv"

* the code farthest from 25 mV
let hyst_mv = $s_hyst8
if abs($s_hyst0 - 25) > abs(hyst_mv - 25)
  let hyst_mv = $s_hyst0
end
if abs($s_hyst15 - 25) > abs(hyst_mv - 25)
  let hyst_mv = $s_hyst15
end
set s_hyst = "$&hyst_mv"

* slow transient through both trips at code 8
let vstart = $s_rise8 + 5m
let vf1 = $s_fall8 + 3m
let vf2 = $s_fall8 - 3m
let vr1 = $s_rise8 - 3m
let vr2 = $s_rise8 + 3m
alterparam vstart = $&vstart
alterparam vf1 = $&vf1
alterparam vf2 = $&vf2
alterparam vr1 = $&vr1
alterparam vr2 = $&vr2
* stiff rails for the transient: through 10 ohm into the decoupling, ngspice stopped at the
* comparator and Schmitt flips at one corner or another
alterparam r1src = 0.2
alterparam r0src = 0.2
reset
tran 1u 6.06m 0 1u
let fall_tran = 1
let rise_tran = 0
* each crossing inside its own ramp
meas tran fall_tran find v(v0p6) when v(xdut.cmp_out)=$s_half fall=1 td=40u
meas tran rise_tran find v(v0p6) when v(xdut.cmp_out)=$s_half rise=1 td=3.04m
let fall_error_mv = abs(fall_tran - $s_fall8)*1e3
let rise_error_mv = abs(rise_tran - $s_rise8)*1e3
let sweep_error_mv = fall_error_mv
if rise_error_mv > sweep_error_mv
  let sweep_error_mv = rise_error_mv
end

let fall_mv = $s_fall8*1e3
let rise_mv = $s_rise8*1e3
echo "fall_mv = $&fall_mv"
echo "rise_mv = $&rise_mv"
echo "sweep_error_mv = $&sweep_error_mv"
if unsettled > 0
  echo "void: $&unsettled sweeps start on the wrong side of the comparator where they are read"
else
  if sweep_error_mv > 0.5
    echo "void: the DC sweep and the slow transient disagree by more than 0.5 mV"
  else
    echo "hyst_mv = $s_hyst"
  end
end
rusage time
.endc
.end
