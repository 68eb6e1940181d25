reuband supply power in normal and test mode, and supply current in power-down
.include spice/reuband.spice

* SUPPLY AND REFERENCE
* The reference current comes from its own supply, so i(vdd) is the macro alone.
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
* Every pin is driven through 1 kohm with 200 ps edges.
* normal band 0 from the operating point, test mode from 100 ns, power-down from 400 ns,
* then power-down with the band switches driven on (1.0 us both, 1.4 us sw_mid alone)
* The supply current in test mode follows the detector output, which charges the meter with
* a 12 ns time constant, so it is read from 200 ns after det_en. The
* power-down current never settles in a run of this length, because the bias nodes go on
* discharging (2% in 20 ns at tt, 600 ns after the edge). Each power-down state is therefore
* read 500 to 600 ns after power-down and 300 to 400 ns after each switch change, whatever
* the length of normal and test mode before it.
Vpd pd_drive 0 pwl(0 0 400n 0 400.2n {vdd})
Vmid sw_mid_drive 0 pwl(0 {vdd} 400n {vdd} 400.2n 0 1000n 0 1000.2n {vdd})
Vlo sw_lo_drive 0 pwl(0 {vdd} 400n {vdd} 400.2n 0 1000n 0 1000.2n {vdd} 1400n {vdd} 1400.2n 0)
Vdet det_en_drive 0 pwl(0 0 100n 0 100.2n {vdd} 400n {vdd} 400.2n 0)
Vtsel tsel_drive 0 pwl(0 0 400n 0 400.2n {vdd})
Rpd pd_drive pd_int 1k
Rmid sw_mid_drive sw_mid 1k
Rlo sw_lo_drive sw_lo 1k
Rdet det_en_drive det_en 1k
Rtsel tsel_drive tsel 1k

* SOURCE, LOAD AND METER
Rsrc src 0 50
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
save v(vdd) i(vdd)

* The trapezoidal rule leaves a sample-to-sample ringing of a few uA on i(vdd) after the
* power-down edge, a thousand times the power-down current, so Gear integration is used.
option method=gear
tran 0.5n 1800n
wrdata power.txt v(vdd) i(vdd)
.endc
.end
