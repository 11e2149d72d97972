* birail comparator_hysteresis: falling and rising trips of the comparator at code 8, divider and reference as schematics
.include ../cells/birail_divider.spice
.include ../cells/birail_reference.spice
.include ../cells/birail_comparator.spice
.include ../cells/birail_deglitch.spice

.param code=8
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}

* supplies through the PMU's source resistance into the decoupling
vv1 v1p2_src 0 {vdd}
rv1 v1p2_src v1p2 10
cv1 v1p2 0 2.3n
vv0 v0p6_src 0 {v0p6}
rv0 v0p6_src v0p6 10
cv0 v0p6 0 2n

* VREF from the chip
vvref vref_src 0 0.4
rvref vref_src vref 50k

* TRIM ties at code 8, as in the fixture
rtrim0h v1p2 trim0 {1k + 1e12*(1 - bit0)}
rtrim0l trim0 0 {1k + 1e12*bit0}
rtrim1h v1p2 trim1 {1k + 1e12*(1 - bit1)}
rtrim1l trim1 0 {1k + 1e12*bit1}
rtrim2h v1p2 trim2 {1k + 1e12*(1 - bit2)}
rtrim2l trim2 0 {1k + 1e12*bit2}
rtrim3h v1p2 trim3 {1k + 1e12*(1 - bit3)}
rtrim3l trim3 0 {1k + 1e12*bit3}

xref v1p2 0 vbp ready birail_reference
xdiv v1p2 v0p6 0 trim0 trim1 trim2 trim3 tap birail_divider
xcmp v1p2 0 tap vref vbp cmp_out birail_comparator
* deglitch input as the load, READY tied high
xdgl v1p2 0 cmp_out v1p2 bod_ok arm v0p6 vbp birail_deglitch

* wire loads between the blocks, those of benches/toplevel.inc
cwire_vbp vbp 0 18f
cwire_tap tap 0 6f
cwire_cmp_out cmp_out 0 8f

vhalf half 0 {vdd/2}

* The comparator's flip leaves DC sweeps with no nearby solution; a 1 Tohm shunt on every node
* (1 pA at 1 V) lets Newton find the far side without the transient fallback.
.option rshunt=1e12

* initial guesses from the healthy state, comparator output high
.nodeset v(vbp)=0.694 v(xref.vbn)=0.178 v(xref.vc)=0.426 v(xref.nd)=0.189
.nodeset v(xref.nr)=0.0367 v(xref.nr1)=0.0184 v(xref.pd1)=0.0273 v(xref.pd2)=0.0125
.nodeset v(xref.sense)={vdd} v(xref.nrdy)=0 v(ready)={vdd}
.nodeset v(xcmp.tail)=0.736 v(xcmp.tailmid)={vdd - 0.02} v(xcmp.sourcemid)={vdd - 0.02}
.nodeset v(xcmp.na)=0.0066 v(xcmp.nb)=0.454 v(xcmp.nc)=0.0127
.nodeset v(xcmp.crossa)=0.0032 v(xcmp.crossb)=0.0021 v(xcmp.diodea)=0.0003 v(xcmp.diodeb)=0.0185
.nodeset v(cmp_out)={vdd} v(bod_ok)={vdd} v(arm)={vdd}
.nodeset v(xdgl.r1)={vdd} v(xdgl.r2)={vdd} v(xdgl.r3)={vdd} v(xdgl.cf)={vdd}
.nodeset v(xdgl.sb)=0 v(xdgl.sn)=0 v(xdgl.sp)=0.146 v(xdgl.gp)={vdd} v(xdgl.readyb)=0
.nodeset v(xdgl.lostb)=0 v(xdgl.lostm)={vdd} v(xdgl.lost)=0

.control
set num_threads=1
save v(v0p6) v(cmp_out)
let half = @vhalf[dc]
set s_half = "$&half"

* falling sweep from the healthy side
dc vv0 0.54 0.46 -0.25m
let fall = 0
meas dc fall find v(v0p6) when v(cmp_out)=$s_half fall=1
set s_fall = "$&fall"

* rising sweep
dc vv0 0.47 0.56 0.25m
let rise = 1
meas dc rise find v(v0p6) when v(cmp_out)=$s_half rise=1
set s_rise = "$&rise"

let fall_mv = $s_fall*1e3
let rise_mv = $s_rise*1e3
let hyst_mv = rise_mv - fall_mv
echo "fall_mv = $&fall_mv"
echo "rise_mv = $&rise_mv"
echo "hyst_mv = $&hyst_mv"
rusage time
.endc
.end
