# DC sweeps of the whole macro fell back to transient operating points

Seen in the first hysteresis run: every operating point, and every point after a comparator flip, went through gmin stepping, source stepping and ngspice's transient fallback; one 320-point sweep took over a minute, and a sweep with no shunt took 201 s and 38,600 iterations.

Cause: nodes that only leakage defines (the detector's NX after release, stack nodes of off devices, the unselected branches of the tap tree) leave the DC Jacobian close to singular.

Fix: the DC benches (hysteresis, rejection, trim) set rshunt = 1e12, 1 pA at 1 V on every node. The same sweep then took 5.3 s and 2,950 iterations. A stronger shunt (1e11) moved the code-8 trip by 1.2 mV and was not used; 1e12 moved it by one 0.25 mV step against 1e13, within the sweep's resolution. The slow transient in the hysteresis bench runs with the same shunt and checks the sweep.
