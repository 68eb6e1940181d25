.subckt reuband_core rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss

* COMMON-GATE INPUT
* L = 0.25 um, so its current tracks the replica despite a VDS of half the replica's
XM1 tank g1 rfin vss sky130_fd_pr__nfet_01v8 w=46.7 l=0.25 nf=16 ad=6.77 as=7.62 pd=51.34 ps=57.76   $ 0.94 mA at tt, its gm held by the bias; 2.9 um fingers keep the gate poly short
XRB1 vb1 g1 vss sky130_fd_pr__res_high_po_0p35 l=4           $ 5 kohm, gate line under 12 ns with C2
XC2 l2 g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22               $ 0.97 pF, ten times M1's gate

* BOOST STAGE
* 5.3 mA through 241 um, moderate inversion
XM2 l2 g2 mid vss sky130_fd_pr__nfet_01v8 w=240.8 l=0.15 nf=86 ad=39.73 as=40.54 pd=269.18 ps=275.36   $ 2.8 um fingers as in its replica, gm/Id 11.2 at tt and 9.7 at ss_hot
XC1 rfin g2 sky130_fd_pr__cap_mim_m3_1 w=45 l=45             $ 4 pF against M2's gate and Miller load
XRB2 vb2 g2 vss sky130_fd_pr__res_high_po_0p69 l=3.5         $ 2.1 kohm, gate line near 12 ns with C1
XR2 l2 r2c vss sky130_fd_pr__res_high_po_5p73 l=3.8          $ two in parallel, 145 ohm, the same poly as the bias resistor RG
XR2B l2 r2c vss sky130_fd_pr__res_high_po_5p73 l=3.8
XCR2 r2c vdd sky130_fd_pr__cap_mim_m3_1 w=39 l=39            $ 3 pF; R2 carries no DC, so L2 carries all of M2's current

* MIDPOINT
XM6 mid vb6 vss vss sky130_fd_pr__nfet_01v8 w=168 l=0.25 nf=30 ad=24.36 as=25.98 pd=176.7 ps=188.48   $ 4.4 mA sink at tt, thirty fingers of its replica; its gate carries no signal, so wide fingers cost nothing
XC5 mid vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141           $ 40 pF, holds the midpoint at AC ground against the tank current

* BAND CAPACITORS
* both on for 3.432 GHz, C3 alone for 3.960 GHz, both off for 4.488 GHz
XC3 tank s3 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95          $ 246 fF in the kit's model
XM3 s3 g3 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=19.8 as=22.7 pd=123.96 ps=144.54   $ 6.3 ohm on at tt, 8.9 ohm at ss_hot and 1.62 V
XRP3 s3 g3b vss sky130_fd_pr__res_high_po_0p35 l=40          $ 41 kohm to the complement, off junction reverse-biased
XC4 tank s4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12          $ 296 fF, with C3 sets band code 0, whose S21 peaks at 3.53 GHz at tt and 3.41 GHz with high capacitance
XM4 s4 g4 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=19.8 as=22.7 pd=123.96 ps=144.54
XRP4 s4 g4b vss sky130_fd_pr__res_high_po_0p35 l=40

* SWITCH DRIVERS
XI3N g3b sw_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P g3b sw_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ3N g3 g3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ3P g3 g3b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4N g4b sw_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4P g4b sw_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ4N g4 g4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ4P g4 g4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER
* 5.7 mA at tt from the constant-gm line; L = 0.2 um keeps DIBL down
XM5 c5 g5 vss vss sky130_fd_pr__nfet_01v8 w=79.2 l=0.2 nf=36 ad=11.48 as=12.12 pd=89.64 ps=94.62   $ thirty-six fingers of its replica
XC6 tank g5 sky130_fd_pr__cap_mim_m3_1 w=34 l=34             $ 2.3 pF, ten times the buffer input, so the divider costs 0.8 dB
XRB5 vb5 g5 vss sky130_fd_pr__res_high_po_0p35 l=2           $ 3 kohm, the slowest gate line sets the wake-up
XC7 l4 f7 sky130_fd_pr__cap_mim_m3_1 w=22 l=22               $ feedback DC block
XR1 f7 g5 sky130_fd_pr__res_generic_po w=1 l=100             $ 4.9 kohm, raises the buffer's input resistance across the tank
XC8 l4 rfout sky130_fd_pr__cap_mim_m3_1 w=16 l=16            $ 0.52 pF, with L4 steps the 50 ohm load up towards band code 0

* BUFFER CASCODE
* Without it the tank, M5's gate-drain capacitance and L4 close a loop that takes K below 1
* near 4.4 GHz in band code 2 once the ground's route resistance is gone.
XM7 l4 vdd c5 vss sky130_fd_pr__nfet_01v8 w=79.2 l=0.15 nf=36 ad=11.48 as=12.12 pd=89.64 ps=94.62   $ M5's width, gate on vdd

.ends reuband_core
