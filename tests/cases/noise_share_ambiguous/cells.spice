* reuband_core as extracted
.subckt reuband_core l2 r2c vss
X0 l2__label4xt1 r2c vss sky130_fd_pr__res_high_po_5p73 l=3.8
X1 r2c l2__label4xt2 vss sky130_fd_pr__res_high_po_5p73 l=5.2
Rw0 l2 l2__label4xt1 0.4
Rw1 l2 l2__label4xt2 0.4
.ends reuband_core
