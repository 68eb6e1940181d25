reuband start-up of the constant-gm reference from a supply ramp
.include spice/reuband.spice

* SUPPLY AND REFERENCE
* vdd ramps from 0 V over 2 us with power-down low, as at power-on. The outside reference is
* already up, as it is in the receiver.
Vdd vdd 0 pwl(0 0 2u {vdd})
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
* Each pin follows vdd through 1 kohm, since the sequencer's outputs rise with the supply.
Rpd pd_int 0 1k
Rmid sw_mid vdd 1k
Rlo sw_lo vdd 1k
Rdet det_en 0 1k
Rtsel tsel 0 1k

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

* The record ends 600 ns after the ramp. python/settle.py checks that every current is steady
* over its last 10%, from 340 ns after the ramp, and takes the final value from its last 2%.
* That is about seven time constants of a stage that settles to 2% in 200 ns, as in the wake
* bench.
tran 0.2n 2.6u

* stage currents through the off-core inductors
let i_m1 = i(l.xdut.xl1.lmain)
let i_m2 = i(l.xdut.xl2.lmain)
let i_m6 = i(l.xdut.xl2.lmain) + i(l.xdut.xl3.lmain)
let i_m5 = i(l.xdut.xl4.lmain)
wrdata startup.txt i_m1 i_m2 i_m6 i_m5
.endc
.end
