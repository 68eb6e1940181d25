Design review
=============

The plan was broken against the specification with concrete cases before any design work. Each finding below gives the failing case, its severity, the fix that the plan now carries and the test or run that covers it. A result is quoted only where that run was made. The results of the first table are those of the first release, from the schematic with estimated wire loads and the 317 K noise source that R10 found. The second table gives the current results, with the core extracted from its layout unless a row says schematic. "signoff run" means ``signoff run signoff/reuband.toml``, and "review run" means ``make review``, which calls ``signoff sim`` at the corners named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - A resonant boost load with 0.3 pF on M2's drain has a real part near 0.8 kohm. Its noise and M2's reach M1's gate with the boost gain, so NF is at least 6.2 dB at tt.
     - serious
     - R2 across L2 keeps the load's real part low. R2 is 77 ohm, DC-blocked by 3 pF, and A is near 2.5.
     - Noise bench at every corner (signoff run): worst NF 4.95 dB at ss_hot, 3.432 GHz. Review run noise_share at 3.432 GHz. At tt the source gives 42.1% of the output noise, M1 17.2%, M2 13.3%, L3's loss 10.1%, R2 3.6%, R1 3.0% and M5 2.5%. At ss_hot the source gives 35.0%, M2 17.5%, M1 17.0%, L3 10.2%, M5 4.6%, R2 3.6% and R1 2.7%.
   * - R2
     - At 2.5 mA shared, gm2 is capped near 22 mS and NF reaches 5.0 to 5.4 dB at 85 C.
     - serious
     - M1 runs at 1.0 mA and M2 at 4.4 mA, with the extra 3.4 mA drawn by the midpoint sink M6, whose noise C5 shunts.
     - Noise bench at ss_hot and ff_hot (signoff run): 4.95 dB and 4.83 dB at 3.432 GHz. The noise_share run of R1 shows M6 below 0.5% at both corners.
   * - R3
     - A buffer matched to 50 ohm gives S21 near 10 dB at tt and 9.4 dB at ss_hot.
     - serious
     - M5 runs at 4.6 mA with R1 of 2.2 kohm, chosen for gain. S22 has no row and is aimed at -6 dB.
     - Sparam bench at every corner (signoff run). S21 at tt is 18.5, 19.5 and 19.9 dB per band, and the least is 16.4 dB at ss_hot. S22 at tt is -8.8, -7.6 and -6.7 dB, and the worst is -6.02 dB at ss_hot, 4.488 GHz.
   * - R4
     - With M1 at 2.5 mA the midpoint sits at 0.52 V or more, and vb2 needs 1.61 V at ss_cold, leaving the feed pfet no headroom.
     - serious
     - M1 runs at 1 mA. The midpoint replica sits near 0.41 V, and M1 is 28 um wide for a low Vdsat.
     - Review run headroom at ss_cold with a -25 dBm tone at each centre. VDS - Vdsat is 100 mV on M1 (exactly the budget), 1031 mV on M2, 270 mV on M6 and 122 mV on the vb2 feed. The whole bench at ss_cold (signoff run) gives 17.7 dB.
   * - R5
     - Band-switch pull-ups to vdd draw 40 uA in power-down with band code 0, and the outside reference's 20 uA is counted if it comes from vdd.
     - moderate
     - The decode includes pd. Each pull-up goes to the complement of its own switch's gate. The iref diode goes to vss, so the reference never passes through vdd.
     - Power bench at ff_hot (signoff run): 0.29 uA worst, over power-down with both switches off (as decoded for every code) and with both or sw_mid alone driven on. The logic bench (signoff run) checks the pass-through decode for every pd and band code, with both switches off whenever pd is high: 0 failures.
   * - R6
     - A 10 kohm and 2 pF filter runs at 120 ns with the meter's 10 pF, and the corner allowance of the rise was short.
     - moderate
     - The detector's output is 2.7 kohm with 0.3 pF, so about 29 ns with the meter by hand calculation. Each reading is taken at least 7 time constants after a change.
     - Testmode bench with the meter's load at every corner and over 8 mismatch samples (signoff run). The least rise is 63 mV at ss_hot, and the least over the samples is 103 mV. The no-tone level is read 460 ns after det_en rises and the tone level 300 ns after the tone starts.
   * - R7
     - The tester stops clk in PD and drops test_en, but the two-flop synchroniser never sees it.
     - serious
     - test_en low, like rst_n low, clears the synchroniser and step counter asynchronously, and gates the outputs too.
     - Logic bench (tb/reuband_seq_tb.sv, signoff run): with clk stopped in PD, the pins are moved and test_en drops. The outputs follow the pins at the instant test_en falls, for all eight pd and band codes, with no clk edge. Raising test_en again with clk still stopped leaves the pins in control, and entry after clk restarts waits for two edges and starts at B0. Exit by rst_n low in B1 is checked the same way. 0 failures over 344 checks. The reset test reports 0 unknown outputs over 10,230 samples.
   * - R8
     - Wake-up to 2% of a stage's current needs about 6.4 time constants plus slew, about 195 ns at tt with 25 ns lines.
     - moderate
     - Gate lines are held near 12 ns with 2.1 kohm and 5 kohm gate resistors, and each line is fed with about 100 uA or more.
     - Wake bench at every corner (signoff run). At tt M1 settles in 73 ns, M2 in 67 ns, M6 in 64 ns and M5 in 118 ns. The worst is 144 ns at ss_cold, set by M5. The tt figure is 18 ns over the 100 ns budget.
   * - R9
     - A PD step that reads only vb1 misses a missing pull-down on vb5, and two of the planned faults moved their figures too little to be caught.
     - moderate
     - The monitor sums copies of M1, M6 and M5 at their gate lines (M2 carries M1 plus M6). The circuit faults are a C6 unit slip and a starved buffer bias.
     - Testmode bench, first release (schematic): the monitor read 183 mV in a band step and 0.014 mV in the PD step at tt. In the signoff run of commit a9b378f (extracted core) it reads 267 mV in a band step and 0.015 mV in PD at tt, at least 193 mV in a band step (ss_cold) and at most 0.032 mV in PD (ss_hot) at every corner. The starved buffer does not move the model's large-signal deviation past 1 dB (it falls from 0.26 to 0.14 dB at tt), so that fault is caught by S21 instead. The planted faults are listed below.

Findings on the first release
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R10
     - The noise source sat at 317 K, because a resistor's temp parameter is an offset from 27 C in ngspice 45. Every NF read 0.093 high in F.
     - serious
     - The source resistor is noiseless and python/noise.py adds 4 k T0 Rs at 290 K. python/noise_share.py adds the source's term the same way.
     - pytest runs ngspice on a matched 6 dB pad: NF equals the loss within 0.02 dB at 290 K, and 1 + (L - 1) T / 290 at 85 C (both pass). Noise bench at every corner and supply (signoff run): NF misses the row at ss_hot (5.62 dB at 3.432 GHz and 1.62 V) and ff_hot (5.16 dB at 1.62 V), listed in signoff/pending. Review run noise_share at tt on the schematic: source 40%, M2 19%, M1 13%, L3's loss 10%.
   * - R11
     - The input match was the flat 1/(gm1 (1 + A)) with one S11 null at 2.1 GHz, not two resonances.
     - serious
     - The bias holds gm (constant-gm reference for M1, M6 and half the midpoint replica), C5 is 40 pF so the midpoint holds AC ground against the tank current, and L1 is 3 nH. Resonant boost loads were tried four times (design notes) and each cost 0.3 to 1 dB of NF in one band, so the rows win and L2 stays broad.
     - Sparam bench (signoff run) prints the nulls and reactance zeros. At tt the nulls are at 1.94 GHz (-17.2 dB) and 6.65 GHz (-12.5 dB) with one reactance zero at 2.01 GHz in band code 0. The two resonances of the plan are not there. S11 is at most -7.30 dB in every band at every corner.
   * - R12
     - At the crossings S11 reached -5.67 dB (ff, -20 C, 1.98 V, high passives) and NF 5.23 dB (ff, 85 C, 1.62 V, low passives).
     - serious
     - As R11. ff_cold now pairs fast transistors with high passives and NF runs at three supplies.
     - signoff run: S11 -7.30 dB at ff_hot and -7.33 dB at ff_cold. NF at ff_hot and 1.62 V is 5.16 dB (pending). Crossing runs (make crossings, doc/crossings.md): S11 -6.68 dB at ff, -20 C, 1.98 V with nominal passives, and NF up to 5.31 dB at 85 C and 1.62 V (pending).
   * - R13
     - The buffer's current followed DIBL, 3.96 to 7.92 mA over the corners.
     - serious
     - M5 and its replica are 0.2 um long with 5 um fingers. A cascode and 0.25 um were tried (design notes).
     - Review run headroom at the five corners (schematic): M5 draws 4.47 to 5.30 mA against 4.89 mA at tt, within 9%.
   * - R14
     - VDS - Vdsat was 78 mV on M1 and 86 mV on the vb2 feed at ss_hot with the -25 dBm tone.
     - serious
     - The midpoint replica is fed half from the fixed reference and half from the constant-gm line, with R3 of 1.75 kohm.
     - Review run headroom at the five corners (schematic): at least 103 mV everywhere, the least on the vb2 feed at ss_hot, with 119 mV on M1 there. At the crossing ss, 85 C, 1.62 V with low passives the budget is missed (doc/crossings.md). On the final design with the core extracted with resistance (``signoff sim review/reuband_review.toml headroom`` at the five corners): at least 103.6 mV everywhere, the least on the vb2 feed at ss_hot, with 105.5 mV on M1 there; the crossings with low passives miss it on M1 and the feed (doc/crossings.md).
   * - R15
     - The bands peaked 3% low before any layout capacitance.
     - moderate
     - L3, C3 and C4 were tuned on the extracted core, which holds about 100 fF more on the tank than the schematic did: L3 2.39 nH, C3 and C4 9.55 and 11.6 um square.
     - Sparam bench (signoff run): the S21 peaks at tt are 3.428, 3.958 and 4.490 GHz, within 0.12% of the centres.
   * - R16
     - A second wake started from charge left on the midpoint and tank, and the bench only ever saw the first.
     - moderate
     - The wake bench releases power-down, asserts it again and releases it a second time. settle_ns is the later of the two. The midpoint is left to float, since the second wake settles as the first.
     - Wake bench at every corner (signoff run): at tt 109.1 ns for the first wake and 108.8 ns for the second, and 137.5 ns at worst (ss_hot), set by M5's gate line.
   * - R17
     - CI passed when signoff crashed, because tee hid its exit status.
     - moderate
     - The Makefile runs its recipes under pipefail and accepts only a last line of SIGNOFF PASS or SIGNOFF OPEN, for both configurations.
     - tests/test_makefile.py runs the target against a stand-in for 13 verdicts, including a crash, no output and PARTIAL (all pass). .ci/run calls it.
   * - R18
     - Figures were computed in the decks' control blocks with no tests, and control pins had no source impedance.
     - moderate
     - The power, testmode and headroom decks write vectors, measured by python/power.py, python/testmode.py and python/headroom.py. Control pins are driven through 1 kohm with 200 ps edges, and in the whole bench through a sky130_fd_sc_hd__buf_2 at transistor level.
     - pytest: known answers, both orders of each worst, and missing or garbled inputs. Every bench.

Findings on the third release
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R19
     - NF at ss_hot and 1.62 V was 5.62 dB with F - 1 spread over M2, M5, M1, L3 and the band switches, whose on-resistance (15.8 ohm at tt, 23.3 ohm at ss_hot) left the C4 branch's Q below L3's.
     - serious
     - In order, each recorded with its table of terms (design notes, Noise figure with resistance extracted): the band switches widened to 120 um and the tank retuned (kept); M2 moved towards weak inversion (dropped, S11 failed at ff_hot); M5's replica fed from the constant-gm line (kept); then R1 raised to 3.6 kohm for S21 at ss_hot.
     - noise bench (signoff run) and noise_share bench (make review, from review/reuband_review.toml) on the core extracted with resistance, noise_share grouping each extracted device's pieces under its schematic name (pytest case with split devices). ``signoff sim signoff/reuband.toml sparam noise noise_share --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``: NF at ss_hot and 1.62 V is 6.59, 6.34 and 6.64 dB, with terms M2 0.71, M1 0.62, M5 0.59 and L3 0.50 (sum 3.56). The rows stay unmet in signoff/pending; the rise from 5.62 dB is the gate and contact resistance that the capacitance-only extraction left out (R21).
   * - R20
     - core_k_min was pending as a tool item, though the row can be judged on the extracted core when the bench pulls the undrawn blocks in by .include.
     - moderate
     - signoff/reuband_core.toml lists only reuband_core, benches/sparam.sp includes the bias, detector and inductor netlists, and the tool row is gone.
     - ``signoff run signoff/reuband_core.toml`` on the final layout (SIGNOFF PASS): core_k_min judged on the core extracted with resistance, K 10.22 (ss_cold) to 14.15 (ff_hot), 12.29 at tt.
   * - R21
     - The capacitance-only extraction gave every gate zero resistance, and the gates were drawn with 0.18 um poly straps and single contacts (M1 62.9, M2 16.9, M5 33.4 ohm as Magic extracts them).
     - serious
     - Metal straps along both finger ends with contact rows, shorter fingers on M2, M5 and M6, and the core extracted with resistance in both configurations; the route file is gone. Magic still joins each finger at its middle, which stays a tool item in signoff/pending with its figure.
     - python/net_resistance.py on the extracted netlist: M1 49.7, M2 7.87 and M5 9.18 ohm, against 26.3, 6.13 and 6.73 ohm distributed; the excess is worth 0.07 to 0.08 dB of S21 and 0.14 dB of NF at 3.432 GHz (tt and ss_hot). With the first layout, resistance took S21 at ss_hot from 11.81 to 9.16 dB and NF from 5.62 to 7.25 dB against capacitance only (design notes, Gate resistance of the first layout).
   * - R22
     - The model's only figure held by CI is its fit residual, and its comparison with the transistors runs at tt only.
     - serious
     - Not built yet.
     - Open: listed in signoff/pending.
   * - R23
     - The model's linear part is twelve fitted sections, and the compiled Verilog-A has no known-answer test.
     - moderate
     - Not built yet.
     - Open: listed in signoff/pending.

Findings on the fourth release
------------------------------

The results in this table are from ``bash .ci/run`` on a clean clone of commit 58ed038 (both signoff runs), with the core extracted with resistance and capacitance, unless a row names another run. The noise_share terms are from the review run at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R24
     - NF at tt and 1.8 V was 5.26, 5.16 and 5.45 dB, and 4.17 to 4.35 dB with every extracted wire shorted. More than half of M2's 7.87 ohm gate network was its one-sided feed, and M5's 9.18 ohm the same.
     - serious
     - Metal 3 straps over both gate rails of M1, M2 and M5 with a via stack between every pair of crossing fingers, joined at both ends of the row. M1 in 16 fingers and M6 in 30, with their replicas following their fingers. The tank retuned on the final layout.
     - python/net_resistance.py on the extracted netlist: M1 16.9, M2 4.54 and M5 6.21 ohm in README run E (16.7, 4.01 and 6.14 ohm before the guard rings and gate contacts were thinned, against 10.8, 2.27 and 3.69 ohm distributed). Noise bench at tt and 1.8 V: 5.30, 5.30 and 5.62 dB in run E, so the aim of 5.0 dB is not met. The feeds halved the g2 wire term but the redrawn rows detuned the tank, and three attempts at tt are recorded (design notes, Noise figure at tt). Sparam bench in run E: S21 at ss_hot 13.37 dB at 3.432 GHz.
   * - R25
     - With the core's vss and mid pieces at 1 milliohm, K fell to 0.44 at ff_cold (-0.22 once the gates were fed in metal), with |S22| near 1 at 4.3 GHz.
     - serious
     - M7 cascodes M5 with its gate on a vdd line of its own, so the tank and L4 no longer meet through M5's gate-drain capacitance. It replaced RD, 530 ohm across L4, which held K at 1.58 and cost band code 0 its gain.
     - The grounded bench at every corner and its row k_grounded in signoff/reuband.toml (at least 1): K 8.10 at ff_cold and 8.81 to 11.08 at the other corners in README run E. K as extracted (k_min) is 13.95 at least (ff_hot).
   * - R26
     - NF at ss_hot and 1.62 V cannot reach 5.0 dB with Q = 10 inductors, 200 fF pads and 22 mW.
     - serious
     - None. The three NF rows carry the three records as out_of_reach in the lock and stay printed as unmet.
     - Noise bench at every corner and supply: 6.56, 6.61 and 6.96 dB at ss_hot and 1.62 V (README run E). Before the guard rings and gate contacts were thinned, M1 took 0.72, M2 0.71, L3 0.56 and M5 0.50 of F - 1 (noise_share, review run on commit b48d5cd). Listed in signoff/pending.
   * - R27
     - The whole bench's three equally spaced tones put third-order products on each other, and read 9.86 dB at ss_hot where S21 was 10.07 dB.
     - moderate
     - One -30 dBm tone per band step from a CW generator that moves at the step edges, read from the step's own tone.
     - Whole bench at every corner: 10.63 dB at least (ss_hot, B0). At tt on the fourth release's core it agreed with a single-tone transient within 0.001 dB in every band (design notes, Whole bench with one tone per band step).
   * - R28
     - The model's stage polynomial runs away at the slow corners, so its -25 dBm tone diverges.
     - serious
     - No change to the model. With the buffer cascoded the fitted polynomials no longer run away at these corners, though nothing in the model stops them.
     - Model bench at every corner in README run E: large_signal_gain 0.13 to 0.20 dB, IIP3 -9.10 dBm at worst (ss_cold).
   * - R29
     - CI took 87.6 minutes on 8 cores, mostly in the test-mode and whole-macro transients of the core extracted with resistance.
     - serious
     - No simulated time that no figure reads in the transient benches, one tone per band step in the whole bench, M6 and its replica in 30 wider fingers, and ``make sim`` reduced to the S-parameters and NF at one corner. Then the core's guard rings and gate contacts thinned where their resistance does not matter (4,688 resistors in the core against 10,649, half the cost of a time step), the detector's output at 1 kohm so that it settles in 12 ns instead of 29 ns, the test-mode and whole-bench windows moved to their settled reads, the S-parameter sweep at 20 MHz, and the two configurations and pytest run at once.
     - Each shortened bench checked once against the one it replaces (design notes, Bench run time and CI time on the fifth release's core). ``bash .ci/run`` on a clean clone of commit 58ed038 with an empty HOME took 16.5 minutes (990 s) on 8 cores.
   * - S2
     - S21 read at the band centres hid band code 0 below 10 dB over its lower part.
     - serious
     - M7 cascodes M5. C6, R1, L4, L2 retuned.
     - s21_band0 to s21_band2, README run E: 11.05 dB worst. ss_hot_rclow 8.78 dB, pending.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - S1
     - Extraction with capacitance only leaves out about 2 ohm of lead resistance in the tank's return through the core wiring, the midpoint and C5. That lowers the gain by about 1.6 dB while every extracted row still passes.
     - serious
     - Magic's resistance extraction was tried first and found pessimistic on devices (tool item in signoff/pending). The core is extracted with capacitance, and layout/reuband_core.tcl counts the resistance of the rfin, tank, midpoint, vss and C5 return, l4 and rfout routes from its own geometry into a committed file that the analog top places at the core's pins.
     - Layout build and the rebuilt check of signoff/reuband_core.toml (passes). The routes count 0.81, 1.23, 0.48, 0.40, 0.39 and 0.37 ohm, and cost 1.3 to 1.7 dB of S21 at tt before the tank line was widened and the vss pin moved (design notes). Superseded by R21: the core is now extracted with resistance in both configurations, and the route file and its rebuilt check are gone.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Each was run at tt on a patched copy before it was entered, with `signoff sim signoff/reuband.toml BENCH --corner tt` on the extracted core (the model bench for the model's figures, and the logic bench on the RTL). In ``bash .ci/run`` on commit 58ed038 every one is caught: c6_unit gives S21 of -11.4 to -16.6 dB at 3.960 GHz over the corners, buffer_bias 0.25 to 5.08 dB at 3.432 GHz, logic_skip 206 failed checks, and layout_switch fails LVS.

.. list-table::
   :header-rows: 1
   :widths: 15 40 15 30

   * - Fault
     - Slip
     - Caught by
     - Result at tt before entry
   * - c6_unit
     - C6 sized for 0.97 fF instead of 0.97 pF, in the schematic and the layout's size table, so LVS still matches.
     - s21_3960
     - S21 about -10 dB at 3.960 GHz on the extracted core. With the fourth release's layout and the core extracted with resistance, the patch was refreshed for the new layout script and gives -11.78 dB at 3.960 GHz.
   * - buffer_bias
     - The buffer's replica XD5 entered 22 um wide instead of 2.2 um, so the mirror ratio to M5 is 3.6 where 36 was meant and M5 draws 0.63 mA.
     - s21_3432
     - S21 5.59 dB at 3.432 GHz (transistors); with the fourth release's bias (XP5 from the constant-gm line) and the core extracted with resistance, the refreshed patch gives 4.45 dB. The model's deviation at -25 dBm falls from 0.26 to 0.14 dB, and the extracted macro's rises from 0.22 to 0.31 dB, so large_signal_gain cannot catch it. Two other ways of starving the buffer were tried and also stayed below 1 dB (signoff/pending).
   * - layout_switch
     - The layout script leaves out the metal 3 wire from M3's drain to C3's bottom plate, so the band switch drain is unconnected.
     - LVS of signoff/reuband_core.toml
     - netgen reports the mismatch.
   * - logic_skip
     - At the last clock of B0 the step counter is loaded with 32 where 16 was meant, so the sequence runs B0, B2, PD and never reaches B1.
     - logic_bench
     - 206 failed checks, with the bench still running to its end.
