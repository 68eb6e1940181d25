reuband test mode, detector rise with a -30 dBm tone at each band centre
.include spice/reuband.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
* Each run leaves power-down at 2 ns into its band step. The tone starts at 480 ns.
Vpd pd_int 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vmid sw_mid 0 pwl(0 0 2n 0 2.1n {vdd})
Vlo sw_lo 0 pwl(0 0 2n 0 2.1n {vdd})
Vdet det_en 0 pwl(0 0 2n 0 2.1n {vdd})
Vtsel tsel 0 0

* TONE SOURCE AND METER
* 20 mV peak behind 50 ohm is -30 dBm available.
Vsig sig 0 sin(0 20m 3.432e9 480n)
Rsrc sig src 50
Cblk1 src rfin 100p
Rload rfout 0 50
Cmeter atest 0 10p
Rmeter atest 0 1meg

Xdut rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd 0 reuband

.control
set num_threads=1
let vsup = @vdd[dc]

* BAND 0
tran 5p 800n 0 5p
meas tran quiet0 avg v(atest) from=460n to=480n
set quiet0 = "$&quiet0"
meas tran tone0 avg v(atest) from=780n to=800n
set tone0 = "$&tone0"

* BAND 1
alter @vlo[pwl] = [ 0 0 1 0 ]
alter @vsig[sin] = [ 0 20m 3.96e9 480n ]
tran 5p 800n 0 5p
meas tran quiet1 avg v(atest) from=460n to=480n
set quiet1 = "$&quiet1"
meas tran tone1 avg v(atest) from=780n to=800n
set tone1 = "$&tone1"

* BAND 2
alter @vmid[pwl] = [ 0 0 1 0 ]
alter @vsig[sin] = [ 0 20m 4.488e9 480n ]
tran 5p 800n 0 5p
meas tran quiet2 avg v(atest) from=460n to=480n
set quiet2 = "$&quiet2"
meas tran tone2 avg v(atest) from=780n to=800n
set tone2 = "$&tone2"

* MONITOR IN BAND 0, THEN IN THE PD STEP
alter @vsig[sin] = [ 0 0 3.432e9 0 ]
alter @vmid[pwl] = [ 0 0 2n 0 2.1n $&vsup ]
alter @vlo[pwl] = [ 0 0 2n 0 2.1n $&vsup 400n $&vsup 400.1n 0 ]
alter @vmid[pwl] = [ 0 0 2n 0 2.1n $&vsup 400n $&vsup 400.1n 0 ]
alter @vpd[pwl] = [ 0 $&vsup 2n $&vsup 2.1n 0 400n 0 400.1n $&vsup ]
alter @vdet[pwl] = [ 0 0 1 0 ]
alter vtsel dc=$&vsup
tran 0.5n 800n
meas tran monband avg v(atest) from=380n to=400n
set monband = "$&monband"
meas tran monpd avg v(atest) from=780n to=800n
set monpd = "$&monpd"

let rise0 = ($tone0 - $quiet0)*1e3
let rise1 = ($tone1 - $quiet1)*1e3
let rise2 = ($tone2 - $quiet2)*1e3
let risemin = rise0
if rise1 < risemin
  let risemin = rise1
end
if rise2 < risemin
  let risemin = rise2
end
let monband_mv = $monband*1e3
let monpd_mv = $monpd*1e3
echo "rise_3432_mv = $&rise0"
echo "rise_3960_mv = $&rise1"
echo "rise_4488_mv = $&rise2"
echo "rise_min_mv = $&risemin"
echo "monitor_band_mv = $&monband_mv"
echo "monitor_pd_mv = $&monpd_mv"
.endc
.end
