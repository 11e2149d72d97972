* birail_comparator: brown-out comparator with input hysteresis

* eight minimum-length NMOS in series, one subcircuit a width
* The L = 0.13 um halo devices keep Vgs near 0.25 V at ff and 70 C, where
* longer channels drop below 0.1 V and the hysteresis collapses.
* Widths are literal because netgen flattens a parameterised subcircuit
* with its default width, and LVS would then never see the load ratio.
.subckt birail_comparator_diode8 d g s b
xn1 d  g s1 b sg13_lv_nmos w=2.5u l=0.13u ng=1
xn2 s1 g s2 b sg13_lv_nmos w=2.5u l=0.13u ng=1
xn3 s2 g s3 b sg13_lv_nmos w=2.5u l=0.13u ng=1
xn4 s3 g s4 b sg13_lv_nmos w=2.5u l=0.13u ng=1
xn5 s4 g s5 b sg13_lv_nmos w=2.5u l=0.13u ng=1
xn6 s5 g s6 b sg13_lv_nmos w=2.5u l=0.13u ng=1
xn7 s6 g s7 b sg13_lv_nmos w=2.5u l=0.13u ng=1
xn8 s7 g s  b sg13_lv_nmos w=2.5u l=0.13u ng=1
.ends birail_comparator_diode8

.subckt birail_comparator_cross8 d g s b
xn1 d  g s1 b sg13_lv_nmos w=3.12u l=0.13u ng=1
xn2 s1 g s2 b sg13_lv_nmos w=3.12u l=0.13u ng=1
xn3 s2 g s3 b sg13_lv_nmos w=3.12u l=0.13u ng=1
xn4 s3 g s4 b sg13_lv_nmos w=3.12u l=0.13u ng=1
xn5 s4 g s5 b sg13_lv_nmos w=3.12u l=0.13u ng=1
xn6 s5 g s6 b sg13_lv_nmos w=3.12u l=0.13u ng=1
xn7 s6 g s7 b sg13_lv_nmos w=3.12u l=0.13u ng=1
xn8 s7 g s  b sg13_lv_nmos w=3.12u l=0.13u ng=1
.ends birail_comparator_cross8

.subckt birail_comparator_gain8 d g s b
xn1 d  g s1 b sg13_lv_nmos w=1.2u l=0.13u ng=1
xn2 s1 g s2 b sg13_lv_nmos w=1.2u l=0.13u ng=1
xn3 s2 g s3 b sg13_lv_nmos w=1.2u l=0.13u ng=1
xn4 s3 g s4 b sg13_lv_nmos w=1.2u l=0.13u ng=1
xn5 s4 g s5 b sg13_lv_nmos w=1.2u l=0.13u ng=1
xn6 s5 g s6 b sg13_lv_nmos w=1.2u l=0.13u ng=1
xn7 s6 g s7 b sg13_lv_nmos w=1.2u l=0.13u ng=1
xn8 s7 g s  b sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends birail_comparator_gain8

.subckt birail_comparator V1P2 VSS INP INN VBP OUT

* tap pre-filter
* 18.2 um square is 0.5 pF, 0.65 us with the 1.3 Mohm tap source
xctap INP VSS cap_cmim w=18.2u l=18.2u

* tail, 2.5 bias units
* The series pair carries half a unit, so the tail gets 50 nA and the
* second stage 10 nA within the 70 nA budget.
xtail1 tail VBP V1P2 V1P2 sg13_lv_pmos w=1u l=4u ng=1
xtail2 tail VBP V1P2 V1P2 sg13_lv_pmos w=1u l=4u ng=1
xtail3 tail VBP tailmid V1P2 sg13_lv_pmos w=1u l=4u ng=1
xtail4 tailmid VBP V1P2 V1P2 sg13_lv_pmos w=1u l=4u ng=1

* input pair, ABBA halves
* Bulk on the tail keeps Vsg below 0.36 V at ss and 0 C, which leaves the
* tail units headroom at 1.03 V. Long channels cut the offset without
* loading the latch nodes.
xinp1 na INP tail tail sg13_lv_pmos w=5u l=4u ng=1
xinp2 na INP tail tail sg13_lv_pmos w=5u l=4u ng=1
xinn1 nb INN tail tail sg13_lv_pmos w=5u l=4u ng=1
xinn2 nb INN tail tail sg13_lv_pmos w=5u l=4u ng=1

* diode loads, 16 in series
xdiodea1 na na diodea VSS birail_comparator_diode8
xdiodea2 diodea na VSS VSS birail_comparator_diode8
xdiodeb1 nb nb diodeb VSS birail_comparator_diode8
xdiodeb2 diodeb nb VSS VSS birail_comparator_diode8

* cross-coupled loads, 16 in series
* Width ratio 1.25 to the diodes gives about 19 mV of input hysteresis.
xcrossa1 na nb crossa VSS birail_comparator_cross8
xcrossa2 crossa nb VSS VSS birail_comparator_cross8
xcrossb1 nb na crossb VSS birail_comparator_cross8
xcrossb2 crossb na VSS VSS birail_comparator_cross8

* second stage
* Same W/L as a diode load, so it sinks twice the 10 nA source at the trip.
xgain nc nb VSS VSS birail_comparator_gain8
xsource1 nc VBP sourcemid V1P2 sg13_lv_pmos w=1u l=4u ng=1
xsource2 sourcemid VBP V1P2 V1P2 sg13_lv_pmos w=1u l=4u ng=1

* output inverter
xoutn OUT nc VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
xoutp OUT nc V1P2 V1P2 sg13_lv_pmos w=0.6u l=0.3u ng=1

.ends birail_comparator
