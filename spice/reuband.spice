.include ../layout/reuband_core_wires.spice

.subckt reuband rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd vss

* BLOCKS
Xcore rfin_c l2 tank_c mid_c l4_c rfout_c vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss_c reuband_core
Xbias iref pd_int vb1 vb2 vb5 vb6 vbd mon vdd vss reuband_bias
Xdet rfout vbd det_en tsel mon atest vdd vss reuband_det

* CORE ROUTES
* Resistance of the core's RF and ground routes, counted from the drawn geometry by the
* layout script, since the core is extracted with capacitance only.
Rwrfin rfin rfin_c {rw_rfin}
Rwtank tank tank_c {rw_tank}
Rwmid mid mid_c {rw_mid}
Rwl4 l4 l4_c {rw_l4}
Rwrfout rfout rfout_c {rw_rfout}
Rwvss vss vss_c {rw_vss}

* OFF-CORE INDUCTORS
XL1 rfin vss reuband_ind l=3n        $ input resonance with the common-gate input near 2.3 GHz
XL2 vdd l2 reuband_ind l=4n          $ boost load, damped by R2
XL3 tank mid reuband_ind l=2.39n        $ tank, 4.488 GHz with both band switches off
XL4 vdd l4 reuband_ind l=2.2n        $ buffer load, resonates the output near the upper band for S22

* PAD LOADS
Cpad1 rfin vss 200f
Cpad2 l2 vss 200f
Cpad3 tank vss 200f
Cpad4 mid vss 200f
Cpad5 l4 vss 200f
Cpad6 rfout vss 200f
.ends reuband
