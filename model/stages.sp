reuband model fit, DC transfer of M1, M2 and M5 about the bias point
.include @HEADER@
.include @NETLIST@

* BIAS POINT
* Every core pin is held at its voltage in the macro, less the core's own ground drop.
Vdd vdd 0 {vdd}
Vrfin rfin 0 @RFIN@
Vtank tank 0 @TANK@
Vmid mid 0 @MID@
Vl2 l2 0 @L2@
Vl4 l4 0 @L4@
Vrfout rfout 0 0
Vb1 vb1 0 @VB1@
Vb2 vb2 0 @VB2@
Vb5 vb5 0 @VB5@
Vb6 vb6 0 @VB6@
Vsm sw_mid 0 0
Vsl sw_lo 0 0

Xcore rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd 0 reuband_core

* SWEEPS
* The gate lines carry no DC, so each gate follows its bias pin, and each drain pin
* carries its own device's current alone.
* KLU solves the extracted core's resistor network at each sweep point about ten times
* faster than the default solver.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vb1 @M1_GATE@ Vtank @M1_DRAIN@
wrdata stage_m1.txt i(vtank)
dc Vb2 @M2_GATE@ Vl2 @M2_DRAIN@
wrdata stage_m2.txt i(vl2)
dc Vb5 @M5_GATE@ Vl4 @M5_DRAIN@
wrdata stage_m5.txt i(vl4)
.endc
.end
