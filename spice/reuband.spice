.subckt reuband rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd vss

* BLOCKS
Xcore rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss reuband_core
Xbias iref pd_int vb1 vb2 vb5 vb6 vbd mon vdd vss reuband_bias
Xdet rfout vbd det_en tsel mon atest vdd vss reuband_det

* OFF-CORE INDUCTORS
XL1 rfin vss reuband_ind l=3n        $ input resonance with the common-gate input near 2.3 GHz
XL2 vdd l2 reuband_ind l=4.4n        $ boost load, damped by R2; peaks near 3.5 GHz, which keeps S11 below -7 dB at ff, -20 C and 1.98 V
XL3 tank mid reuband_ind l=1.94n        $ tank, 4.488 GHz with both band switches off
XL4 vdd l4 reuband_ind l=3.3n        $ buffer load, with C8 peaks near 3.1 GHz to lift the lower edge of band code 0

* PAD LOADS
Cpad1 rfin vss 200f
Cpad2 l2 vss 200f
Cpad3 tank vss 200f
Cpad4 mid vss 200f
Cpad5 l4 vss 200f
Cpad6 rfout vss 200f
.ends reuband
