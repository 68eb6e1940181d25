reuband model check, a tone at 3.960 GHz through the macro, band code 1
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
Vlo sw_lo_drive 0 0
Vdet det_en_drive 0 0
Vtsel tsel_drive 0 0
Rpd pd_drive pd_int 1k
Rmid sw_mid_drive sw_mid 1k
Rlo sw_lo_drive sw_lo 1k
Rdet det_en_drive det_en 1k
Rtsel tsel_drive tsel 1k

* SOURCE AND LOAD
.param amplitude=@AMPLITUDE@
Vsrc src 0 sin(0 {amplitude} 3.96e9)
Rsrc src p1 50
Cblk1 p1 rfin 100p
Rload rfout 0 50
Cmeter atest 0 10p
Rmeter atest 0 1meg

Xdut rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd 0 reuband

* KLU solves the extracted core's resistor network several times faster than the default
* solver in a transient. The noise decks keep the default solver, which KLU breaks in .noise.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p @STOP@ 0 4p
linearize v(src) v(rfout)
wrdata @OUTPUT@ v(src) v(rfout)
.endc
.end
