Design review
=============

The plan was broken against the specification with concrete cases before any design work. Each finding below gives the failing case, its severity, the fix that the plan now carries and the test or run that covers it. A result is quoted only where that run was made, and every result is from the schematic (transistors with junction areas and estimated wire loads, no layout). "signoff run" means ``signoff run signoff/reuband.toml``, and "review run" means ``make review``, which calls ``signoff sim`` at the corner named.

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
     - Power bench at ff_hot (signoff run): 0.29 uA worst, over power-down with both switches off (as decoded for every code) and with both or sw_mid alone driven on. The sequencer's decode is run in the whole bench. Its own logic bench is not built yet and is listed in signoff/pending.
   * - R6
     - A 10 kohm and 2 pF filter runs at 120 ns with the meter's 10 pF, and the corner allowance of the rise was short.
     - moderate
     - The detector's output is 2.7 kohm with 0.3 pF, so about 29 ns with the meter by hand calculation. Each reading is taken at least 7 time constants after a change.
     - Testmode bench with the meter's load at every corner and over 8 mismatch samples (signoff run). The least rise is 63 mV at ss_hot, and the least over the samples is 103 mV. The no-tone level is read 460 ns after det_en rises and the tone level 300 ns after the tone starts.
   * - R7
     - The tester stops clk in PD and drops test_en, but the two-flop synchroniser never sees it.
     - serious
     - test_en low, like rst_n low, clears the synchroniser and step counter asynchronously, and gates the outputs too.
     - The logic bench case is not built yet and is listed in signoff/pending.
   * - R8
     - Wake-up to 2% of a stage's current needs about 6.4 time constants plus slew, about 195 ns at tt with 25 ns lines.
     - moderate
     - Gate lines are held near 12 ns with 2.1 kohm and 5 kohm gate resistors, and each line is fed with about 100 uA or more.
     - Wake bench at every corner (signoff run). At tt M1 settles in 73 ns, M2 in 67 ns, M6 in 64 ns and M5 in 118 ns. The worst is 144 ns at ss_cold, set by M5. The tt figure is 18 ns over the 100 ns budget.
   * - R9
     - A PD step that reads only vb1 misses a missing pull-down on vb5, and two of the planned faults moved their figures too little to be caught.
     - moderate
     - The monitor sums copies of M1, M6 and M5 at their gate lines (M2 carries M1 plus M6). The circuit faults are a C6 unit slip and a starved buffer bias.
     - Testmode bench (signoff run): the monitor reads 183 mV in a band step and 0.014 mV in the PD step at tt. It reads at least 131 mV in a band step and at most 0.026 mV in PD at every corner. The faults are not planted yet and are listed in signoff/pending.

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
     - The extraction of the drawn core must carry wire resistance on the rfin, tank, midpoint, C5, buffer and vss nets, or add their computed resistances to the netlist that the extracted rows use.
     - Not built yet. The core is not drawn, and the rule stands in the layout_core item of signoff/pending.
