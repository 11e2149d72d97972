* birail presence: V0P6 level where the deglitch's presence clamp takes hold, reference as a schematic
.include ../cells/birail_reference.spice
.include ../cells/birail_deglitch.spice

* supplies through the PMU's source resistance, V0P6 swept at its source
vv1 v1p2_src 0 {vdd}
rv1 v1p2_src v1p2 10
vv0 v0p6_src 0 {v0p6}
rv0 v0p6_src v0p6 10

* IN high from an inverter of the comparator's output size
vnc nc 0 0
xdrvp in nc v1p2 v1p2 sg13_lv_pmos w=0.6u l=0.3u
xdrvn in nc 0 0 sg13_lv_nmos w=0.3u l=0.3u

xref v1p2 0 vbp ready birail_reference
xdut v1p2 0 in ready bod_ok arm v0p6 vbp birail_deglitch

vhalf half 0 {vdd/2}

* reference running, from benches/healthy.inc
.nodeset v(vbp)=0.694 v(xref.vbn)=0.178 v(xref.vc)=0.426 v(xref.nd)=0.189
.nodeset v(xref.nr)=0.0367 v(xref.nr1)=0.0184 v(xref.pd1)=0.0273 v(xref.pd2)=0.0125
.nodeset v(xref.sense)={vdd} v(xref.nrdy)=0 v(ready)={vdd} v(arm)={vdd}

* deglitch, filter charged and the clamp off
.nodeset v(xdut.r1)={vdd} v(xdut.r2)={vdd} v(xdut.r3)={vdd} v(xdut.cf)={vdd} v(bod_ok)={vdd}
.nodeset v(xdut.sb)=0 v(xdut.sn)=0 v(xdut.sp)=0.146 v(xdut.gp)={vdd} v(xdut.readyb)=0
.nodeset v(xdut.lostb)=0 v(xdut.lostm)={vdd} v(xdut.lost)=0

.control
set num_threads=1
save v(v0p6) v(xdut.lost) v(bod_ok) v(ready) v(half) v(v1p2)
dc vv0 0.6 0 -1m

let vsafe = v(v1p2) + 1e-9
let lost_ratio = v(xdut.lost)/vsafe
let bod_ratio = v(bod_ok)/vsafe
let ready_ratio = v(ready)/vsafe
let last = length(lost_ratio) - 1
let errors = 0

* the clamp must be off with V0P6 up and on with V0P6 gone, with READY high throughout
if lost_ratio[0] > 0.1 | bod_ratio[0] < 0.9
  echo "void: the clamp holds BOD_OK low at V0P6 = 0.6 V"
  let errors = errors + 1
end
if lost_ratio[last] < 0.9 | bod_ratio[last] > 0.1
  echo "void: the clamp lets BOD_OK rise at V0P6 = 0"
  let errors = errors + 1
end
let ready_min = 1
meas dc ready_min min ready_ratio
if ready_min < 0.9
  echo "void: READY fell during the sweep"
  let errors = errors + 1
end

* meas prints what it finds, so the figure gets its name only once the checks above pass
let lost_rise_v = -1
meas dc lost_rise_v when v(xdut.lost)=v(half) rise=1
if lost_rise_v < 0
  let errors = errors + 1
end

if errors = 0
  let presence_v = lost_rise_v
  echo "presence_v = $&presence_v"
end
echo "errors = $&errors"
rusage time
.endc
.end
