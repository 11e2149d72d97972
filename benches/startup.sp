* birail startup: reference with its comparator load, V1P2 ramps of 1 us and 100 ms
.include ../cells/birail_reference.spice
.include ../cells/birail_comparator.spice

.param tramp=1u

vv1 v1p2_src 0 pwl(0 0 10u 0 {10u + tramp} {vdd})
rv1 v1p2_src v1p2 10
cv1 v1p2 0 2.3n

* the reference draws its supply through its own meter
vsupply v1p2 v1p2_ref 0
xref v1p2_ref 0 vbp ready birail_reference
xcmp v1p2 0 inp vref vbp cmp_out birail_comparator
vinp inp 0 0.45
vvref vref_src 0 0.4
rvref vref_src vref 50k
cready ready 0 5f
ccmp cmp_out 0 20f

* one unit current source as the probe of the branch current
xprobe probe vbp v1p2 v1p2 sg13_lv_pmos w=1u l=4u
vprobe probe 0 0.6

.control
set num_threads=1
save i(vprobe) i(vsupply) v(ready) v(v1p2)
let fails = 0

* 1 us ramp
tran 0.1u 2.2m 0 10u
let i_early = 0
let i_late = 0
meas tran i_early find i(vprobe) at=111u
meas tran i_late avg i(vprobe) from=2.05m to=2.15m
let iref_na = i_late*1e9
let err_fast = abs(i_early - i_late)/abs(i_late)*100
echo "iref_na = $&iref_na"
echo "settle_1us_pct = $&err_fast"

* Supply current once running, read at the reference's own meter. overhead_na is what it draws
* beyond its two branches: the sense leg, the READY buffer's leakage and the mirror's Vds error.
* The sense leg is not metered alone, because no device current can be read on the drawn block.
let i_supply = 1
meas tran i_supply avg i(vsupply) from=2.05m to=2.15m
let supply_na = i_supply*1e9
let overhead_na = supply_na - 2*iref_na
echo "supply_na = $&supply_na"
echo "overhead_na = $&overhead_na"
if iref_na < 12
  let fails = fails + 1
end
if iref_na > 32
  let fails = fails + 1
end

* 100 ms ramp
alterparam tramp = 100m
reset
tran 1u 103m 0 100u
let i_early = 0
let i_late = 0
meas tran i_early find i(vprobe) at=100.11m
meas tran i_late avg i(vprobe) from=102.1m to=102.9m
let iref_slow_na = i_late*1e9
let err_slow = abs(i_early - i_late)/abs(i_late)*100
echo "iref_slow_na = $&iref_slow_na"
echo "settle_100ms_pct = $&err_slow"
if iref_slow_na < 12
  let fails = fails + 1
end
if iref_slow_na > 32
  let fails = fails + 1
end

* a reference that never started must not pass
let err_fast = tran1.err_fast
let settle_error_pct = err_fast
if err_slow > settle_error_pct
  let settle_error_pct = err_slow
end
if fails > 0
  echo "void: the settled reference current lies outside 12 to 32 nA"
else
  echo "settle_error_pct = $&settle_error_pct"
end
rusage time
.endc
.end
