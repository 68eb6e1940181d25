.subckt reuband_ind p n l=1n
* series loss fixed at 2 pi 4 GHz L / 10, so Q is 10 at 4 GHz only
Lmain p mid {l}
Rloss mid n {2*3.14159265*4e9*l/10}
.ends reuband_ind
