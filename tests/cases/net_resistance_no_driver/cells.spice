* reuband_core as extracted with resistance, without C1 and without a node named tank
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 rfin__s1 g1__gate1 tank__d1 vss sky130_fd_pr__nfet_01v8 ad=0.8468 pd=6.13 as=0.8468 ps=6.13 w=5.84 l=0.25
X1 l2 g2__gate1 mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 l2 g2__gate2 mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Rw0 g2__gate1 g2__gate2 4
Rw1 tank__d1 tank__t1 1.5
Rw2 rfin rfin__s1 2.5
.ends reuband_core
