* birail quiescent: supply current at the macro pins with reset released
.include ../cells/birail.spice
.include fixture.inc
.include toplevel.inc

vv1 v1p2_src 0 pwl(0 0 100u {vdd})
vv0 v0p6_src 0 pwl(0 0 200u 0 201u {v0p6})

* pin currents
vi1 v1p2 v1p2_pin 0
vi0 v0p6 v0p6_pin 0
xdut v1p2_pin v0p6_pin 0 vref trim0 trim1 trim2 trim3 resetn birail

.control
save v(resetn) v(half) i(vi1) i(vi0)
tran 0.1u 700u 0 2u

let half = v(half)[0]
let t_rel = 1
meas tran t_rel when v(resetn)=$&half rise=1
let t_from = t_rel + 200u
let t_to = t_from + 100u
let i1 = 1
let i0 = 1
meas tran i1 avg i(vi1) from=$&t_from to=$&t_to
meas tran i0 avg i(vi0) from=$&t_from to=$&t_to
let iq_v1p2_na = i1*1e9
let iq_v0p6_na = i0*1e9
let iq_ua = (i1 + i0)*1e6
echo "iq_v1p2_na = $&iq_v1p2_na"
echo "iq_v0p6_na = $&iq_v0p6_na"
echo "iq_ua = $&iq_ua"
rusage time
.endc
.end
