* reuband_core as extracted, with X2's gate on mid and its drain on g2, which no schematic device has
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 l2__label4xt1 g2__a_100_200t0 mid__label5xt1 vss__label6xt1 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 mid__label5xt2 g2__a_100_200t1 l2__label4xt2 vss__label6xt2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 g2__a_100_200t2 mid l2 vss__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Rw0 g2__a_100_200t0 g2__a_100_200t1 3.0
Rw1 g2__a_100_200t1 g2__a_100_200t2 3.0
.ends reuband_core
