* birail divider_ratio: tap ratio of the divider at every trim code against (133 - code)/160
.include ../cells/birail_divider.spice

.param code=0
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}

* supplies through the PMU's source resistance into the decoupling
vv1 v1p2_src 0 {vdd}
rv1 v1p2_src v1p2 10
cv1 v1p2 0 2.3n
vv0 v0p6_src 0 {v0p6}
rv0 v0p6_src v0p6 10
cv0 v0p6 0 2n

* TRIM ties as in the fixture
rtrim0h v1p2 trim0 {1k + 1e12*(1 - bit0)}
rtrim0l trim0 0 {1k + 1e12*bit0}
rtrim1h v1p2 trim1 {1k + 1e12*(1 - bit1)}
rtrim1l trim1 0 {1k + 1e12*bit1}
rtrim2h v1p2 trim2 {1k + 1e12*(1 - bit2)}
rtrim2l trim2 0 {1k + 1e12*bit2}
rtrim3h v1p2 trim3 {1k + 1e12*(1 - bit3)}
rtrim3l trim3 0 {1k + 1e12*bit3}

xdiv v1p2 v0p6 0 trim0 trim1 trim2 trim3 tap birail_divider

* TAP load: the comparator's CTAP and the top level's wire load
* The comparator's input gates are left out. Their gate current (about 30 pA at fast) offsets the
* tree's leakage, so CTAP alone is the harsher load, and the op stays free of the reference's bias loop.
xctap tap 0 cap_cmim w=18.2u l=18.2u
cwire_tap tap 0 6f

.control
set num_threads=1
let ratio_error = 1
let worst_code = -1
let runs = 0

foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * ties set by alter, without a reset, so that each op starts from the last solution
  let b0 = $step - 2*floor($step/2)
  let b1 = floor($step/2) - 2*floor($step/4)
  let b2 = floor($step/4) - 2*floor($step/8)
  let b3 = floor($step/8) - 2*floor($step/16)
  alter rtrim0h = 1k + 1e12*(1 - b0)
  alter rtrim0l = 1k + 1e12*b0
  alter rtrim1h = 1k + 1e12*(1 - b1)
  alter rtrim1l = 1k + 1e12*b1
  alter rtrim2h = 1k + 1e12*(1 - b2)
  alter rtrim2l = 1k + 1e12*b2
  alter rtrim3h = 1k + 1e12*(1 - b3)
  alter rtrim3l = 1k + 1e12*b3
  destroy all
  op
  * a failed op leaves no plot of its own, so the const plot is still current
  strcmp missing $curplot const
  if $missing = 0
    echo "void: op failed at code $step"
  else
    let ideal = (133 - $step)/160
    let ratio = v(tap)/v(v0p6)
    let error = abs(ratio - ideal)
    echo "code $step: ratio $&ratio, error $&error"
    if const.runs = 0 | error > const.ratio_error
      let const.ratio_error = error
      let const.worst_code = $step
    end
    let const.runs = const.runs + 1
  end
end

setplot const
if runs = 16
  echo "ratio_error = $&ratio_error"
  echo "worst_code = $&worst_code"
else
  echo "void: $&runs of 16 codes solved"
end
rusage time
.endc
.end
