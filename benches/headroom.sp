reuband stack headroom with a -25 dBm tone at each band centre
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

* TONE SOURCE
* 35.6 mV peak behind 50 ohm is -25 dBm available.
Vsig sig 0 sin(0 35.6m 3.432e9 0)
Rsrc sig src 50
Cblk1 src rfin 100p
Rload rfout 0 50
Cmeter atest 0 10p
Rmeter atest 0 1meg

Xdut rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd 0 reuband

.control
set num_threads=1
let vsup = @vdd[dc]

op
let sat = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
set sat1 = "$&sat"
let sat = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
set sat2 = "$&sat"
let sat = @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
set sat6 = "$&sat"
let sat = abs(@m.xdut.xbias.xp2.msky130_fd_pr__pfet_01v8[vdsat])
set satp = "$&sat"

* BAND 0
tran 2p 20n 16n 2p
let low = vecmin(v(xdut.tank) - v(rfin))
set m1b0 = "$&low"
let low = vecmin(v(xdut.l2) - v(xdut.mid))
set m2b0 = "$&low"
let low = vecmin(v(xdut.mid))
set m6b0 = "$&low"
let low = const.vsup - vecmax(v(xdut.vb2))
set mpb0 = "$&low"

* BAND 1
alter @vlo[dc] = 0
alter @vsig[sin] = [ 0 35.6m 3.96e9 0 ]
tran 2p 20n 16n 2p
let low = vecmin(v(xdut.tank) - v(rfin))
set m1b1 = "$&low"
let low = vecmin(v(xdut.l2) - v(xdut.mid))
set m2b1 = "$&low"
let low = vecmin(v(xdut.mid))
set m6b1 = "$&low"
let low = const.vsup - vecmax(v(xdut.vb2))
set mpb1 = "$&low"

* BAND 2
alter @vmid[dc] = 0
alter @vsig[sin] = [ 0 35.6m 4.488e9 0 ]
tran 2p 20n 16n 2p
let low = vecmin(v(xdut.tank) - v(rfin))
set m1b2 = "$&low"
let low = vecmin(v(xdut.l2) - v(xdut.mid))
set m2b2 = "$&low"
let low = vecmin(v(xdut.mid))
set m6b2 = "$&low"
let low = const.vsup - vecmax(v(xdut.vb2))
set mpb2 = "$&low"

* HEADROOM, LEAST OVER THE BANDS
compose least values $m1b0 $m1b1 $m1b2
let h1 = (vecmin(least) - $sat1)*1e3
compose least values $m2b0 $m2b1 $m2b2
let h2 = (vecmin(least) - $sat2)*1e3
compose least values $m6b0 $m6b1 $m6b2
let h6 = (vecmin(least) - $sat6)*1e3
compose least values $mpb0 $mpb1 $mpb2
let hp = (vecmin(least) - $satp)*1e3
compose all values $&h1 $&h2 $&h6 $&hp
let hmin = vecmin(all)
echo "headroom_m1_mv = $&h1"
echo "headroom_m2_mv = $&h2"
echo "headroom_m6_mv = $&h6"
echo "headroom_vb2_feed_mv = $&hp"
echo "headroom_min_mv = $&hmin"
.endc
.end
