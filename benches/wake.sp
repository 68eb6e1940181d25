reuband wake-up from power-down, twice, every stage's bias current
.include spice/reuband.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
* Released at 10 ns into band 0 from the power-down operating point, powered down at 410 ns
* and released again at 710 ns. The midpoint and tank float in power-down and keep their
* charge, so the second wake starts from a different state than the first. python/settle.py
* is given the same three times.
* Each on-period is 400 ns. A stage that settles to 2% in the row's 200 ns has a tail of about
* 51 ns, and python/settle.py takes the final current from the last 2% of the on-period, so
* that is read about seven of those time constants after the release.
.param edge=200p
.param twake1=10n tsleep=410n twake2=710n
Vpd pd_drive 0 pwl(0 {vdd} {twake1} {vdd} {twake1+edge} 0 {tsleep} 0 {tsleep+edge} {vdd}
+ {twake2} {vdd} {twake2+edge} 0)
Vmid mid_drive 0 pwl(0 0 {twake1} 0 {twake1+edge} {vdd} {tsleep} {vdd} {tsleep+edge} 0
+ {twake2} 0 {twake2+edge} {vdd})
Vlo lo_drive 0 pwl(0 0 {twake1} 0 {twake1+edge} {vdd} {tsleep} {vdd} {tsleep+edge} 0
+ {twake2} 0 {twake2+edge} {vdd})
Vdet det_drive 0 0
Vtsel tsel_drive 0 0
Rpd pd_drive pd_int 1k
Rmid mid_drive sw_mid 1k
Rlo lo_drive sw_lo 1k
Rdet det_drive det_en 1k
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
tran 0.1n 1110n

* stage currents through the off-core inductors
* L3 carries M1's drain current from the midpoint, so M6 takes the rest of M2's.
let i_m1 = i(l.xdut.xl1.lmain)
let i_m2 = i(l.xdut.xl2.lmain)
let i_m6 = i(l.xdut.xl2.lmain) + i(l.xdut.xl3.lmain)
let i_m5 = i(l.xdut.xl4.lmain)
wrdata wake.txt i_m1 i_m2 i_m6 i_m5
.endc
.end
