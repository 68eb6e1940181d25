reuband supply power in normal and test mode, and supply current in power-down
.include spice/reuband.spice

* SUPPLY AND REFERENCE
* The reference current comes from its own supply, so i(vdd) is the macro alone.
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
* normal band 0, test mode from 400 ns, power-down from 800 ns,
* then power-down with the band switches driven on (1.4 us both, 1.8 us sw_mid alone)
Vpd pd_int 0 pwl(0 0 800n 0 800.1n {vdd})
Vmid sw_mid 0 pwl(0 {vdd} 800n {vdd} 800.1n 0 1400n 0 1400.1n {vdd})
Vlo sw_lo 0 pwl(0 {vdd} 800n {vdd} 800.1n 0 1400n 0 1400.1n {vdd} 1800n {vdd} 1800.1n 0)
Vdet det_en 0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0)
Vtsel tsel 0 pwl(0 0 800n 0 800.1n {vdd})

* SOURCE, LOAD AND METER
Rsrc src 0 50
Cblk1 src rfin 100p
Rload rfout 0 50
Cmeter atest 0 10p
Rmeter atest 0 1meg

Xdut rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd 0 reuband

.control
set num_threads=1
let vsup = @vdd[dc]
tran 0.5n 2200n

meas tran inormal avg i(vdd) from=300n to=400n
meas tran itest avg i(vdd) from=700n to=800n
meas tran ipd0 avg i(vdd) from=1300n to=1400n
meas tran ipd1 avg i(vdd) from=1700n to=1800n
meas tran ipd2 avg i(vdd) from=2100n to=2200n

let pnormal = -inormal*vsup*1e3
let ptest = -itest*vsup*1e3
let psupply = pnormal
if ptest > psupply
  let psupply = ptest
end

* power-down current, worst of the three switch states
let ipd = -ipd0*1e6
if -ipd1*1e6 > ipd
  let ipd = -ipd1*1e6
end
if -ipd2*1e6 > ipd
  let ipd = -ipd2*1e6
end
echo "normal_mw = $&pnormal"
echo "test_mw = $&ptest"
echo "supply_mw = $&psupply"
echo "pd_ua = $&ipd"
.endc
.end
