reuband model fit, operating point and AC of the macro for each band code
.include @HEADER@
.include @NETLIST@
.include @TOP@

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
Vpd pd_drive 0 0
Vmid sw_mid_drive 0 {vdd}
Vlo sw_lo_drive 0 {vdd}
Vdet det_en_drive 0 0
Vtsel tsel_drive 0 0
Rpd pd_drive pd_int 1k
Rmid sw_mid_drive sw_mid 1k
Rlo sw_lo_drive sw_lo 1k
Rdet det_en_drive det_en 1k
Rtsel tsel_drive tsel 1k

* PORTS
* The model's input port lies ahead of the 100 pF block, as in the S-parameter bench.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1 rfin 100p
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Cmeter atest 0 10p
Rmeter atest 0 1meg

Xdut rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd 0 reuband

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BIAS POINT
* The extracted core holds its own route resistance, so its rfin and vss pins are the macro's
* rfin and ground, and ground is written as a vector of zeros beside the other nets.
op
let vss = 0 * v(rfin)
wrdata op.txt vss v(rfin) v(xdut.tank) v(xdut.mid) v(xdut.l2) v(xdut.l4) v(xdut.vb1) v(xdut.vb2) v(xdut.vb5) v(xdut.vb6)

* BAND CODES 0, 1 AND 2
* The grid steps by 24 MHz, so every band centre is a sweep point.
sp lin 335 0.984e9 9e9
wrdata sp_band0.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 335 0.984e9 9e9
let vss = 0 * v(rfin)
wrdata nodes_band0.txt v(p1) v(rfin) v(xdut.xcore.g1) v(xdut.tank) v(xdut.xcore.g2) v(xdut.mid) v(xdut.l2) v(xdut.xcore.g5) v(xdut.l4) vss

alter vlo dc=0
sp lin 335 0.984e9 9e9
wrdata sp_band1.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 335 0.984e9 9e9
let vss = 0 * v(rfin)
wrdata nodes_band1.txt v(p1) v(rfin) v(xdut.xcore.g1) v(xdut.tank) v(xdut.xcore.g2) v(xdut.mid) v(xdut.l2) v(xdut.xcore.g5) v(xdut.l4) vss

alter vmid dc=0
sp lin 335 0.984e9 9e9
wrdata sp_band2.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 335 0.984e9 9e9
let vss = 0 * v(rfin)
wrdata nodes_band2.txt v(p1) v(rfin) v(xdut.xcore.g1) v(xdut.tank) v(xdut.xcore.g2) v(xdut.mid) v(xdut.l2) v(xdut.xcore.g5) v(xdut.l4) vss
.endc
.end
