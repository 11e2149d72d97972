* birail bench fixture: supplies, VREF, TRIM and the RESETN load
* The deck drives v1p2_src and v0p6_src and instantiates the macro on v1p2, v0p6 and resetn.

.param r1src=10 r0src=10 code=8

* supplies through the PMU's source resistance into the decoupling layer
rv1 v1p2_src v1p2 {r1src}
cv1 v1p2 0 2.3n
rv0 v0p6_src v0p6 {r0src}
cv0 v0p6 0 2n

* VREF from the chip
vvref vref_src 0 0.4
rvref vref_src vref 50k

* TRIM from V1P2-domain storage: each pin is tied through 1 kohm to V1P2 or to VSS
* Plain ties, since controlled sources on these gates upset ngspice's pivoting at latch flips.
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
rtrim0h v1p2 trim0 {1k + 1e12*(1 - bit0)}
rtrim0l trim0 0 {1k + 1e12*bit0}
rtrim1h v1p2 trim1 {1k + 1e12*(1 - bit1)}
rtrim1l trim1 0 {1k + 1e12*bit1}
rtrim2h v1p2 trim2 {1k + 1e12*(1 - bit2)}
rtrim2l trim2 0 {1k + 1e12*bit2}
rtrim3h v1p2 trim3 {1k + 1e12*(1 - bit3)}
rtrim3l trim3 0 {1k + 1e12*bit3}

* RESETN: wiring and one inverter on V0P6
cresetn resetn 0 200f
xloadp resetn_load resetn v0p6 v0p6 sg13_lv_pmos w=0.3u l=0.13u
xloadn resetn_load resetn 0 0 sg13_lv_nmos w=0.15u l=0.13u

* V1P2 / 2 for crossings, and V0P6 within 1 % of its final value
vhalf half 0 {vdd/2}
vsettle settled 0 {0.99*v0p6}
