* reuband_core with a resistor whose value is not a number
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
Rw0 vss vss__label6xt57 0.78
Rw1 mid mid__label5xt32 1.7956
Rw2 g2__a_1t5 g2 7,87
.ends reuband_core
