* reuband_core with route resistance on other nets only, and names that only begin like vss and mid
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 l2__label4xt5 g2__a_1t5 mid vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15
Rw0 g2__a_1t5 g2 7.87
Rw1 vss mid 4.5
Rw2 vssx vss 1.5
Rw3 midpoint midpoint__a 0.25
Rw4 vss_1 vss_2 0.25
.ends reuband_core
