* birail: rail-order and brown-out hard reset
.subckt birail V1P2 V0P6 VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 RESETN

xdet V1P2 V0P6 VSS det_ok birail_detector
xref V1P2 VSS vbp ready birail_reference
xdiv V1P2 V0P6 VSS TRIM0 TRIM1 TRIM2 TRIM3 tap birail_divider
xcmp V1P2 VSS tap VREF vbp cmp_out birail_comparator
xdgl V1P2 VSS cmp_out ready bod_ok arm V0P6 vbp birail_deglitch
xout V1P2 VSS det_ok bod_ok arm RESETN birail_output

.ends birail
