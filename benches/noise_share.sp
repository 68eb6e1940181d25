reuband output noise by device at 3.432 GHz, band code 0
.include spice/reuband.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
Vpd pd_int 0 0
Vmid sw_mid 0 {vdd}
Vlo sw_lo 0 {vdd}
Vdet det_en 0 0
Vtsel tsel 0 0

* SOURCE AT 290 K, NOISELESS LOAD
Vin src 0 dc 0 ac 1
Rsrc src srcr 50 temp=16.85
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
