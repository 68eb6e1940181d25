* reuband_core as extracted with resistance, cut down to the stack nfets: M1 in two pieces,
* M2 in three with one piece's drain and source swapped, M5, M6 and the cascode M7 in two each,
* and a wire
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 l2__label4xt1 g2__a_100_200t0 mid__label5xt1 vss__label6xt1 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15
X1 mid__label5xt2 g2__a_100_200t1 l2__label4xt2 vss__label6xt2 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15
X2 l2 g2__a_100_200t2 mid vss__label6xt3 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15
X3 tank__label1xt1 g1__a_300_400t0 rfin__label0xt1 vss__label6xt4 sky130_fd_pr__nfet_01v8 w=5.84 l=0.25
X4 tank g1__a_300_400t1 rfin vss__label6xt5 sky130_fd_pr__nfet_01v8 w=5.84 l=0.25
X5 c5__a_700_800n1 g5__a_500_600t0 vss__label6xt6 vss__label6xt6 sky130_fd_pr__nfet_01v8 w=2.2 l=0.2
X6 c5 g5__a_500_600t1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.2
X7 mid__label5xt3 vb6 vss__label6xt7 vss__label6xt7 sky130_fd_pr__nfet_01v8 w=2.8 l=0.25
X8 mid vb6 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.25
X9 l4__label7xt1 vdd__label13xt1 c5__a_700_800n1 vss__label6xt8 sky130_fd_pr__nfet_01v8 w=2.2 l=0.15
X10 c5 vdd l4 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15
Rw0 mid mid__label5xt1 0.5
.ends reuband_core
