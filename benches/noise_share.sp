reuband output noise by device at 3.432 GHz, band code 0
.include spice/reuband.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
* Every pin is driven through 1 kohm, as from an on-chip driver.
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

* NOISELESS SOURCE AND LOAD
* An instance temp on a resistor is an offset from 27 C in ngspice 45, so the source
* is noiseless and the post script adds its 4 k T0 Rs at 290 K.
Vin src 0 dc 0 ac 1
Rsrc src srcr 50 noisy=0
Cblk1 srcr rfin 100p
Rload rfout 0 50 noisy=0
Cmeter atest 0 10p
Rmeter atest 0 1meg

Xdut rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd 0 reuband

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout) vin lin 3 3.428e9 3.436e9 1
setplot noise1
wrdata noise_share.txt all
.endc
.end
