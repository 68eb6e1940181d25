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
set wr_singlescale
set wr_vecnames

* BIAS POINT
op
wrdata op.txt v(xdut.vss_c) v(xdut.rfin_c) v(xdut.tank_c) v(xdut.mid_c) v(xdut.l2) v(xdut.l4_c) v(xdut.vb1) v(xdut.vb2) v(xdut.vb5) v(xdut.vb6)

* BAND CODES 0, 1 AND 2
* The grid steps by 24 MHz, so every band centre is a sweep point.
sp lin 335 0.984e9 9e9
wrdata sp_band0.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 335 0.984e9 9e9
wrdata nodes_band0.txt v(p1) v(xdut.rfin_c) v(xdut.xcore.g1) v(xdut.tank_c) v(xdut.xcore.g2) v(xdut.mid_c) v(xdut.l2) v(xdut.xcore.g5) v(xdut.l4_c) v(xdut.vss_c)

alter vlo dc=0
sp lin 335 0.984e9 9e9
wrdata sp_band1.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 335 0.984e9 9e9
wrdata nodes_band1.txt v(p1) v(xdut.rfin_c) v(xdut.xcore.g1) v(xdut.tank_c) v(xdut.xcore.g2) v(xdut.mid_c) v(xdut.l2) v(xdut.xcore.g5) v(xdut.l4_c) v(xdut.vss_c)

alter vmid dc=0
sp lin 335 0.984e9 9e9
wrdata sp_band2.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 335 0.984e9 9e9
wrdata nodes_band2.txt v(p1) v(xdut.rfin_c) v(xdut.xcore.g1) v(xdut.tank_c) v(xdut.xcore.g2) v(xdut.mid_c) v(xdut.l2) v(xdut.xcore.g5) v(xdut.l4_c) v(xdut.vss_c)
.endc
.end
