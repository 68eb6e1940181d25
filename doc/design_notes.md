# Design notes

Each entry is a failure met while building the first release, with its cause and fix. Figures are from the schematic (estimated wire loads, junction areas given), through `signoff sim signoff/reuband.toml BENCH --corner CORNER` unless another run is named.

## Core

### Tank tuned 10% high in every band
- Seen: the first cut peaked at 3.76, 4.39 and 5.06 GHz instead of the three band centres.
- Cause: the fixed tank capacitance came out near 341 fF, not the 430 fF allowed for, so L3 = 2.9 nH put the both-off band at 5.06 GHz.
- Fix: L3 raised to 3.68 nH, which also raises the tank resistance, and C3 and C4 redrawn to 112 fF and 162 fF.

### Noise figure 5.8 dB at 3.432 GHz in the first cut
- Seen: NF 5.8, 5.4 and 5.2 dB at the three centres, tt. M1's channel noise was 31% of the output noise and the source only 29%.
- Cause: the boost gain A was 1.6, not 2. A C1 of 0.97 pF against M2's gate and Miller capacitance passed only 76% of rfin to M2's gate, and R2 of 50 ohm was low.
- Fix: C1 raised to 3 pF and R2 raised, so A is near 2.5. The noise run now shows the source near 42% of the output noise at tt (noise_share bench).

### Gate lines too slow for the wake-up row
- Seen: gate bias resistors drawn as 16 um of res_high_po_0p35 came out at 17 kohm, giving a 48 ns time constant on M2's gate with C1.
- Cause: res_high_po_0p35 is about 1 kohm per um of length plus 1 kohm of heads in this kit, three times the value assumed.
- Fix: 2.1 kohm on M2's gate (res_high_po_0p69, 3.5 um) and 5 kohm on M1's and M5's gates.

### S11 at ff_cold against NF at ss_hot
- Seen: with R2 of 116 ohm and R1 of 1.6 kohm, S11 reached -5.6 dB at ff_cold (input resistance near 16 ohm) while NF at ss_hot was 4.73 dB.
- Cause: the mirror holds each stage's current, not its gm, so gm1 (1 + A) at ff_cold is about 1.75 times its value at ss_hot. Too much gm at tt put every corner below 50 ohm.
- Attempts, each at tt, ff_cold and ss_hot with the sparam and noise benches:
  1. M1 at 0.7 mA: S11 -10.0 dB at ff_cold, but NF 5.59 dB at ss_hot.
  2. M1 at 0.7 mA with M2 widened to 240 um, with and without R1 raised: NF 5.29 and 5.21 dB at ss_hot.
  3. R2 lowered to 87 ohm: S11 -7.07 dB at ff_cold, NF 4.93 dB at ss_hot.
  4. R2 lowered to 77 ohm and R1 raised to 2.2 kohm (kept): S11 -7.66 dB at ff_cold, NF 4.95 dB at ss_hot, 4.15 dB at tt.
- Open: both margins are thin, and the NF margin of 0.05 dB at ss_hot will not survive extraction. A bias that holds gm rather than current over temperature is the next step.

### M1 headroom under the -25 dBm swing at ss_cold
- Seen: 42 mV of VDS - Vdsat on M1 at ss_cold with the -25 dBm tone (headroom bench), against the 100 mV budget.
- Cause: the tank swing at 4.488 GHz, where the gain is highest, takes M1's drain within 200 mV of its source, and the midpoint replica sat at 0.35 V.
- Fix: R3 raised so the midpoint sits near 0.41 V, and M1 widened from 20 um to 28 um for a lower Vdsat. M1 now keeps 100 mV at ss_cold, exactly the budget, with 122 mV left on the vb2 feed (headroom bench).

### R2 carried a fifth of M2's current
- Seen: with R2 directly across L2, L2 carried only about 80% of M2's DC, so M2 and M6 could not be read through the off-core inductors.
- Fix: R2 is DC-blocked by a 3 pF MIM (CR2). L2 now carries all of M2's current, and M6's current is L2's less L3's.

## Bias

### Reference current drawn from vdd in power-down
- Seen: 20 uA of vdd current in power-down at tt (power bench).
- Cause: the reference diode was a pfet from vdd, so the outside reference's 20 uA flowed from vdd.
- Fix: iref now feeds an nfet diode to vss. An nfet mirror, switched off by pd, feeds the pfet line, which is pulled to vdd in power-down. Power-down current is now 4 nA at tt.

### Stage currents 12% low after the reference was turned round
- Cause: the nfet mirror that feeds the pfet line sits on a power-down switch, and its drain sits higher than the diode's.
- Fix: that mirror widened from 8 um to 9.2 um.

### vb2 feed in triode at ss_cold
- Seen: the pfet that feeds the midpoint replica had VDS of 194 mV against a Vdsat of 227 mV at ss_cold.
- Fix: the reference density was halved (8 um diode), the series power-down switches on the mirror outputs were removed (the pfet line is cut instead), and the feed widened to 60 um.

## Detector

### RF on the bias line cancelled part of the rise
- Seen: with a 5 kohm gate resistor the rise was about 30% smaller.
- Cause: RF leaked back through the gate resistor onto vbd, where the replica diode rectified it and pulled the bias down.
- Fix: the squarer's gate resistor is 90 kohm.

### Mux inverter leakage at ff_hot
- Seen: about 0.1 uA through the minimum-length inverter pfet at ff_hot with tsel high.
- Fix: that pfet is 0.35 um long.

## Layout

Figures in this section are from `signoff run signoff/reuband_core.toml` and `signoff sim signoff/reuband_core.toml sparam --corner CORNER`, with the core extracted and the bias, detector and inductors simulated from their schematics.

### Missing via cuts
- Seen: LVS found C7's and C8's top plates apart from l4, and the driver pfets' wells apart from vdd.
- Cause: Magic writes only whole cuts inside a via box. A via 4 box on a 1.2 um drain bar and a via 1 box of 0.23 um held no cut at all.
- Fix: every via box is sized for at least one cut. The via 4 cuts on M1's source, M5's drain and the midpoint strap sit on metal 4 over the device, four to each.

### DRC: metal 1 notches and close wells
- Seen: 21 m1.2 errors in the kit's deck and 66 in Magic's rules at the ends of each gate link, and 1.2 um between the pfet wells of each driver pair (nwell.2a).
- Cause: the via on a gate link was grown 0.03 um past the link, leaving 0.03 by 0.13 um notches. The guard ring strips of M2 and M6 ended 0.05 um apart.
- Fix: the link metal is drawn at the via's full width, the two strips are joined, and each driver pair shares one n-well.

### Estimated wire loads refused by LVS
- Seen: signoff's lvs check failed with "the schematic holds ideal elements, which can't be drawn: Cw1 ... Cw9".
- Fix: `make layout` writes build/layout/reuband_core.spice, the schematic without its ESTIMATED WIRE LOADS section, and LVS reads that copy. The loads stay in spice/reuband_core.spice until the whole-macro run uses the extracted core.

### Gain lost to wire and gate resistance
- Seen: S21 at tt fell from 18.5, 19.5 and 19.9 dB (schematic) to 17.0, 16.9 and 16.0 dB with the core extracted with capacitance only, and to 11.2, 11.0 and 9.9 dB with Magic's resistance extraction.
- Cause: we shorted the extracted resistors of one net at a time. The largest losses were the gate poly of M5 (2.0 dB) and M2 (1.1 to 2.3 dB), whose 10 um fingers the generator contacts at one end only, the vss net (1.2 to 1.4 dB), whose longest path runs from C5 to M5's source, and rfin (0.9 dB).
- Fix: poly straps join both ends of every finger, metal 4 doubles the vss bus east of C5 with M5's source on it, and the single via 4 cuts on rfin, mid and l4 became arrays. S21 at tt is now 13.2, 13.1 and 12.2 dB with resistance, and 16.9, 16.8 and 15.9 dB without. At ss_hot it is 11.0, 11.5 and 11.1 dB.
- Open: on metal routes Magic's resistance agrees with a count of squares and cuts (0.34 against 0.29 ohm on the rfout tongue, and 2.06 against 2.1 ohm from the l4 pin to C7 and C8 in the first cut). On devices it is high. Its gate resistance is 2.5 to 3 times the distributed value of a strapped finger (M5: 128 ohm against about 45 ohm), as if each finger's gate were lumped at its centre, and its diffusion contacts come out 1.5 to 2.5 times a count of contacts (rfin to M1's sources 11.3 ohm against about 4.5 ohm). It also adds contact resistance at the ends of the high-resistance poly resistors, which the kit's model already holds (rcon). The figures with resistance are therefore pessimistic, by up to the 3.7 dB between the two extractions at tt.
- Open: Magic adds about 0.09 fF/um2 between the plates of every MIM on top of the model's own capacitance, 4.4% of each value (0.9 pF on C5, 43 fF on C6). The extracted tank also carries about 70 fF more than the schematic's 15 fF estimate, and with capacitance only S21 lost most at 4.488 GHz (3.9 dB against 1.5 dB at 3.432 GHz), which points at the tank tuning low (R15). The tank must be re-centred on the extracted capacitance.

### K row held to the undrawn blocks
- Seen: core_k_min fails in signoff with "reuband_bias, reuband_det, reuband_ind has no layout yet".
- Cause: signoff judges a row on the extracted netlists only when every cell of the bench has a layout, and the inductor model has none.
- Open: K is at least 3.77 at every corner with the core extracted with resistance (least at ff_cold), and at least 5.85 with capacitance only. The row is listed in signoff/pending.

## Benches and tools

- The first sparam run left rfout with no DC path, because the output port was AC-coupled, and the operating point fell back to source stepping. The output port and load now connect to rfout directly, as a 50 ohm load does.
- A 50 ohm port tied straight to rfin took part of M1's current away from L1. Every source is AC-coupled to rfin.
- ngspice 45 crashed on `meas sp NAME when VEC=VEC2` and has no two-argument min or max in control scripts. Worst cases are picked with `if` statements or `vecmin` on a composed vector.
- Vectors made by `let` belong to the plot of the analysis that was current. Every figure that must outlive the next analysis is kept in a `set` variable.
- The whole bench stopped with "timestep too small" at the first falling clock edge when the step was held to 5 ps, with d_cosim's bridges driving the analog pins. A 10 ps limit runs clean and still gives 22 points a period at 4.488 GHz.

## Open against the plan's budgets

- Wake-up at tt is 118 ns against the 100 ns budget (wake bench). M5's gate line is the slowest. A 3 kohm gate resistor brought it to 104 ns but raised NF at ss_hot to 4.99 dB, so the 5 kohm resistor stays.
- NF at tt is 4.15 dB at 3.432 GHz against the 4.0 dB budget, because R2 and gm1 were set for S11 at ff_cold (see above).
