reuband test mode, detector rise with a -30 dBm tone at each band centre
.include spice/reuband.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
* Every pin is driven through 1 kohm. Each band run starts from the operating point of its
* band step, with power-down released and the detector enabled, and the tone starts at 6 ns.
* The release from power-down is the wake bench's; the monitor run below switches the pins
* with 200 ps edges.
Vpd pd_drive 0 pwl(0 0 1 0)
Vmid sw_mid_drive 0 pwl(0 {vdd} 1 {vdd})
Vlo sw_lo_drive 0 pwl(0 {vdd} 1 {vdd})
Vdet det_en_drive 0 pwl(0 {vdd} 1 {vdd})
Vtsel tsel_drive 0 0
Rpd pd_drive pd_int 1k
Rmid sw_mid_drive sw_mid 1k
Rlo sw_lo_drive sw_lo 1k
Rdet det_en_drive det_en 1k
Rtsel tsel_drive tsel 1k

* TONE SOURCE AND METER
* 20 mV peak behind 50 ohm is -30 dBm available.
Vsig sig 0 sin(0 20m 3.432e9 6n)
Rsrc sig src 50
Cblk1 src rfin 100p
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
let vsup = @vdd[dc]
save v(atest)

* Each band run steps at 10 ps at most, 22 points a period at 4.488 GHz as in the whole
* bench, and is written on a 0.5 ns grid. The ripple on atest is under 0.03 mV, so the grid
* moves the window averages by a few uV. The quiet window is the 6 ns from the operating
* point to the tone, where atest holds its operating point.
* The detector output settles with the 1 kohm load across the 0.3 pF filter and the 10 pF
* meter, 12 ns, with the mirror's gate node a few ns behind it. The tone window is 90 to
* 110 ns after the tone starts, where the rise reads 0.03% low at tt and 0.1% at ss_hot.

* BAND 0
tran 0.5n 116n 0 10p
linearize v(atest)
wrdata testmode_band0.txt v(atest)

* BAND 1
alter @vlo[pwl] = [ 0 0 1 0 ]
alter @vsig[sin] = [ 0 20m 3.96e9 6n ]
tran 0.5n 116n 0 10p
linearize v(atest)
wrdata testmode_band1.txt v(atest)

* BAND 2
alter @vmid[pwl] = [ 0 0 1 0 ]
alter @vsig[sin] = [ 0 20m 4.488e9 6n ]
tran 0.5n 116n 0 10p
linearize v(atest)
wrdata testmode_band2.txt v(atest)

* MONITOR IN BAND 0, THEN IN THE PD STEP
* The monitor drives the meter through its 3.3 kohm load, 34 ns. The bias is up about 20 ns
* after the release at 2 ns, so the band reading at 240 to 260 ns is about seven time
* constants on. In the PD step the 0.3 V band level must fall to a quarter of the PD reading
* (16 uV at tt), which takes eleven time constants, so the PD reading stays 380 to 400 ns
* after the PD edge.
alter @vsig[sin] = [ 0 0 3.432e9 0 ]
alter @vlo[pwl] = [ 0 0 2n 0 2.2n $&vsup 260n $&vsup 260.2n 0 ]
alter @vmid[pwl] = [ 0 0 2n 0 2.2n $&vsup 260n $&vsup 260.2n 0 ]
alter @vpd[pwl] = [ 0 $&vsup 2n $&vsup 2.2n 0 260n 0 260.2n $&vsup ]
alter @vdet[pwl] = [ 0 0 1 0 ]
alter vtsel dc=$&vsup
tran 0.5n 660n
wrdata testmode_monitor.txt v(atest)
.endc
.end
