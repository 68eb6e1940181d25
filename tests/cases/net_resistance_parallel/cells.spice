* reuband_core as extracted with resistance: the port node mid reaches the shared drain and
* source node of M6 and M2 through 3 + 3 ohm and, in parallel, through 12 ohm
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 mid__d1 vb6 vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X1 l2 g2 mid__d1 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 mid__m1 vss sky130_fd_pr__cap_mim_m3_1 l=141 w=141
Rw0 mid mid__m1 3
Rw1 mid__m1 mid__d1 3000m
Rw2 mid mid__d1 0.012k
.ends reuband_core
