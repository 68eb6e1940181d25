* reuband_core as extracted with resistance, with one wire of value 0
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 rfin g2__c1 sky130_fd_pr__cap_mim_m3_1 l=45 w=45
X1 l2 g2__gate1 mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Rw0 g2__c1 g2__n1 1.5
Rw1 g2__n1 g2__gate1 0
.ends reuband_core
