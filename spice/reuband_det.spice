.subckt reuband_det rfout vbd det_en tsel mon atest vdd vss

* TAP AND GATE BIAS
Xtap rfout gate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, about 8 fF seen on rfout
* Keep the gate resistor near 90 kohm. With much less, RF leaks back onto vbd, where the
* replica rectifies it and pulls the bias down, which cancels part of the rise.
Xbias vbd gate vss sky130_fd_pr__res_high_po_0p35 l=90 $ 90 kohm

* SQUARER
* The squarer is an exact copy of the vbd replica but runs at 1.2 times its current (0.85 to
* 1.9 over the corners), because its drain sits above the replica's and L=0.15 has strong DIBL.
Xsquare sqd gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica copy, weak inversion
Xenable mirror det_en sqd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable and cascode

* CURRENT MIRROR
* At 0.5 um the mirror's gate node, loaded by the wide output device, settled as slowly as
* the 12 ns output. At 0.25 um it follows a few ns behind.
Xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cell
Xoff mirror det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pull-up
Xout detout mirror vdd vdd sky130_fd_pr__pfet_01v8 w=58 l=0.25 nf=58 ad=8.41 as=8.7 pd=16.82 ps=19.4 $ 58 units, 280 uA at tt

* OUTPUT FILTER
* The rise is the load times the squarer's extra current, and the time constant is the load
* times the meter, so the load is 1 kohm and the mirror carries 2.7 times the current of a
* 2.7 kohm load. Test mode then costs 0.3 mW more and the output settles in 12 ns.
Xload detout vss vss sky130_fd_pr__res_high_po_1p41 l=3.14 $ 1 kohm, 12 ns with the meter
Xfilter detout vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF RF bypass

* TEST MUX
* The inverter pfet is long because at minimum length it leaks about 0.1 uA at ff_hot
* with tsel high, which counts against the power-down current.
Xinvn tselb tsel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select
Xinvp tselb tsel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage
Xdetn detout tselb atest vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 ohm max at 0.2 V
Xdetp detout tsel atest vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ idle below 0.8 V
Xmonn mon tsel atest vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 300 ohm max at 0.5 V
Xmonp mon tselb atest vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ idle below 0.8 V

* ESTIMATED WIRE LOADS
* Removed once the block is drawn and extracted.
Cw1 gate vss 2f
Cw2 detout vss 5f
Cw3 atest vss 20f

.ends reuband_det
