.subckt reuband_bias iref pd_int vb1 vb2 vb5 vb6 vbd mon vdd vss

* REFERENCE
* iref is fed from outside and stays on in power-down, so its diode never opens and draws nothing from vdd
XN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 20 uA
XNP vp iref ns vss sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 ad=1.33 as=2.67 pd=0.58 ps=10.36    $ 40 uA into the pfet line, wider for its switch drop
XNS ns pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74     $ low density for mirror headroom
XPU vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ turns every mirror off in power-down

* POWER-DOWN COMPLEMENT
XIN pdb pd_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP pdb pd_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONSTANT-GM REFERENCE
* XGB is four times XGA, so XGA settles where its gm is about 1/RG. M1, M6 and the midpoint
* replica are mirrored from it and hold gm rather than current over process and temperature.
XGA na na vss vss sky130_fd_pr__nfet_01v8 w=3.73 l=0.25 ad=1.08 as=1.08 pd=8.04 ps=8.04      $ the first M1 replica's size, 72 uA at tt
XGB nb na rg vss sky130_fd_pr__nfet_01v8 w=14.9 l=0.25 nf=4 ad=2.16 as=3.24 pd=1.16 ps=9.19
XRG rg vss vss sky130_fd_pr__res_high_po_0p69 l=1.2            $ 1 kohm, sets the input conductance near 40 mS
XQA na nb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XQB nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XGN na pd_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP nb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* While na sits near vss the weak pull-up turns XSK on, which pulls nb down and starts the loop.
* Once the loop carries current XSN holds su low. XSP is off in power-down, so nothing flows there.
XSP su pd_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN su na vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK nb su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD su pd_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB1: M1 REPLICA, 117 uA AT TT
XP1 vb1 nb vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=13 ad=8.12 as=8.12 pd=8.06 ps=8.06
XD1 vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=5.84 l=0.25 nf=2 ad=0.85 as=1.69 pd=0.58 ps=6.42    $ M1 over 8, two of its fingers
XN1 vb1 pd_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB6: M6 REPLICA, 144 uA AT TT
XP6 vb6 nb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=4.64 ps=15.54
XD6 vb6 vb6 vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.25 ad=1.62 as=1.62 pd=11.78 ps=11.78    $ M6 over 30, one of its fingers
XN6 vb6 pd_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB5: M5 REPLICA, 180 uA AT TT
* Fed from the constant-gm line like M1 and M6, so M5's gm falls less at ss_hot.
XP5 vb5 nb vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=0.5 nf=16 ad=11.02 as=12.4 pd=5.51 ps=18.44   $ wider than XP6, because M5's drain sits below its replica's behind the cascode
XD5 vb5 vb5 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.2 ad=0.64 as=0.64 pd=4.98 ps=4.98     $ M5 over 36, one of its fingers
XN5 vb5 pd_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VB2: MIDPOINT REPLICA, 180 uA AT TT
* The replica source sits on R3 near the midpoint's voltage. Part of its current is the fixed
* reference and part the constant-gm line, which goes as 1/R squared, so the midpoint holds
* over the resistor corners and rises with temperature, where M1 needs more overdrive.
XP2A vb2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32     $ 75 uA
XP2B vb2 nb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06   $ 108 uA at tt
XD2 vb2 vb2 mr vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=0.81 as=1.62 pd=0.58 ps=6.76   $ M2 over 43, two of its fingers
XR3 mr vss vss sky130_fd_pr__res_high_po_0p69 l=2.8          $ 1.75 kohm, splits the headroom between M1 and the feed at ss_hot
XN2 vb2 pd_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBD: DETECTOR BIAS
XPD vbd vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.18 ps=2.18    $ 2 uA
XDD vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ copy of the squarer, weak inversion
XND vbd pd_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BRANCH MONITOR
* Copies of M1, M6 and M5 at their gate lines. M2 carries M1 plus M6, so those two cover the stack.
XK1 sum vb1 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.25 ad=0.19 as=0.19 pd=1.92 ps=1.92   $ M1 over 70
XK6 sum vb6 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.46 as=0.46 pd=3.78 ps=3.78      $ M6 over 100
XK5 sum vb5 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.25 ad=0.23 as=0.23 pd=2.18 ps=2.18    $ M5 over 100
XPM sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XPM2 mon sum vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XRM mon vss vss sky130_fd_pr__res_high_po_0p69 l=6           $ 3.3 kohm, about 0.18 V at tt when every branch runs

* ESTIMATED WIRE LOADS
* The gate lines run to the core. Removed once the blocks are drawn and extracted.
Cw1 vb1 vss 20f
Cw2 vb2 vss 20f
Cw5 vb5 vss 20f
Cw6 vb6 vss 20f
Cwd vbd vss 10f
Cwm mon vss 10f
Cwp vp vss 10f
.ends reuband_bias
