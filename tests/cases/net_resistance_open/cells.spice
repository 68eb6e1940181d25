* reuband_core as extracted with resistance: one finger of M2 has no wire to the others,
* and g5 has no wire resistors although C6 and M5 sit on different nodes
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 rfin g2__c1 sky130_fd_pr__cap_mim_m3_1 l=45 w=45
X1 l2 g2__gate1 mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 l2 g2__gate2 mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 tank g5__c6 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X4 c5 g5__gate1 vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.2
Rw0 g2__c1 g2__gate1 2
Rw1 g2__gate2 g2__n1 2
.ends reuband_core
