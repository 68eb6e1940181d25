* the core is missing: only the blocks around it, which have ground and midpoint pieces
.subckt reuband_bias iref vb1 vdd vss
Rb0 vss vss__label1xt0 0.5
Rb1 mid mid__label1xt0 0.5
.ends reuband_bias

.subckt reuband_ind p n l=1n
Lser p mid {l}
Rloss mid n {2*3.14159265*4e9*l/10}
.ends reuband_ind
