reuband wake-up from power-down, every stage's bias current
.include spice/reuband.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
* power-down released at 300 ns into band 0
Vpd pd_int 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
Vmid sw_mid 0 pwl(0 0 300n 0 300.1n {vdd})
Vlo sw_lo 0 pwl(0 0 300n 0 300.1n {vdd})
Vdet det_en 0 0
Vtsel tsel 0 0

* SOURCE, LOAD AND METER
Rsrc src 0 50
Cblk1 src rfin 100p
Rload rfout 0 50
Cmeter atest 0 10p
Rmeter atest 0 1meg

Xdut rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd 0 reuband

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1000n

* stage currents through the off-core inductors
* L3 carries M1's drain current from the midpoint, so M6 takes the rest of M2's.
let i_m1 = i(l.xdut.xl1.lmain)
let i_m2 = i(l.xdut.xl2.lmain)
let i_m6 = i(l.xdut.xl2.lmain) + i(l.xdut.xl3.lmain)
let i_m5 = i(l.xdut.xl4.lmain)
wrdata wake.txt i_m1 i_m2 i_m6 i_m5
.endc
.end
