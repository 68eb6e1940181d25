reuband S-parameters, 0.1 to 10 GHz, every band code and power-down
.include spice/reuband.spice
* signoff/reuband_core.toml lists only the core as a cell, so the other blocks come from their
* schematics here. Where a configuration lists them as cells, signoff drops these copies.
.include spice/reuband_bias.spice
.include spice/reuband_det.spice
.include spice/reuband_ind.spice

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

* PORTS
* The input port is AC-coupled, so L1 alone carries M1's current. The load gives rfout its DC path.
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
let vsup = @vdd[dc]

* Points are 20 MHz apart. Against a 10 MHz grid this reads S21 at the band centres up to
* 0.006 dB lower, where python/sparam.py interpolates, and every K minimum within 0.15%.

sp lin 496 0.1e9 10e9
wrdata sp_band0.txt s_1_1 s_2_1 s_1_2 s_2_2

alter vlo dc=0
sp lin 496 0.1e9 10e9
wrdata sp_band1.txt s_1_1 s_2_1 s_1_2 s_2_2

alter vmid dc=0
sp lin 496 0.1e9 10e9
wrdata sp_band2.txt s_1_1 s_2_1 s_1_2 s_2_2

alter vpd dc=$&vsup
sp lin 496 0.1e9 10e9
wrdata sp_pd.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
