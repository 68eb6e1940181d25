* The cells of bench noise_share, without the core
* reuband_ind
.subckt reuband_ind p n l=1n
Lmain p mid {l}
Rloss mid n {2*3.14159265*4e9*l/10}
.ends reuband_ind
