* birail healthy state: initial guesses for DC runs that start with both rails up and V0P6 above the rising trip
* Rounded from a converged slow-corner operating point at V0P6 = 0.56 V. Without them the first
* point of a sweep can fail Newton, gmin and source stepping, and ngspice then takes the end of a
* 10 us transient as the operating point, with the filter still empty and the comparator unsettled.
* They only start Newton; every point is still solved to the usual tolerances.

* block outputs
.nodeset v(xdut.det_ok)={vdd} v(xdut.ready)={vdd} v(xdut.arm)={vdd} v(xdut.cmp_out)={vdd} v(xdut.bod_ok)={vdd}

* detector, released
.nodeset v(xdut.xdet.okb)=0 v(xdut.xdet.inb)=0 v(xdut.xdet.ny)=0 v(xdut.xdet.nx)=0.06
.nodeset v(xdut.xdet.nz)={vdd} v(xdut.xdet.nz_split)={vdd} v(xdut.xdet.ny_split)={vdd}

* reference, running
.nodeset v(xdut.vbp)=0.694 v(xdut.xref.vbn)=0.178 v(xdut.xref.vc)=0.426 v(xdut.xref.nd)=0.189
.nodeset v(xdut.xref.nr)=0.0367 v(xdut.xref.nr1)=0.0184 v(xdut.xref.pd1)=0.0273 v(xdut.xref.pd2)=0.0125
.nodeset v(xdut.xref.sense)={vdd} v(xdut.xref.nrdy)=0

* comparator, output high
.nodeset v(xdut.xcmp.tail)=0.736 v(xdut.xcmp.tailmid)={vdd - 0.02} v(xdut.xcmp.sourcemid)={vdd - 0.02}
.nodeset v(xdut.xcmp.na)=0.0066 v(xdut.xcmp.nb)=0.454 v(xdut.xcmp.nc)=0.0127
.nodeset v(xdut.xcmp.crossa)=0.0032 v(xdut.xcmp.crossb)=0.0021 v(xdut.xcmp.diodea)=0.0003 v(xdut.xcmp.diodeb)=0.0185

* deglitch, filter charged
.nodeset v(xdut.xdgl.r1)={vdd} v(xdut.xdgl.r2)={vdd} v(xdut.xdgl.r3)={vdd} v(xdut.xdgl.cf)={vdd}
.nodeset v(xdut.xdgl.sb)=0 v(xdut.xdgl.sn)=0 v(xdut.xdgl.sp)=0.146 v(xdut.xdgl.gp)={vdd} v(xdut.xdgl.readyb)=0
.nodeset v(xdut.xdgl.lostb)=0 v(xdut.xdgl.lostm)={vdd} v(xdut.xdgl.lost)=0

* output, RESETN high
.nodeset v(xdut.xout.nb)=0 v(xdut.xout.ns)=0 v(xdut.xout.nt)=0
