reuband model, S-parameters of one band code's card
.include @CARDS@

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
N1 p1 out 0 reuband_band@BAND@

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
sp lin 335 0.984e9 9e9
wrdata model_sp_band@BAND@.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
