* reuband_core whose midpoint is one node, so only the ground has pieces
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 l2__label4xt5 g2__a_1t5 mid vss__label6xt57 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15
Rw0 vss vss__label6xt57 0.78
Rw1 g2__a_1t5 g2 7.87
.ends reuband_core
