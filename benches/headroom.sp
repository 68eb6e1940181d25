reuband stack headroom with a -25 dBm tone at each band centre
.include spice/reuband.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* CONTROLS
Vpd pd_drive 0 0
Vmid mid_drive 0 {vdd}
Vlo lo_drive 0 {vdd}
Vdet det_drive 0 0
Vtsel tsel_drive 0 0
Rpd pd_drive pd_int 1k
Rmid mid_drive sw_mid 1k
Rlo lo_drive sw_lo 1k
Rdet det_drive det_en 1k
Rtsel tsel_drive tsel 1k

* TONE SOURCE
* 35.6 mV peak behind 50 ohm is -25 dBm available.
Vsig sig 0 sin(0 35.6m 3.432e9 0)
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

* OPERATING POINT
* The op plot has no scale of its own, so a one-point scale is set before it is written.
op
let point = 0
* The extracted core's devices are numbered pieces, not named ones, so the saturation voltage
* of every MOSFET is written in ngspice's own table, and the post script groups the pieces
* under the schematic device that each one is a finger of.
show m : vdsat > headroom_vdsat.txt
* The feed is two pfets in parallel, so the larger Vdsat of the two is taken.
let vdsat_feed = abs(@m.xdut.xbias.xp2a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_feedb = abs(@m.xdut.xbias.xp2b.msky130_fd_pr__pfet_01v8[vdsat])
if vdsat_feedb > vdsat_feed
  let vdsat_feed = vdsat_feedb
end
let i_l1 = i(l.xdut.xl1.lmain)
let i_l2 = i(l.xdut.xl2.lmain)
let i_l3 = i(l.xdut.xl3.lmain)
let i_l4 = i(l.xdut.xl4.lmain)
setscale point
wrdata headroom_op.txt vdsat_feed i_l1 i_l2 i_l3 i_l4

* BAND 0
tran 2p 20n 16n 2p
let vds_m1 = v(xdut.tank) - v(rfin)
let vds_m2 = v(xdut.l2) - v(xdut.mid)
let vds_m5 = v(xdut.xcore.c5)
let vds_m7 = v(xdut.l4) - v(xdut.xcore.c5)
let vds_m6 = v(xdut.mid)
let vds_feed = v(vdd) - v(xdut.vb2)
wrdata headroom_band0.txt vds_m1 vds_m2 vds_m5 vds_m6 vds_m7 vds_feed

* BAND 1
alter @vlo[dc] = 0
alter @vsig[sin] = [ 0 35.6m 3.96e9 0 ]
tran 2p 20n 16n 2p
let vds_m1 = v(xdut.tank) - v(rfin)
let vds_m2 = v(xdut.l2) - v(xdut.mid)
let vds_m5 = v(xdut.xcore.c5)
let vds_m7 = v(xdut.l4) - v(xdut.xcore.c5)
let vds_m6 = v(xdut.mid)
let vds_feed = v(vdd) - v(xdut.vb2)
wrdata headroom_band1.txt vds_m1 vds_m2 vds_m5 vds_m6 vds_m7 vds_feed

* BAND 2
alter @vmid[dc] = 0
alter @vsig[sin] = [ 0 35.6m 4.488e9 0 ]
tran 2p 20n 16n 2p
let vds_m1 = v(xdut.tank) - v(rfin)
let vds_m2 = v(xdut.l2) - v(xdut.mid)
let vds_m5 = v(xdut.xcore.c5)
let vds_m7 = v(xdut.l4) - v(xdut.xcore.c5)
let vds_m6 = v(xdut.mid)
let vds_feed = v(vdd) - v(xdut.vb2)
wrdata headroom_band2.txt vds_m1 vds_m2 vds_m5 vds_m6 vds_m7 vds_feed
.endc
.end
