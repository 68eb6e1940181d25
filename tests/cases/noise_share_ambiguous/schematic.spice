* two resistors on the same nets that differ in length, which no extraction can tell apart
.subckt reuband_core l2 r2c vss
XR2 l2 r2c vss sky130_fd_pr__res_high_po_5p73 l=3.8
XR2B l2 r2c vss sky130_fd_pr__res_high_po_5p73 l=5.2
.ends reuband_core
