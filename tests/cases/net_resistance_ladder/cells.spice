* reuband_core as extracted with resistance: g2 runs from C1 down a ladder of three 1 ohm
* steps, each with a 2 ohm rung to one finger of M2, and a stub that leads nowhere
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 rfin g2__c1 sky130_fd_pr__cap_mim_m3_1 l=45 w=45
X1 l2 g2__gate1 mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 mid g2__gate2 l2 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 l2 g2__gate3 mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Rw0 g2__c1 g2__n1 1
Rw1 g2__n1 g2__n2 1
Rw2 g2__n2 g2__n3 1
Rw3 g2__n1 g2__gate1 2
Rw4 g2__n2 g2__gate2 2
Rw5 g2__gate3 g2__n3 2
Rw6 g2__n3 g2__stub 7
Cw0 g2__n2 vss 1e-15
.ends reuband_core
