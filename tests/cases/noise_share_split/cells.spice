* reuband_core as extracted with resistance: M2 in three fingers, M1 in two, both with
* one finger's drain and source swapped, and the twins R2 and R2B
.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss
X0 l2__label4xt1 g2__a_100_200t0 mid__label5xt1 vss__label6xt1 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 mid__label5xt2 g2__a_100_200t1 l2__label4xt2 vss__label6xt2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 l2 g2__a_100_200t2 mid vss__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 tank__label1xt1 g1__a_300_400t0 rfin__label0xt1 vss__label6xt4 sky130_fd_pr__nfet_01v8 ad=0.8468 pd=6.13 as=0.8468 ps=6.13 w=5.84 l=0.25
X4 rfin g1__a_300_400t1 tank vss__label6xt5 sky130_fd_pr__nfet_01v8 ad=0.8468 pd=6.13 as=0.8468 ps=6.13 w=5.84 l=0.25
X5 l2__label4xt3 r2c vss__label6xt6 sky130_fd_pr__res_high_po_5p73 l=3.8
X6 r2c l2__label4xt4 vss__label6xt6 sky130_fd_pr__res_high_po_5p73 l=3.8
X7 rfin__label0xt2 g2__a_100_200t3 sky130_fd_pr__cap_mim_m3_1 l=45 w=45
X8 g2__a_100_200t4 vb2 vss__label6xt7 sky130_fd_pr__res_high_po_0p69 l=3.5
Rw0 g2__a_100_200t3 g2__a_100_200n0 5.0
Rw1 g2__a_100_200n0 g2__a_100_200t0 3.0
Rw2 g2__a_100_200n0 g2__a_100_200t1 3.0
Rw3 g2__a_100_200n0 g2__a_100_200t2 3.0
Rw4 mid mid__label5xt1 0.5
Rw5 mid__label5xt1 mid__label5xt2 0.5
Rw6 rfin rfin__label0xt1 1.2
Rw7 rfin__label0xt1 rfin__label0xt2 0.8
Cw0 g2__a_100_200n0 vss 1.2e-15
Cw1 mid vss 3.4e-15
.ends reuband_core
