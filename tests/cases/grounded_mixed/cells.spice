* reuband_core as extracted with resistance, with a block before and after it that uses the
* same net names; the ground and midpoint pieces are joined by Rv* and Rm* alone
.subckt reuband_bias iref vb1 vdd vss
Rb0 vss vss__label1xt0 0.5
Rb1 mid mid__label1xt0 0.5
X0 vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends reuband_bias

.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 l2__label4xt5 g2__a_1t5 mid__label5xt32 vss__label6xt57 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15
X1 vss__label6xt20 g5 vss__label6xt21 sky130_fd_pr__res_high_po_0p35 l=2
Rv0 vss vss__label6xn1 0.78
Rv1 vss__label6xn1 vss__label6xt57 12.5
Rv2 VSS__label6xt20 vss__label6xn1 185 $ contact
Rv3 vss__label6xt21
+ vss__label6xn1 3.25
Rm0 mid mid__label5xn2298 1.7956
Rm1   mid__label5xn2298   mid__label5xt32   120.626
Rx0 vss mid__label5xt32 4.5
Rx1 vss__label6xt57 g2__a_1t5 2.5
Rx2 vssx vss 1.5
Rx3 vss__label6xt20 vssx__a 1.5
Rx4 midpoint midpoint__a 0.25
Rx5 mid midpoint 0.25
Rx6 g2__a_1t5 g2 7.87
Cw0 vss__label6xn1 vss__label6xt57 1e-15
Cw1 mid mid__label5xt32 2e-15
.ends reuband_core

.subckt reuband_ind p n l=1n
Lser p mid {l}
Rloss mid n {2*3.14159265*4e9*l/10}
Rtest mid mid__a 5
.ends reuband_ind
