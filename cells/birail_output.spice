* birail_output: RESETN = DET_OK and BOD_OK and ARM, on V1P2
.subckt birail_output V1P2 VSS DET_OK BOD_OK ARM RESETN

* NAND3
* After a long dropout ARM is back at VSS when V1P2 returns, so xnp3 holds nb high while the
* other inputs still carry charge from before it.
xnp1 nb DET_OK V1P2 V1P2 sg13_lv_pmos w=0.5u l=0.13u
xnp2 nb BOD_OK V1P2 V1P2 sg13_lv_pmos w=0.5u l=0.13u
xnp3 nb ARM V1P2 V1P2 sg13_lv_pmos w=1u l=0.13u
xnn1 nb DET_OK ns VSS sg13_lv_nmos w=0.5u l=0.13u
xnn2 ns BOD_OK nt VSS sg13_lv_nmos w=0.5u l=0.13u
xnn3 nt ARM VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* driver for 200 fF of wiring and a V0P6 inverter: edges near 1 ns at slow
xop RESETN nb V1P2 V1P2 sg13_lv_pmos w=2u l=0.13u
xon RESETN nb VSS VSS sg13_lv_nmos w=1u l=0.13u

* After a 1 us dropout READY and ARM still hold about 0.4 V, and every NAND input is stale as
* V1P2 comes back. 18 fF from V1P2 carries most of the return into nb, which
* keeps the driver's PMOS off until the inputs settle.
xkick nb V1P2 cap_cmim w=3.5u l=3.5u

.ends birail_output
