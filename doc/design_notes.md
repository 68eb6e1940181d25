# Design notes

Each entry is a failure met while building the macro, with its cause and fix. The Core, Bias and Detector sections are from the first release, on the schematic with estimated wire loads and junction areas given, through `signoff sim signoff/reuband.toml BENCH --corner CORNER` unless another run is named, and their NF figures were taken with the 317 K source (Source noise at 317 K). The Layout and Second release sections name their own runs, on the schematic or the extracted core.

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
  4. R2 lowered to 77 ohm and R1 raised to 2.2 kohm (kept): S11 -7.65 dB at ff_cold (then with low passives), NF 4.95 dB at ss_hot, 4.15 dB at tt.
- Open in the first release: both margins were thin. The second release holds gm instead (see below).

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
- Fix: the estimated wire loads are gone from spice/reuband_core.spice, since every run now uses the extracted core.

### Gain lost to wire and gate resistance
- Seen: S21 at tt fell from 18.5, 19.5 and 19.9 dB (schematic) to 17.0, 16.9 and 16.0 dB with the core extracted with capacitance only, and to 11.2, 11.0 and 9.9 dB with Magic's resistance extraction.
- Cause: we shorted the extracted resistors of one net at a time. The largest losses were the gate poly of M5 (2.0 dB) and M2 (1.1 to 2.3 dB), whose 10 um fingers the generator contacts at one end only, the vss net (1.2 to 1.4 dB), whose longest path runs from C5 to M5's source, and rfin (0.9 dB).
- Fix: poly straps join both ends of every finger, metal 4 doubles the vss bus east of C5 with M5's source on it, and the single via 4 cuts on rfin, mid and l4 became arrays. S21 at tt is now 13.2, 13.1 and 12.2 dB with resistance, and 16.9, 16.8 and 15.9 dB without. At ss_hot it is 11.0, 11.5 and 11.1 dB.
- Open: on metal routes Magic's resistance agrees with a count of squares and cuts (0.34 against 0.29 ohm on the rfout tongue, and 2.06 against 2.1 ohm from the l4 pin to C7 and C8 in the first cut). On devices it is high. Its gate resistance is 2.5 to 3 times the distributed value of a strapped finger (M5: 128 ohm against about 45 ohm), as if each finger's gate were lumped at its centre, and its diffusion contacts come out 1.5 to 2.5 times a count of contacts (rfin to M1's sources 11.3 ohm against about 4.5 ohm). It also adds contact resistance at the ends of the high-resistance poly resistors, which the kit's model already holds (rcon). The figures with resistance are therefore pessimistic, by up to the 3.7 dB between the two extractions at tt.
- Open: Magic adds about 0.09 fF/um2 between the plates of every MIM on top of the model's own capacitance, 4.4% of each value (0.9 pF on C5, 43 fF on C6). The extracted tank also carries about 70 fF more than the schematic's 15 fF estimate, and with capacitance only S21 lost most at 4.488 GHz (3.9 dB against 1.5 dB at 3.432 GHz), which points at the tank tuning low (R15). The tank must be re-centred on the extracted capacitance.

### K row held to the undrawn blocks
- Seen: core_k_min fails in signoff with "reuband_bias, reuband_det, reuband_ind has no layout yet".
- Cause: signoff judges a row on the extracted netlists only when every cell of the bench has a layout, and the inductor model has none.
- Open: with the final core, K is at least 6.07 at every corner on the extracted core (least at ff_cold, `signoff run signoff/reuband.toml`). The row is listed in signoff/pending as a tool item, since the inductor model will never have a layout.
- Superseded: the row is now judged on the extracted core with the other blocks read by .include (Fourth release, K row judged on the extracted core).

### Shorts and spacing after the final sizes
- Seen: with 5 um fingers on M2, M5 and M1, LVS found l2 shorted to mid, and DRC found licon.2 errors where M2 and M6 share a guard ring, an m5.2 error between R2's pads, and a capm.11 error at C7.
- Cause: M2 became shorter than M6, so the l2 line on metal 4 crossed M6's midpoint strap, and the two rings' contacts no longer lined up. A single 1.3 um res_high_po_5p73 put R2's metal 5 pads 1.25 um apart. The shorter R1 moved the f7 line to 1.0 um from CR2's dielectric.
- Fix: M6 has 5 um fingers like M2 (160 um in 32), R2 is two 3.8 um resistors in parallel from the generator, and R1's lower end is placed level with C7's middle.

### Capacitance-only extraction with the route resistance counted by the script
- Seen: after the fixes above, S21 at tt with Magic's resistance extraction was 11.9, 14.6 and 16.1 dB against 15.0, 17.5 and 19.1 dB with capacitance only, on the same tuning. Shorting one net's extracted resistors at a time gave vss 1.2 dB, the gates of M5 and M2 0.3 to 1.0 dB each, the midpoint 0.5 dB and rfin 0.2 dB. Most of that resistance sits in the device terminals (diffusion contacts, local interconnect and lumped gate poly), as found above.
- Decision: the core is extracted with capacitance (signoff's default), and layout/reuband_core.tcl counts the squares and cuts of the rfin, tank, midpoint, vss and C5 return, l4 and rfout routes from its own geometry. It writes them to build/layout/reuband_core_wires.spice, which is committed as layout/reuband_core_wires.spice (the rebuilt check of signoff/reuband_core.toml compares the two), and the analog top places them in series at the core's pins. The figures with Magic's resistance extraction are kept here as the pessimistic bound. The case is listed in signoff/pending as a tool item.
- Superseded: the fourth release draws the gates for low resistance and extracts the core with resistance in both configurations, and the route file is gone (Fourth release, Gate resistance of the first layout).

### vss pin at the far corner
- Seen: 6.0 ohm from the vss pin to M5's sources and 7.2 ohm to the band switches' sources in the resistance extraction.
- Cause: the only vss pin was at the south-west corner, so the buffer's and the switches' current crossed the core. A second labelled piece of vss was not a second port in the extracted netlist.
- Fix: the vss pin is a metal 5 pad over M5's source on the bus. C5's bottom plate meets the bus along its whole north edge, so the tank's return is short too. S21 at tt rose by 0.8 dB.

### Tank line resistance
- Seen: 2.2 ohm counted from the tank pin to M1's drain over the 2.4 um metal 4 line, in series with L3's own 6 ohm.
- Fix: the line is 6 um wide, for 1.2 ohm.

### Tank capacitance of the drawn core
- Seen: with L3 at 3.0 nH the extracted core peaked at 3.39, 3.75 and 4.09 GHz, about 100 fF more on the tank than the schematic held. Removing every extracted capacitor moved band code 2 to 5.16 GHz, removing those on the tank, on C6's bottom plate (g5) and on the switch nodes moved it to 4.68, 4.64 and 4.60 GHz. The MIM double count alone moved the peaks by 1%.
- Fix: L3 lowered to 2.39 nH, C3 to 9.55 um and C4 to 11.6 um square. The extracted peaks at tt are then 3.428, 3.957 and 4.488 GHz.
- Cost: the tank's parallel resistance falls with L3, so the buffer's, L3's and M1's noise rise against the source (next entry).

### Junction perimeters of multi-finger devices
- Seen: the extraction gives M1's drain a perimeter of 49 um, the schematic held 2.32 um.
- Cause: the first release counted only the outer edges of each shared diffusion, while the kit's generator and Magic count the gate edges as well.
- Fix: ad, as, pd and ps of M1 to M6 are the extracted totals.

### NF of the extracted core
- Seen: with the tank retuned, NF at ss_hot and 1.62 V was 6.22, 5.85 and 5.99 dB, against 4.8 dB on the schematic. At tt and 1.8 V the source gave 32% of the output noise against 40% on the schematic. The buffer's share rose from 4 to 8%, L3's loss from 10 to 11% and M1's from 13 to 14%, and the route resistors and switches add about 5%.
- Attempts, each with `signoff sim signoff/reuband.toml sparam noise` at the five corners on the extracted core:
  1. RG of 1.8 um (the schematic's choice): NF 6.22 dB at ss_hot, 1.62 V, 3.432 GHz; S11 at worst -8.97 dB.
  2. RG of 1.4 um: 5.78 dB, with S11 of -9.2 dB at worst in a run of four corners all at 1.62 V (tt, ss_hot, ff_hot, ff_cold).
  3. RG of 1.2 um (kept): 5.56, 5.14 and 5.20 dB at ss_hot and 1.62 V, and 5.15 dB at ff_hot and 1.62 V; S11 at worst -7.24 dB (ff_cold). After R3 was lowered for the headroom (Stack headroom, below), `signoff run` gives 5.62, 5.22 and 5.28 dB at ss_hot and 1.62 V.
  4. RG of 1.0 um: 5.34 dB, but S11 -6.44 dB at ff_cold.
- Open: the NF rows miss at ss_hot (every supply at 3.432 GHz, 1.62 V at 3.960 GHz, 1.62 and 1.8 V at 4.488 GHz) and at ff_hot, 1.62 V, 3.432 GHz, and stand in signoff/pending with these figures. The input conductance cannot rise further without losing S11 at ff_cold, so the next step is a tank with less fixed capacitance (the buffer's input through C6 and C6's bottom plate) or an inductor model with a higher Q, both outside this release.
- Superseded: these figures left out the gate and contact resistance. With the core extracted with resistance, NF and its attempts are under Fourth release, Noise figure with resistance extracted.

## Benches and tools

- The first sparam run left rfout with no DC path, because the output port was AC-coupled, and the operating point fell back to source stepping. The output port and load now connect to rfout directly, as a 50 ohm load does.
- A 50 ohm port tied straight to rfin took part of M1's current away from L1. Every source is AC-coupled to rfin.
- ngspice 45 crashed on `meas sp NAME when VEC=VEC2` and has no two-argument min or max in control scripts. Worst cases are picked with `if` statements or `vecmin` on a composed vector.
- Vectors made by `let` belong to the plot of the analysis that was current. Every figure that must outlive the next analysis is kept in a `set` variable.
- The whole bench stopped with "timestep too small" at the first falling clock edge when the step was held to 5 ps, with d_cosim's bridges driving the analog pins. A 10 ps limit runs clean and still gives 22 points a period at 4.488 GHz.
- ngspice's op plot has no scale vector, so wrdata wrote the first node voltage as the first column of the headroom bench's operating-point file. The deck now sets a one-point vector named point as the scale before it writes.
- The first search for S11 minima, on a 1 MHz grid interpolated linearly in complex S11, found a minimum between every two sweep points of a test reflection whose phase turns with frequency. A chord between two points on a circle sags towards its centre. On the tt sweep the same search reported a second null in band code 2 at 3.91 GHz that lies only 0.01 dB below its surroundings. Minima are now taken on the sweep points, must lie 0.1 dB below the curve on both sides, and are placed by a parabola through |S11| squared at three sweep points, which is close to exact at a series resonance.
- The S21 peak of a linearly interpolated sweep always falls on a sweep point, so it was only as fine as the 10 MHz sweep step. A parabola in dB through the greatest point and its two neighbours now places it within 0.1 MHz on the 25 MHz test sweep.

### Source noise at 317 K
- Seen: NF of 4.15 dB at 3.432 GHz, tt, 1.8 V, with the source resistor given temp=16.85. A 50 ohm resistor with the same instance parameter gave 4 k T R noise at 317 K in a one-resistor deck.
- Cause: in ngspice 45 a resistor's instance temp acts as an offset from 27 C, not as its temperature, so the source was 27 K too hot at every corner.
- Fix: the source resistor is noiseless (noisy=0) in the noise and noise_share benches. python/noise.py takes F = 1 + inoise^2 / (4 k T0 Rs) with T0 = 290 K, and python/noise_share.py adds the source's 4 k T0 Rs, carried by the gain onoise / inoise. A 6 dB matched pad run in ngspice gives NF equal to its loss at 290 K, and 1 + (L - 1) T / 290 at 85 C, within 0.02 dB (pytest).
- Result: NF at tt is now 3.99, 3.69 and 3.60 dB at the three centres at 1.8 V, and 4.15 dB at 3.432 GHz and 1.62 V. The source gives 39.9% of the output noise at tt (noise_share bench). Every NF figure above this entry was taken with the 317 K source and reads about 0.16 dB high.

### Power-down current read from integration ringing
- Seen: after the power-down edge, i(vdd) alternated between about +2.6 uA and -2.6 uA from one time point to the next (12 uA with the earlier 100 ps edges), against a power-down current of a few nA. On one record of the first power-down state, meas avg gave 4.3 nA and a trapezoidal average with interpolated window ends gave 17 nA.
- Cause: the trapezoidal rule leaves an undamped point-to-point oscillation in the current of an ideal source that feeds capacitance after a step.
- Fix: the power bench runs its transient with method=gear. The current is then smooth, and python/power.py fails a power-down window whose median step between points exceeds its own average. The figures are unchanged in substance: 17.86 mW and 4.3 nA at tt, and 0.29 uA at ff_hot.

### Sign-off target passed a crash
- Seen: the check target piped signoff through tee and only refused a last line holding SIGNOFF FAIL or SIGNOFF ERROR.
- Cause: tee's exit status hid signoff's, and a traceback, a run with no verdict or SIGNOFF PARTIAL passed.
- Fix: the Makefile runs its recipes in bash with pipefail and accepts only a last line that starts with SIGNOFF PASS or SIGNOFF OPEN. tests/test_makefile.py runs the target against a stand-in command for each case.

### Test-mode records of 6 MB per band
- Seen: writing v(atest) at every 5 ps step gave 160,000 rows per band run.
- Fix: each band run keeps its 5 ps step limit but is written through linearize on a 0.5 ns grid. The ripple on atest is under 0.03 mV, and the rises moved by less than 2 uV against the full record (119.06, 147.36 and 161.61 mV at tt).

## Second release: bias, input and buffer

Figures in this section are from the schematic, through `signoff sim signoff/reuband.toml sparam noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` (NF at 1.62 V, source at 290 K) unless another bench is named.

### The input conductance followed the corners
- Seen: with every mirror holding current, the input resistance at 3.7 GHz ran from 17 ohm (ff_cold, now with high passives) to 39 ohm (ff_hot), and S11 reached -5.67 dB at ff_cold. NF at ff_hot and 1.62 V was 5.11 dB.
- Cause: gm1 (1 + A) is the product of two transconductances, so a mirror that holds current lets it move by about twice the spread of either.
- Attempts, each over the five corners:
  1. A constant-gm reference (XGA, XGB four times wider, RG in the source of XGB) with M1 and its replicas at 0.15 um. The reference held its own gm, but M1's current ratio to its replica moved from 10.1 (tt) to 12.5 (ff_cold) with M1's VDS, and the input resistance still ran from 20 to 39 ohm.
  2. M1, M6, their replicas and the reference at L = 0.25 um. M1's gm was then 9.30 mS at tt and 9.35 mS at ff_cold, and the input resistance stayed within 21 to 32 ohm over the corners.
  3. RG in res_generic_po instead of res_high_po. The spread did not shrink, and NF at ss_hot rose to 5.25 dB, because that poly's resistance rises faster with temperature.
  4. R2 in res_high_po_5p73 like RG (kept), so the boost gain gm2 R2 holds over the resistor corners. S11 at ff_hot went from -6.39 to -6.66 dB and NF at ss_hot from 5.00 to 4.92 dB.
- Fix: the constant-gm reference feeds M1, M6 and half of the midpoint replica, with every long device at 0.25 um. Its start-up is shown by the startup bench at every corner.

### The midpoint was not an AC ground for the tank current
- Seen: the input resistance dipped at the tank's resonance, to 19 ohm at 3.6 GHz in band code 0 at ff_hot, where S11 was -6.66 dB.
- Cause: the tank's circulating current returns to vss through C5, and 20 pF is 2.3 ohm at 3.4 GHz. The midpoint, which is M2's source, then moves against the tank by about half the input voltage, so M2's drive and the boost gain rise at the tank's peak.
- Fix: C5 raised to 40 pF. S11 at ff_hot improved to -8.55 dB and NF at ss_hot to 4.89 dB. With that margin RG was shortened to 1.8 um, for -7.97 dB and 4.71 dB. The core grows past the plan's 150 um by 150 um.

### Two input resonances
- Seen: the input has one reactance zero, near 2.3 GHz, and a shallow second S11 minimum near 6.5 GHz, with no second resonance around the bands.
- Attempts, each with two minima around the bands and one band code's NF over the row:
  1. L1 3.4 nH, L2 1 nH and 1.5 pF more on l2 (the probe of the first release's review), current-holding bias: minima at 3.07 and 4.79 GHz at tt, NF 5.51 dB at ss_hot and 4.488 GHz (1.62 V).
  2. L1 3.4 nH, L2 1 nH with 0.8 pF, and L2 1.5 nH with 0.6 pF, same bias: NF 6.15 and 5.27 dB at ss_hot and 3.432 GHz.
  3. L1 3 nH, constant-gm bias, C5 of 20 pF, L2 1.2 nH with 1 pF: minima at 2.8 and 5.3 GHz at tt and S11 of -8.1 dB at worst, but NF of 5.76 dB at ss_hot and 4.488 GHz.
  4. As 3 with C5 of 40 pF: L2 1.5 nH with 0.5 pF and L2 2 nH with 0.25 pF gave NF of 5.02 and 4.82 dB at ss_hot and 3.432 GHz, against 4.71 dB for the broad load.
- Cause: the boost gain peaks at the L2 tank's own frequency and turns in phase away from it, so M1's noise is cancelled less at the band that lies off the peak. A 528 MHz band on either side of a resonant boost load loses 0.3 to 1 dB of NF.
- Decision: the binding S11 and NF rows win. L2 stays a broad 4 nH load damped by R2, and L1 is 3 nH, which moves the common-gate resonance up to 2.3 GHz and leaves the in-band reactance within 12 ohm.

### M5's current set by DIBL
- Seen: M5 drew 3.96 mA at ss_cold and 7.93 mA at ff_cold against 4.72 mA at tt (headroom bench).
- Cause: the replica runs at VDS near 0.87 V and M5 at 1.57 to 1.93 V, with strong DIBL at 0.15 um.
- Attempts:
  1. A cascode on M5 with its gate at vdd, so M5's VDS drops to about 0.8 V: M5 still drew 2.86 mA at ss_cold and 5.18 mA at ff_cold against 3.35 mA at tt. A gate bias that sets M5's VDS equal to the replica's needs about 1.9 V, more than the 1.62 V supply.
  2. M5 and its replica at 0.25 um and 110 um: within 8% of tt, but the larger input detuned the tank by 5% and K fell to 0.88 at ff_cold.
  3. M5 and its replica at 0.2 um and 80 um (kept): 4.54 to 5.23 mA against 4.89 mA at tt, within 7%.

### Buffer output match
- Seen: with M5 at 0.2 um and the tank retuned, S22 at 4.488 GHz was -2.8 dB at tt.
- Fix: L4 lowered to 2.2 nH and R1 to 1.8 kohm. S22 is then -6.1 to -9.0 dB at tt and at least -5.4 dB at tt, ss_hot, ff_hot and ff_cold (no row binds S22).

### Stack headroom at ss_hot
- Seen: 78 mV on M1 and 86 mV on the vb2 feed at ss_hot with the -25 dBm tone (headroom bench).
- Cause: the midpoint followed a fixed current in R3, so at ss_hot, where every resistor is high and VGS2 and the feed's Vdsat are largest, the feed and M1 shared too little of the 1.62 V supply.
- Attempts (headroom bench at the five corners):
  1. The midpoint replica fed wholly from the constant-gm line: 104 mV on the feed at ss_hot but 98.5 mV on M1 at ss_cold, and at the crossing ss, 85 C, 1.62 V with low passives the feed fell to -43 mV, because that current goes as 1/R squared.
  2. R3 in res_generic_po: 39 mV on the feed at ss_hot, since that poly rises with temperature.
  3. Half from the fixed reference and half from the constant-gm line, R3 of 2.35 kohm: at least 100 mV at every locked corner (100.3 mV on the feed at ss_hot).
  4. After RG was shortened to 1.2 um for the extracted core's NF, the stack currents rose and the feed kept only 4.6 mV at ss_hot. R3 lowered to 1.75 kohm (kept): at least 103 mV at every locked corner, on the feed at ss_hot, with 119 mV on M1 there (`signoff sim signoff/reuband.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`). At the crossing ss, 85 C, 1.62 V with low passives the feed keeps 18 mV and M1 85 mV (doc/crossings.md).

### Start-up node shared a name
- Seen: 33 uA from vdd in power-down after the constant-gm reference was added, and no bias at ff_hot.
- Cause: the start-up node was named ns, which the bias block already used for the source of XNP, so the start-up pull-down fought the reference mirror.
- Fix: the start-up node is su.

### Whole bench time step at the cold corners
- Seen: with 200 ps bridge edges and kit buffers on the control pins, the whole bench stopped with "timestep too small" at 60 ns (a falling clock edge) at ss_cold and ff_cold.
- Cause: an event of the cosimulation at 10 ps after the clock edge met a breakpoint of the bridge's edge. A 12 ps step limit ran but left fewer than 20 points a period at 4.488 GHz, and 20 ps gave a time reversal in the Icarus shim.
- Fix: the cosimulation's delay is 50 ps. Each bridge output also reaches its buffer through 1 kohm.

## Third release: model, logic and flow

The model figures are from `signoff sim signoff/reuband.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, fitted to the extracted core, unless another run is named.

### Operating point of a hand-run deck
- Seen: the first hand run of the model's transistor tone gave a supply current of 12.2 mA and a midpoint at 0.61 V, against 11.0 mA and 0.41 V in the S-parameter run, and its small-signal gain was 0.5 dB above S21.
- Cause: that ngspice run had no start-up file, so it lacked signoff's ngbehavior=hsa and the kit's models took another operating point.
- Fix: the model bench runs only under signoff, which points SPICE_USERINIT_DIR at its start-up file, and fails when that is not set. The transient then gives the S21 of the sp run within 0.01 dB.

### Input admittance fit at ff_hot
- Seen: with three pole pairs, Y11 of band code 0 at ff_hot missed the data by 16.7% at one frequency, and the model's S21 was 0.51 dB off the transistors' at 3.432 GHz.
- Cause: three conjugate pairs were one too few for Y11 over 1.5 to 8 GHz at that corner. Y21 and Y22 fitted within 0.2% with three.
- Fix: four pairs (four second-order sections) for every admittance. The worst fit error is now 0.58% and the worst gain error 0.07 dB (ff_hot).

### DC sweeps at ff_cold
- Seen: the stage sweeps at ff_cold took 4 minutes, with ngspice starting dynamic gmin stepping at nearly every point. No other corner needed it.
- Cause: the band switches were driven on in the core-only sweep deck. With both switches off the operating point at ff_cold converges directly. The macro's own operating point at ff_cold needs gmin stepping only a few times.
- Fix: the sweeps hold both band switches off, which carry no DC, and the bench at five corners takes 47 s.

### Stage swing past the DC sweep
- Seen: with the starved-buffer fault planted, the model bench stopped at ss_hot and ff_cold because M5's gate swing in band code 2 (0.15 V at -25 dBm) needed a window of twice that, past the 0.3 V sweep.
- Fix: the gate is swept 0.4 V and the drain 0.5 V either side of the bias point. The polynomial window is twice the swing where the sweep allows, and the bench fails only if the sweep does not reach 1.25 times the swing.

### Model against transistors at -25 dBm
- Seen: the first model gave a gain deviation at -25 dBm and 3.960 GHz of 0.45 dB at tt, and a transient of the extracted macro gave 0.22 dB. The model's IIP3 at tt was -12.17 dBm, 0.17 dB short of the stretch row.
- Cause: the model drove each stage from the port voltage and took its input current from the linear Y11 alone. M1's source is the input, so as M1 compresses its input current falls and the 50 ohm source raises the port voltage, which gives back about half of the compression.
- Fix: the part of M1's current that departs from the linear one also flows in the model's input port, with the sign of M1's gate swing against the port (alpha is now signed). The model now gives 0.26 dB at tt against 0.22 dB from the transistors, at most 0.26 dB at every corner, and an IIP3 of -9.86 dBm at worst.

### Starved buffer not caught by the large-signal row
- Seen: the planned fault (XD5 entered 22 um wide, a mirror ratio of 3.6 for 36) cut M5 to 0.63 mA and S21 to 5.6 dB at tt, but moved the model's deviation from 0.26 to 0.14 dB, and to at most 0.23 dB at every corner. The extracted macro gave 0.31 dB. Two other ways to starve the buffer gave 0.24 dB (the replica's pfet 4 um wide, 1.34 mA, transistors 0.41 dB) and 0.20 dB (M5 8 um wide in the layout and the schematic, 0.45 mA, transistors 0.15 dB).
- Cause: the deviation at -25 dBm is set ahead of the buffer, and a starved buffer lowers the gain and so its own swing.
- Fix: none in the design. The fault is entered against s21_3432, and the miss against large_signal_gain stays listed in signoff/pending.
- Note: with M5 8 um wide its gm and the drain term nearly cancel in the stage's slope, and the model's IIP3 fell to -31 dBm. The model normalises each stage by that slope, so it is not meant for a stage near that point.

### Pending row for a stretch row
- Seen: the first full signoff run after the model landed ended SIGNOFF FAIL, with only "nothing fails under the pending row reuband:spec:iip3".
- Cause: a stretch row gates nothing, so signoff never counts it as failing, and a pending row under it is stale. The model's IIP3 was then -12.17 dBm.
- Fix: the row moved to a project key. Once M1's input current was modelled, IIP3 met the stretch row (-9.86 dBm) and the row was dropped.

### Figure names of command benches
- Seen: the logic and flow commands first printed logic.failures and flow.setup_slack_ns, and signoff found no value for their rows.
- Cause: signoff adds the bench's name to every figure that a command prints.
- Fix: the commands print bare names (failures, setup_slack_ns), as the model bench does.

## Fourth release: gate resistance, resistance extraction and noise

Figures in this section are from the core extracted by signoff with resistance and capacitance (`parasitics = "rc"`), with the bias, detector and inductors from their schematics, through `signoff sim signoff/reuband.toml sparam noise noise_share --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` unless another run is named. NF is at 1.62 V where no supply is named. Gate and route resistances are from python/net_resistance.py on the run's cells.spice: the resistance of a net's extracted wires from its driving terminal (the coupling capacitor of a gate, the pin of a port net) to all its device terminals shorted together.

### Gate resistance of the first layout
- Seen: with the first layout extracted with resistance, the gate networks of M1, M2 and M5 came out at 62.85, 16.88 and 33.38 ohm. Against capacitance only, S21 at 3.432 GHz fell from 13.74 to 10.94 dB at tt and from 11.81 to 9.16 dB at ss_hot, and NF rose from 4.66 to 6.20 dB at tt and from 5.62 to 7.25 dB at ss_hot (both at 1.62 V).
- Cause: each finger was contacted through a 0.18 um poly strap with one poly contact, and M2's gate sits in series with the input through C1. Shorting one net's extracted resistors at a time at ss_hot gave back 1.08 dB of S21 on vss, 0.52 dB on the midpoint, 0.26 and 0.14 dB on the switch nodes s4 and s3, 0.22 dB on l4, 0.19 dB on rfin, 0.16 dB on M2's gate and 0.12 dB on rfout; all of them together 2.57 dB.
- Fix: layout/reuband_core.tcl draws metal 1 straps along both ends of every RF finger with a row of poly contacts, in place of the poly straps and single contacts. M2 has 86 fingers of 2.8 um (5 um before), M5 36 of 2.2 um and M6 60 of 2.8 um, and each bias replica is one or two fingers of the same width (narrower fingers lowered the currents through the narrow-width effect until the replicas followed). The core is now extracted with resistance in both configurations; the layout script's route file and its rebuilt check are gone, since Magic counts the routes.
- Result, final layout: M1 49.7 ohm, M2 7.87 ohm, M5 9.18 ohm; rfin 4.07, tank 5.12, midpoint 1.08, l4 2.45 and vss 0.78 ohm.

### The final core with capacitance only
- Seen: `signoff sim signoff/reuband.toml sparam` at the five corners with the final core extracted with capacitance only gave K down to -0.78 at ff_cold (below 1 at four corners) and S11 up to -5.90 dB at ff_hot, with S21 12.89 dB at worst.
- Cause: the design was tuned on the extraction with resistance, whose gate, contact and route resistance damps the stack; without it the macro is no longer unconditionally stable.
- Decision: both configurations extract with resistance, however long the transients take (Test-mode and whole-macro run time with resistance).

### Gate resistance as Magic extracts it
- Seen: the distributed estimate of the final gates, a count of poly squares and contacts with each finger driven from both ends (R/12 of a finger's own poly), is 26.3 ohm for M1, 6.13 ohm for M2 and 6.73 ohm for M5, against Magic's 49.7, 7.87 and 9.18 ohm.
- Cause: Magic joins each finger's gate at one node in its middle, which gives R/4 of the finger's poly, three times the distributed R/12. M1's eight fingers of 5.84 um carry most of that excess.
- Cost: shorting the excess (23.4, 1.7 and 2.5 ohm in series with each gate network) raised S21 by 0.07 to 0.08 dB and lowered NF by 0.14 dB at 3.432 GHz, at tt and at ss_hot. The extracted figures carry that pessimism, and it stays as a tool item in signoff/pending.
- Also seen: Magic gives 185 ohm to each diffusion contact and 152 ohm to each poly contact. With the sources' contacts in series with each finger, the stage currents at tt are lower on the extracted core than on the schematic: M1 0.877 against 0.903 mA, M2 4.88 against 5.29 mA, M6 4.00 against 4.39 mA and M5 5.24 against 5.66 mA (`signoff sim signoff/reuband.toml headroom --corner tt`, with and without `--schematic`).

### K row judged on the extracted core
- Seen: core_k_min was pending as a tool item, because signoff judges a row on extracted netlists only when every cell of the bench has a layout.
- Fix: signoff/reuband_core.toml lists only reuband_core as a cell, and benches/sparam.sp reads the bias, detector and inductor netlists by .include, so the row is judged with the core extracted. K is 10.22 (ss_cold) to 14.15 (ff_hot) over the five corners and 12.29 at tt with the final layout (`signoff run signoff/reuband_core.toml`, SIGNOFF PASS).

### Noise figure with resistance extracted
- Seen: with the gates drawn down and the tank retuned on the resistance extraction (L3 2.294 nH, C3 9.87 and C4 12.01 um), NF at ss_hot was 6.91, 6.60 and 6.36 dB at 1.62, 1.8 and 1.98 V at 3.432 GHz, with S21 at ss_hot 8.79, 12.52 and 15.41 dB in the three bands, below the 10 dB row in band 0. S11 was -8.64 dB at ff_cold and -7.70 dB at ff_hot. NF at 3.432 GHz over the corners:

  | corner | 1.62 V | 1.8 V | 1.98 V |
  |---|---|---|---|
  | tt | 5.72 | 5.43 | 5.21 |
  | ss_cold | 5.50 | 5.17 | 4.93 |
  | ss_hot | 6.91 | 6.60 | 6.36 |
  | ff_cold | 5.46 | 5.10 | 4.83 |
  | ff_hot | 6.14 | 5.87 | 5.67 |

  noise_share at ss_hot and 1.62 V gives each device's term of F - 1 (its output noise power over the source's); their sum is 3.91:

  | device | M5 | M2 | M1 | L3 | M4 | M2's gate wires | vss wires | L1 | M3 |
  |---|---|---|---|---|---|---|---|---|---|
  | term | 0.77 | 0.72 | 0.61 | 0.43 | 0.21 | 0.20 | 0.12 | 0.11 | 0.10 |

- Cause: no one device dominates. The buffer (M5), the boost stage (M2) and the input (M1) each add 0.6 to 0.8 at ss_hot, where their gm falls, and L3's loss and the on switch M4 follow. A switch branch's Q (of C4 with M4's on-resistance) was below L3's at ss_hot.
- Attempts, each with `signoff sim signoff/reuband.toml sparam noise noise_share` at the five corners and kept or dropped on its figures. The runs printed NF at every corner and supply; these notes keep the worst NF at ss_hot, the terms at ss_hot and 1.62 V, S11 at the ff corners and S21 at ss_hot, and the run folders of attempts 1 to 3 were lost with the machine they ran on, so their full corner tables are not here.
  1. Band switch widening (kept). M3 and M4 at 120 um in 12 fingers, for 6.3 ohm on at tt and 8.9 ohm at ss_hot, so a branch's Q (14 with C4 at ss_hot) stays above L3's 8.6. The tank was retuned with L3 2.027 nH, C3 11.14 and C4 13.24 um. NF at ss_hot 6.69, 6.42 and 6.70 dB in the three bands (1.62 V, worst 6.70 dB); S11 -7.46 dB at ff_hot; S21 at ss_hot 9.35, 12.47 and 14.44 dB. Terms at ss_hot, sum 3.67:

     | device | M2 | M5 | M1 | L3 | M2's gate wires | M4 |
     |---|---|---|---|---|---|---|
     | term | 0.71 | 0.66 | 0.62 | 0.50 | 0.20 | 0.11 |

  2. M2 towards weak inversion (dropped). M2 at 361 um in 129 fingers with the same current, C1 at 55 um and the midpoint replica XD2 in three fingers, with L3 2.042 nH, C3 10.88 and C4 13.04 um. NF at ss_hot 7.06, 7.11 and 7.65 dB; S11 -6.68 dB at ff_hot, which fails; S21 at ss_hot 8.94 dB. M1's term rose to 0.96 (sum 4.08), because the larger gate and Miller capacitance of M2 loads the input and C1 takes more of the input's current.
  3. gm held over the corners (kept). M5's replica is fed from the constant-gm line like M1's and M6's (XP5 56 um in 14 fingers from nb), so M5 carries 5.66 mA at tt and 5.29 mA at ss_hot against 4.14 mA at ss_cold and about 8.4 mA at ff_hot (schematic bias); supply power at tt is 19.98 mW against 22 mW. NF at ss_hot 6.65, 6.40 and 6.69 dB (worst 6.69 dB); S21 at ss_hot 9.64 dB in band 0. Terms at ss_hot sum 3.63, M5's down to 0.59.
- Then R1, the buffer's feedback resistor, was raised in two steps to lift S21 at ss_hot over its row: 2.7 kohm (L3 2.019 nH, C3 11.16, C4 13.29 um) gave S21 9.93 dB at ss_hot and NF at worst 6.66 dB, and 3.6 kohm (l = 74 um; L3 2.011 nH, C3 11.19, C4 13.31 um) is the final design. S21 at tt is 13.20, 15.80 and 17.06 dB and at ss_hot 10.07, 13.35 and 15.45 dB; S11 is -7.42 dB at worst (ff_hot); NF at ss_hot and 1.62 V is 6.59, 6.34 and 6.64 dB. Terms at ss_hot, sum 3.56:

  | device | M2 | M1 | M5 | L3 | M2's gate wires | M4 | L1 | midpoint wires | vss wires |
  |---|---|---|---|---|---|---|---|---|---|
  | term | 0.71 | 0.62 | 0.59 | 0.50 | 0.20 | 0.11 | 0.11 | 0.10 | 0.10 |

- Open: the NF rows miss at 5.0 dB by up to 1.6 dB at ss_hot, and at every corner at 1.62 and 1.8 V (run A of the fourth release's README). The limit needs a sum of terms of 2.16 or less against 3.56; the four largest terms sum to 2.42, so together they would have to fall by more than half. A higher-Q tank inductor than the lumped model allows (L3's term), and an input stage with less noise of its own at the hot corner, are the next steps; neither fits in this release. The rows stand in signoff/pending with the final figures.

### Whole macro at ss_hot
- Seen: with the core extracted with resistance, the whole bench gives 9.86 dB in band step B0 at ss_hot (12.97 and 15.06 dB in B1 and B2) and 10.42 dB at ss_cold (`signoff sim signoff/reuband.toml whole --corner ss_hot,ss_cold --samples 0`), against the 10 dB row. S21 at ss_hot and 3.432 GHz is 10.07 dB (run A of the fourth release's README), so the row misses by 0.14 dB where S21 passes by 0.07 dB.
- Open: no attempt recorded yet. The row stands in signoff/pending. Band code 0 at ss_hot is the thinnest figure of the design; the R1 steps under Noise figure with resistance extracted raised S21 there from 9.64 to 10.07 dB.

### Model tone at the slow corners
- Seen: with the core extracted with resistance, the model bench's -25 dBm tone through the fitted model grows without bound at ss_cold and ss_hot (gain deviation 26.8 and 28.5 dB, the output past 6 V at 20 ns, IIP3 -27.3 and -29.6 dBm), while at tt, ff_cold and ff_hot the deviation is 0.16 to 0.22 dB and the small-signal gain error is 0.02 to 0.07 dB at every corner (`signoff sim signoff/reuband.toml model` at the five corners). The transistors' own -25 dBm deviation at tt is 0.211 dB.
- Open: the cubic stage polynomials fitted to the DC sweeps are not yet checked at the slow corners; the model's DC sweeps now solve with KLU, which gives the same currents as the default solver (at tt, and within 0.2 pA over M1's sweep at ss_hot), so the solver is not the cause. large_signal_gain stands in signoff/pending.

### Benches that named schematic devices or route nodes
- Seen: on the core extracted with resistance the headroom bench stopped with "no such device or model name m.xdut.xcore.xm1", the model bench with "no such vector xdut.vss", and three planted-fault patches no longer applied.
- Cause: the extracted core numbers its pieces (X0, X1, ...), the route resistors whose nodes (rfin_c, vss_c) the model bench probed are gone, so rfin and vss are the macro's own pins, and the patches' context lines were those of the old layout script and bias.
- Fix: the headroom bench writes ngspice's show table of every MOSFET's Vdsat and python/headroom.py groups the pieces under the schematic devices; the model bench probes rfin and ground; the patches were rebuilt on the new files and the two circuit faults checked at tt.

### Main job and sign-off on one build folder
- Seen: a test-mode run started beside `make crossings` failed with "there is no file build/layout/reuband_core.gds", because the other make had just removed it to rebuild it.
- Fix: .ci/run runs `make sim` in a copy of the checkout with its own build folder, beside `make check`.

### Test-mode and whole-macro run time with resistance
- Seen: with about 11,900 extracted resistors in the core (7,450 of them on vss), the wake bench took 880 s at tt, and in a `signoff run signoff/reuband.toml` on a clean clone (commit c740886, stopped after 55 minutes) each test-mode run took about 50 minutes with eight runs side by side (18 and 15 minutes for its first two bands), past signoff's 30-minute time-out of one ngspice run, and the whole-macro run of `make sim` was still running after 52 minutes. With 13 test-mode runs (five corners and eight mismatch samples) and five whole-macro runs, CI would have taken over two hours.
- Cause: each test-mode band ran 800 ns at a 10 ps step, 480 ns of it before the tone only to let the macro wake from power-down and the detector settle, and each step solves the whole resistor network.
- Fix: the transient benches and the model's DC sweeps solve with KLU (`.options klu`), which took the wake bench to 130 s; the noise benches keep the default solver, since KLU breaks ngspice's .noise here. Each test-mode band run now starts from the operating point of its band step and runs 320 ns with the tone from 20 ns, reading the quiet level 10 to 20 ns and the tone level 300 to 320 ns; the wake from power-down is the wake bench's. At tt the rise is 35.210 and 63.434 mV in band codes 0 and 1 against 35.211 and 63.444 mV from the 800 ns run (run A of the fourth release's README), and the whole run took 18 minutes on a half-loaded machine. The noise_share and headroom benches, which gate no row, moved to review/reuband_review.toml, which `make review` runs and CI does not. `patience = 2` in signoff/reuband.toml doubles every time-out for the whole-macro runs.
- Open: CI with the core extracted with resistance takes far longer than the 30 minutes aimed at on 8 cores, and was not run to its end on the final files (README). The whole-macro bench (1020 ns at a 10 ps step) and the test-mode mismatch samples remain the largest runs; a smaller resistor network for the vss mesh, drawn or reduced, is the next step.

## Open against the plan's budgets

Figures from run B of the README (the core extracted with resistance, commit 58ed038) unless named.

- NF misses the row at every corner at 1.62 V and in band code 2 almost everywhere (6.81 dB at worst, ss_hot, 1.62 V, 4.488 GHz), far from the plan's 4.6 dB at every corner. The cause and attempts are under Noise figure with resistance extracted and Noise figure at tt.
- S11 is -7.54 dB at worst (ff_hot, band 0), short of the plan's -9 dB.
- S21 at ss_hot is 10.59 dB at 3.432 GHz, below the plan's 11.5 dB.
- Supply power at tt is 21.57 mW in test mode and 21.06 mW in normal mode against the plan's 15 mW.
- Wake-up is 103.0 ns at tt and 135.9 ns at worst (ss_cold), against the plan's 100 ns at tt and 150 ns at ss_cold. M5's gate line is the slowest, and the second wake settles as the first.
- The core is 238.0 by 192.2 um (its GDS bounding box) against the plan's 150 by 150 um, because C5 is 40 pF and the band switches are 120 um.
- The input has one resonance near 2 GHz, not the two of the plan (Two input resonances).
- CI took 16.5 minutes on 8 cores, within the 30 minutes aimed at (README, Testing).
- The detector's output settles in 12 ns against the plan's 40 ns at most, and test mode takes 0.51 mW more than normal mode against the plan's 0.2 mW for the detector.

## Bench run time

### Transient benches cut to the windows they read
- Seen: on commit 2b60eae, `signoff sim signoff/reuband.toml BENCH --corner tt --samples 0` took 28.6 CPU minutes for testmode, 279 s for wake, 275 s for startup and 67 s for power, each with its own extraction of the core. The test-mode tone window sat about ten detector time constants after the tone, and each of these transients simulated time that no figure needed.
- Time constants: the detector output settles through its 2.67 kohm load (res_high_po_1p41, 10.5 um) into the 0.30 pF filter and the meter's 10 pF, with about 0.1 kohm of mux in series, which gives 29 ns (28.6 ns fitted to the old record). The bias monitor settles through its 3.34 kohm load into the meter in 34 ns, and a wake that settles to 2% at the row's 200 ns limit has a tail of 51 ns.
- Fix: each band run is 220 ns instead of 320 ns, quiet from its operating point to the tone at 10 ns, with the tone read 190 to 210 ns after it starts, about seven time constants. The monitor run is 660 ns instead of 800 ns, with the band reading at 240 to 260 ns. The PD reading keeps its place 380 to 400 ns after the PD edge, because the 0.3 V band level needs eleven time constants to fall to a quarter of the 16 uV it reads. The wake bench releases at 10 ns instead of 200 ns and has on-periods of 400 ns instead of 600 ns (1110 ns in all), seven 51 ns time constants. The start-up record ends 600 ns after the ramp (2.6 us instead of 4 us). The power bench reads normal mode from its operating point and test mode from 200 ns after det_en, and keeps every power-down window at its old distance from its edge, because the power-down current still falls there (1800 ns instead of 2200 ns).
- Result at tt, with the same command on the old and new decks: the rises are 35.169, 63.364 and 84.648 mV against 35.210, 63.434 and 84.746 mV, 0.11% lower in every band, and the monitor reads 300.64 against 300.93 mV in the band step and 0.01589 mV in PD as before. Wake (105.059 ns), start-up (2006.82 ns) and power (19.978 mW, 4.680 nA) move in the sixth digit or less. CPU time falls from 28.6 to 19.1 minutes for testmode, 279 to 209 s for wake, 275 to 197 s for startup and 67 to 66 s for power, about 2.3 CPU hours over CI's 13 test-mode runs and five corners of the others, counted at the tt times.

### Largest step of the test-mode band runs
We ran `signoff sim signoff/reuband.toml testmode --corner tt --samples 0` on the deck with its band runs limited to 10 ps and on copies limited to 5, 15 and 20 ps, with nothing else changed, and the 10 ps and 5 ps decks again with `--corner ss_hot`. CPU time is the user time of the whole command, extraction included, with two runs side by side.

| Corner and step | Rise, bands 0 / 1 / 2 (mV) | Monitor, band / PD (mV) | CPU time (min) |
|---|---|---|---|
| tt, 5 ps | 29.343 / 49.990 / 65.002 | 306.21 / 0.015962 | 19.4 |
| tt, 10 ps | 27.750 / 50.623 / 64.269 | 306.21 / 0.015962 | 15.0 |
| tt, 15 ps | 28.805 / 50.171 / 63.824 | 306.21 / 0.015962 | 8.6 |
| tt, 20 ps | 30.459 / 50.197 / 61.701 | 306.21 / 0.015962 | 9.0 |
| ss_hot, 5 ps | 19.060 / 28.855 / 40.087 | 305.99 / 0.034138 | 20.6 |
| ss_hot, 10 ps | 17.136 / 26.771 / 38.855 | 305.99 / 0.034138 | 11.6 |

- The band runs keep their 10 ps limit. A 15 ps or 20 ps limit would save about 6 CPU minutes a run, but it moves the rise in every band by more than the 0.5% we take as no change, band 0 by 3.8% or 9.8%. The monitor run has no step limit of its own and reads the same in every deck.
- The rise does not converge smoothly as the step shrinks, and the 10 ps figures lie several percent from the 5 ps ones. Every band run is held at its limit (22,005 points at 10 ps). At 5 ps band 0 reads 5.7% higher at tt and 11% higher at ss_hot, while band 1 reads 1.3% lower at tt. Band 0 gives the least rise at both corners and reads lower at 10 ps than at 5 ps, so the judged figure (17.14 mV at ss_hot on the current core, against 10 mV) errs on the safe side there.

## Fifth release: gate feeds, drawn damping and retune

The figures here are from `signoff sim signoff/reuband.toml BENCH --corner ... --samples 0` on the core extracted with resistance and capacitance, and from copies of those runs' netlists where a note says so. The copies were run through the same decks with signoff's start-up file.

### Gate networks fed in metal
- Seen: M2's 7.87 ohm gate network was more than half feed, one via 2 stack at the west gate column and two metal 1 rails fed from that side, and M5's 9.18 ohm was the same (Design review, R24).
- Fix: M2 and M5 carry a metal 3 strap over each gate rail, with a via 1 and via 2 stack between every pair of fingers that cross the rail (the source positions on the top rail, the drain positions on the bottom one), and the two straps joined at both ends of the row. The drain and source bars moved 0.75 um out to leave room for the stacks. M1 is drawn in 16 fingers of 2.92 um with the same straps, and M6 in 30 fingers of 5.6 um, since its gate carries no signal.
- Gate networks from python/net_resistance.py on the cells.spice of the runs, and the distributed estimate, which takes Magic's R/4 per finger down to R/12:

  | gate | fourth release, Magic | this release, Magic | this release, distributed |
  |---|---|---|---|
  | g1 (M1) | 49.7 ohm | 16.7 ohm | 10.8 ohm |
  | g2 (M2) | 7.87 ohm | 4.01 ohm | 2.27 ohm |
  | g5 (M5) | 9.18 ohm | 6.14 ohm | 3.69 ohm |

- Also seen: M1 in 16 or 20 fingers ran 11% below its old current with the old replica (one 3.73 um finger), because the narrow fingers shift its threshold, and NF at tt rose by about 0.1 dB. The replica now follows M1's fingers (two of 2.92 um, 117 uA from XP1), and M6's replica is one of M6's 5.6 um fingers (144 uA from XP6).
- Result: the feeds halved the g2 wire term of F - 1 at tt (0.169 to 0.085) but bought no NF, because the redrawn rows added about 3% to the tank's fixed capacitance and detuned it by 1% to 1.5%. NF and S21 with the gates fed and the tank not yet retuned:

  | | NF tt, 1.8 V | NF ss_hot, 1.62 V | S21 tt | S21 ss_hot |
  |---|---|---|---|---|
  | fourth release | 5.26 / 5.16 / 5.45 dB | 6.59 / 6.34 / 6.64 dB | 13.19 / 15.79 / 17.06 dB | 10.07 / 13.35 / 15.44 dB |
  | gates fed in metal | 5.22 / 5.17 / 5.49 dB | 6.66 / 6.46 / 6.78 dB | 12.85 / 15.29 / 16.39 dB | 9.50 / 12.54 / 14.54 dB |
  | final (damped, retuned) | 5.32 / 5.23 / 5.55 dB | 6.45 / 6.46 / 6.83 dB | 11.99 / 14.63 / 15.78 dB | 10.58 / 12.66 / 14.24 dB |

### DRC after the gate straps
- Seen: the first strapped layout failed DRC: diffusion contact spacing where M6's taller guard ring overlapped M2's shared ring column, metal 1 and metal 2 spacing between M5's bottom rail stacks and its full-length guard ring tie, metal 3 spacing of 0.4 um to the wide source stack, and via 2 cuts longer than 0.2 um where a second via 2 box overlapped the floorplan's own at the gate column.
- Fix: M6 stands 0.6 um beside M2 with its own ring, level at the bottom and joined on metal 1. The rail stacks use one-sided enclosure and the bars sit 0.75 um from the stack centres. On a strapped device with a tie, the tie's via 1 is drawn only under the outermost source fingers. The strap's own via 2 at the gate column was dropped. DRC and LVS pass (`signoff run signoff/reuband_core.toml`).

### Gain held by the kit's contact resistance
- Seen: with every vss piece of the core at 1 milliohm, S21 at ss_hot rose by 1.06 dB in band code 0. Setting only the vss pieces above 50 ohm to 1 milliohm gave the same rise, while those under 0.5 ohm gave nothing, and moving the vss pin from M5's source to the band switches moved S21 at tt by 0.06 dB.
- Cause: the pieces above 50 ohm are the diffusion and tap contacts (185 ohm each, the kit's value), which put about 1.6 ohm in each source of M5 and the band switches. They are the real cost of the drawn devices, not of the routes, so they stay. The same contacts on M1's source (the rfin pieces) cost 0.22 dB of S21 at ss_hot.

### Damping drawn across L4
- Seen: with the core's vss and mid pieces at 1 milliohm, K was 0.44 at ff_cold in the fourth release, and -0.22 with the gates fed in metal. The least K sits near 4.3 GHz in band code 2 with |S22| near 1, where the buffer's tuned input (the tank through C6) and tuned output (L4) close a loop through M5's gate-drain capacitance.
- Fix: RD, res_high_po_1p41 of 1.1 um (530 ohm at tt, 600 ohm at the high-resistance corners), across L4 inside the core, east of CR2. On copies of the ff_cold run with the core grounded, an ideal resistor across L4 gave K 1.05 at 1 kohm, 1.39 at 600 ohm and 1.78 at 500 ohm, and cost 0.43 dB of S21 at ss_hot in band code 0 at 1 kohm.
- Also seen: RD's vdd end first joined CR2's bottom plate, and grounded K at ff_cold was only 0.68. RD's current then shared CR2's 25 ohm vdd route, which fed the output back into L2 and the boost stage through CR2 and R2. RD now has a metal 5 line of its own along the south edge from the vdd pin, and grounded K is 1.57 at ff_cold.
- The damping costs gain, so band code 0 is tuned 5% high at tt (2% high at ss_hot, where the high capacitance corner pulls it down), with L3 1.94 nH, C3 10.95 um and C4 11.6 um, and M5 runs at 6.5 mA from XP5 64 um in 16 fingers. Supply power at tt is 21.26 mW.
- Result: S21 at ss_hot is 10.58, 12.66 and 14.24 dB, S11 is -7.54 dB at worst (ff_hot, band code 0), K as extracted is 15.84 at least (ss_cold), and K with the ground's route resistance removed is 1.57 at ff_cold and 3.09 to 3.63 at the other corners (the grounded bench).

### Noise figure at tt
- Seen: NF at tt and 1.8 V is 5.32, 5.23 and 5.55 dB in the three bands on the final core, against the aim of 5.0 dB. The terms of F - 1 at tt and 3.432 GHz (noise_share, sum 2.39) are M1 0.50, M2 0.47, L3 0.42, M5 0.34, L1 0.09 and the g2, mid and vss wires 0.08 to 0.07 each.
- Attempts, each on copies of the final tt run's netlist with the named resistor lengths changed, S11 read at ff_hot and K at ff_cold grounded:
  1. Less loading on the tank through the buffer's input: RB5 from 3 to 9 kohm, then R1 from 3.6 to 5.3 kohm as well. NF 5.27 / 5.18 / 5.50 dB and 5.24 / 5.15 / 5.48 dB, so the buffer's input resistors are not what sets the band 2 figure.
  2. More boost gain at the same input match: R2 from 145 to about 240 ohm. NF 5.09 / 5.07 / 5.44 dB, but S11 at ff_hot is -6.15 dB. With M1's current 15% lower to restore the match, S11 is -6.49 dB and NF 5.23 / 5.24 / 5.64 dB.
  3. Half of each: R2 about 195 ohm and R1 5.3 kohm. NF 5.15 / 5.11 / 5.46 dB, S11 -6.65 dB at ff_hot and grounded K 0.69 at ff_cold.
- Cause: M1's term falls only as 1/(1 + A), and the boost gain A is held by the input match at ff_hot. M2's and M5's terms fall only with more current, and 0.74 mW is left under the 22 mW row. L3's Q is fixed at 10. Band code 2 misses by 0.55 dB and the other two by 0.23 to 0.32 dB.
- Open: NF at tt is not under 5.0 dB, so it has no row of its own. The locked NF rows stand in signoff/pending with their final figures.

### Fewer extracted resistors in the core
- Seen: every transient on the core extracted with resistance cost 0.6 to 1.2 s per simulated ns at tt, depending on the shared machine's load. The core's subcircuit in the cells.spice of a sparam run held 10,649 resistors after signoff's reduction, 5,763 of them on vss and 2,100 on g2, for 2,586 circuit equations. The cost follows the resistor network, not the transistors.
- Cause: Magic makes a node of every tap, diffusion, poly and via cut. Each finger's bulk terminal hangs on its guard ring through the tap contacts (585 ohm a cut), and every contact row runs beside a parallel tap, li and metal 1 rail. The reduction cannot remove such ladders without linking every node to every other, so it keeps hubs along each ring row and gate rail, with 20 to 40 links each. The gate rails and their metal 3 straps form the same kind of ladder on g2 and g5.
- Fix, in the guard ring and gate contact table of the layout script:
  - M1 and M6 guard rings have one tap contact on each side (tbcov and rlcov 1), which the kit's 15 um latch-up rule still allows.
  - M2, M5, M3 and M4 rings have no contacts on their top row (gtc 0). The bottom row and the sides keep theirs, since the bottom row feeds the metal 1 strip and the ties.
  - The M6, M3 and M4 ties from the ring's metal 1 strip to the source bar are two via 1 at the row's ends instead of a full row.
  - M2's gate has a poly pad with one contact on each end of every finger instead of the poly bar and contact rows.
  - On M1, M2 and M5 the metal 1 gate rails are cut between the strap stacks, so each rail piece hangs on one stack and the metal 3 strap alone runs along the row.
  - M6, M3 and M4 keep only the generator's alternate gate contacts, since vb6 and the switch gates carry no signal.
- Result: 4,688 resistors in the core and 2,471 circuit equations, and the 20 ns test-mode transient runs about twice as fast. The macro's test-mode transient (tt, 1.8 V, a -30 dBm tone at 3.432 GHz from 10 ns, KLU, 10 ps step, signoff's start-up file) ran on the cells.spice of each sparam run at tt, five times with the two runs side by side. The instruction counts are from valgrind's callgrind on the same deck run to 2 ns, less the same deck run to 0.02 ns. Before is commit 7d7b7c0, whose sparam bench was run again on the same machine; its NF, grounded K and core K are those of the clean-clone CI run of commit b48d5cd, whose layout is the same.

  | | before | after |
  |---|---|---|
  | resistors: vss / g2 / g5 / vb6 / g1 | 5,763 / 2,100 / 870 / 502 / 283 | 2,424 / 443 / 634 / 79 / 199 |
  | resistors: mid / l2 / g3 / g4 / l4 | 274 / 209 / 139 / 139 / 103 | 274 / 209 / 29 / 29 / 103 |
  | resistors in all | 10,649 | 4,688 |
  | 20 ns transient, Total analysis time, median of five (range) | 15.3 s (12.5 to 20.3) | 7.6 s (7.2 to 11.1) |
  | ratio of each side-by-side pair | | 1.57 to 2.14, median 1.83 |
  | instructions per simulated ns | 3.24 G | 1.99 G (1.63 times fewer) |
  | S21 tt, 3.432 / 3.960 / 4.488 GHz | 11.987 / 14.629 / 15.776 dB | 11.994 / 14.651 / 15.801 dB |
  | S21 ss_hot | 10.580 / 12.658 / 14.245 dB | 10.599 / 12.697 / 14.280 dB |
  | S21 ff_cold | 13.721 / 15.612 / 16.663 dB | 13.740 / 15.654 / 16.695 dB |
  | S11 tt, band code 0 / worst (ff_hot, band code 0) | -8.665 / -7.542 dB | -8.676 / -7.542 dB |
  | K, least of tt, ss_hot, ff_cold and ff_hot | 16.72 (ss_hot) | 16.67 (ss_hot) |
  | core_k_min (core sign-off, five corners) | 15.85 (ss_cold) | 15.91 (ss_cold) |
  | k_min_grounded, ff_cold / tt | 1.57 / 3.09 | 1.570 / 3.074 |
  | NF tt, 1.8 V | 5.32 / 5.23 / 5.55 dB | 5.317 / 5.219 / 5.529 dB |
  | NF ss_hot, 1.62 V | 6.45 / 6.46 / 6.83 dB | 6.444 / 6.442 / 6.807 dB |

- The transient's output moved by 0.007 dB (rfout from 15 to 20 ns), and `signoff run signoff/reuband_core.toml` ends SIGNOFF PASS. The clean-clone CI run of commit 58ed038 (run B of the README) ran on this layout. The gate networks (python/net_resistance.py) are 16.85, 4.54 and 6.22 ohm on g1, g2 and g5 against 16.67, 4.01 and 6.14 ohm, and the routes of rfin, tank, mid, l4 and vss are unchanged.
- Two extractions of the same GDS differ by up to 0.023 dB in S21 at 3.960 GHz (14.628 dB through `signoff run --only pex`, 14.651 dB in the sparam run), because Magic attaches the coupling capacitance to other nodes of each net from run to run. Changes of a few hundredths of a dB between layouts are within that spread.
- Attempts, on the netlists of `signoff run signoff/reuband_core.toml --only pex` put into the tt sparam run's cells.spice, through the sparam and noise decks at tt with signoff's start-up file. Each row's S21 and NF are for 3.432 / 3.960 / 4.488 GHz, and resistors are those of the core, with vss in brackets.

  | Layout | Resistors | S21 tt (dB) | S11 band code 0 (dB) | NF tt, 1.8 V (dB) |
  |---|---|---|---|---|
  | as commit 7d7b7c0 | 9,827 (5,096) | 11.990 / 14.628 / 15.778 | -8.669 | 5.316 / 5.231 / 5.549 |
  | every ring with one contact a side, M6 ties at the ends | 5,569 (838) | 11.926 / 14.415 / 15.254 | -8.931 | 5.415 / 5.322 / 5.651 |
  | only M1's ring so | 9,661 (4,930) | 11.990 / 14.628 / 15.778 | -8.669 | 5.317 / 5.231 / 5.549 |
  | only M6's ring so | 9,160 (4,429) | 11.988 / 14.626 / 15.777 | -8.676 | 5.318 / 5.232 / 5.550 |
  | only M2's ring so | 8,182 (3,451) | 11.951 / 14.570 / 15.719 | -8.889 | 5.356 / 5.269 / 5.577 |
  | only M5's ring so | 9,081 (4,350) | 11.998 / 14.600 / 15.718 | -8.668 | 5.365 / 5.257 / 5.565 |
  | only the M3 and M4 rings so | 9,494 (4,763) | 11.996 / 14.501 / 15.352 | -8.666 | 5.315 / 5.252 / 5.606 |
  | M1 and M6 so, one tap contact every 2 um on the other rings | 6,337 (1,606) | 11.979 / 14.533 / 15.514 | -8.787 | 5.351 / 5.272 / 5.603 |
  | M1 and M6 so, no top row on the other rings, M3 and M4 ties at the ends, M6 gate rows off | 6,741 (2,421) | 11.988 / 14.623 / 15.769 | -8.683 | 5.319 / 5.234 / 5.552 |
  | and M2's gate on pads | 5,691 (2,421) | 11.998 / 14.639 / 15.790 | -8.682 | 5.323 / 5.230 / 5.542 |
  | and M5's gate on pads | 5,318 (2,421) | 11.960 / 14.611 / 15.750 | -8.692 | 5.338 / 5.241 / 5.554 |
  | M2's gate on pads, rails cut, M3 and M4 gate rows off (the final layout) | 4,547 (2,421) | 11.987 / 14.628 / 15.770 | -8.684 | 5.320 / 5.223 / 5.532 |
  | final, M2's bottom row of contacts on its middle 70% | 4,221 (2,095) | 11.986 / 14.625 / 15.767 | -8.692 | 5.322 / 5.224 / 5.531 |

  - The band switches' bulk sets S21 at 4.488 GHz, where both are off and their drain junctions load the tank through the bulk, and M5's bulk sets part of NF, so those rings keep their contacts. Only the rings of M1 and M6 could lose theirs.
  - M5's gate on pads raised g5 from 6.14 to 7.32 ohm (7.12 ohm with its source and drain contacts shortened so that the pads sit as close as the row), since a pad holds one contact where the row gave 1.4 for each finger end, and S21 fell by up to 0.04 dB. M5 keeps its rows. On M2 the same pads cost no NF and no S21.
  - With M2's bottom row on its middle 70%, S11 in band code 2 at tt is -10.243 dB (-10.286 dB on the final layout, -10.309 dB before) and K at tt falls from 19.6 to 18.9. On the middle 50% they are -10.212 dB and 17.9. Neither is kept.
  - Sparse source and drain contacts on M6 (30% coverage) and a sparse mcon row along a ring's bottom gave no fewer resistors, because those columns reduce to a few links each.

## Whole bench with one tone per band step

- Seen: the whole bench drove its three equally spaced tones at once, so a third-order product of two of them fell on the third (2 x 3.960 - 4.488 = 3.432 GHz). At tt it read 13.048, 15.515 and 16.772 dB in B0, B1 and B2 against S21 of 13.194, 15.793 and 17.061 dB, and at ss_hot 9.86 dB in B0 against 10.07 dB (Design review, R27).
- Fix: a CW generator in the bench moves to each band step's centre at the clock edge that starts the step (370 and 690 ns), with its phase carried over. python/tone.py reads each step from 150 to 200 ns after its start, from the step's own tone, and fails a step in which another listed tone lies less than 20 dB below it. The run stops at 892 ns, 2 ns after B2's window, instead of 1020 ns.
- Check at tt: the bench gives 13.143, 15.711 and 16.949 dB (`signoff sim signoff/reuband.toml whole --corner tt --samples 0`). A -30 dBm tone at each centre through the same macro, with the control pins held through 1 kohm, 320 ns per band from the band's operating point and read from 220 to 320 ns, gives 13.143, 15.711 and 16.949 dB, within 0.001 dB in every band (a deck written for this check, run once with `signoff sim` at tt and not kept). The sparam bench gives 13.194, 15.793 and 17.061 dB. At ss_hot B0 reads 9.943 dB (`make whole CORNER=ss_hot`), so the row still misses by 0.06 dB.
- Run time: the `signoff sim` of the bench at tt took 1700 s of CPU against 1913 s for the three-tone bench, both beside other runs on the shared machine, and 1207 s at ss_hot.
- `make sim` now runs the sparam and noise benches at one corner (87 s at tt with two jobs, layout included), and `make whole` runs this bench.
- These runs used the fourth release's core. On the fifth release's core, with band code 0 tuned high and the output damped, the bench reads 10.61 dB in B0 at ss_hot (`signoff sim signoff/reuband.toml whole --corner ss_hot --samples 0`), and the row is met.

### Makefile tests under make check
- Seen: the first clean-clone CI run of this release failed in pytest. tests/test_makefile.py read `make -n` output, and under `make check` that make is a sub-make, which printed "Entering directory" lines around the recipe.
- Fix: the test runs make with --no-print-directory and without the outer make's MAKEFLAGS and MAKELEVEL. The rerun passed (the clean-clone CI run of commit b48d5cd).

## CI time on the fifth release's core

### What a time step costs
- Seen: 20 ns of the test-mode band run at tt, on a copy of the extracted netlist of the clean-clone run of commit 7d7b7c0, takes 24 s in 2,005 steps at the 10 ps limit, two Newton iterations a step. The core holds 10,650 resistors after signoff's reduction (vss 5,763, g2 2,100, g5 870, vb6 502) and 274 devices, and the circuit has 2,586 equations.
- The resistors set the cost, not the transistors. With every core resistor shorted on the copy (the same 274 devices) the 20 ns take 2.5 s. With only the vss resistors shorted they take 7 s, with vss shorted in the M1, M2 and M6 rows alone (x 40 to 120 um) 10.5 s, and with g2 alone 11.3 s.
- So every transient bench costs about 1.2 s of CPU per simulated ns at tt, and the only levers are the simulated time of the RF benches and the size of the extracted network. The shorted copies were timing runs only, since the extraction stays signoff's.

### Detector output at 1 kohm
- Seen: the test-mode band runs must last about seven output time constants, and with the 2.7 kohm load and the meter's 10 pF that is 29 ns, so each band run simulated 220 ns of RF.
- Cause: the rise is the load times the squarer's extra current, and the time constant is the load times the meter. A lower load alone loses rise in proportion, and the least rise (17.14 mV at ss_hot) leaves no room for that.
- Fix: the load is 1 kohm (res_high_po_1p41, 3.14 um) and the mirror output is 58 units, so the output carries 2.7 times the current at the same voltage. The mirror is 0.25 um long, because at 0.5 um its gate node, loaded by the larger output device, settled as slowly as the output (23 ns to 63% instead of 14.5 ns, on the schematic core at tt).
- Cost: test mode takes 0.32 mW more (21.577 mW at tt, against 22 mW). The power-down current at ff_hot moves from 0.2912 to 0.2913 uA, since the off pull-up holds the mirror at vdd.
- Rise on the core extracted with resistance at tt (`signoff sim signoff/reuband.toml testmode --corner tt --samples 0` with the detector of commit 5223121 on the core of commit 7d7b7c0, the tone then starting at 10 ns and read 100 to 120 ns): 25.19, 45.42 and 57.99 mV, against 27.75, 50.62 and 64.27 mV with the old detector, 9% lower. With a 0.5 um mirror at the same load the rise held (30.52 against 30.55 mV on the schematic core at tt), so the loss comes with the short mirror. On the schematic core the rise in band 0 fell by 9.5% at tt and 11% at ss_hot (26.05 to 23.11 mV).

### Test-mode windows
- The band run now starts its tone at 6 ns and reads it 90 to 110 ns after, and stops at 116 ns instead of 220 ns. On the schematic core (300 ns runs of band 0) the rise there is 99.98% of its value at 300 ns at tt and 99.90% at ss_hot. The old detector read 99.89% and 99.69% in the old deck's window.
- The quiet window is the operating point. A deck with the tone at 10 ns and one with the tone at 2 ns gave the same rises to 1 uV on the extracted core at tt. A quiet window of 2 or 5 ns holds fewer than the 10 samples inside it that python/testmode.py asks for on the 0.5 ns grid, so the deck waits 6 ns.
- The band runs took 122 s each at tt and the whole bench run 379 s, beside four other runs. In the last clean-clone run, beside seven others, the old deck took 1011 s.

### Whole-bench windows
- Each band step is read 70 to 90 ns after it starts instead of 150 to 200 ns, and the run stops at 782 ns instead of 892 ns.
- Check: on the whole.txt records of the last clean-clone run (commit 7d7b7c0), python/tone.py with the new window reads within 0.003 dB of the old window at every corner (ss_hot B1 12.5503 against 12.5534 dB). The new bench at tt with the new detector reads 12.122, 14.659 and 15.768 dB, as the old one did to 0.001 dB, in 924 s.

### Model sweeps on a coarser drain grid
- Tried: the model bench's drain sweep at 0.05 V steps instead of 0.025 V, to halve its DC sweeps (345 s of its 480 s at tt).
- Result: the model bench stopped at tt with "the sweep points do not determine every coefficient", because a stage's fit window can be as narrow as 0.06 V each side, which then holds three drain points. The grid stays at 0.025 V.

### Bench order and the two configurations
- Seen: the last clean-clone run ended with two whole-bench runs alone on 8 cores for 20 minutes.
- Tried: the benches listed in signoff/reuband.toml with testmode, whole and model first. signoff still started them in the order of the rows of the limits file (sparam, noise, power, wake, testmode, whole, model) in the next clean-clone run, so the list went back to its old order. The shorter benches now leave less of a tail.
- `make signoff` runs signoff/reuband.toml and signoff/reuband_core.toml at the same time and prints each report when both have ended, and fails if either does.
- `make check` runs the pytest cases beside the two sign-off runs and prints their report after them, so the 70 s of pytest no longer stand before the sign-off. It fails if pytest, either sign-off or the pending list fails (tests/test_makefile.py, with stand-ins).

### S-parameter sweep at 20 MHz
- The sparam bench, which the grounded bench and two faults also run, sweeps 496 points 20 MHz apart instead of 991 at 10 MHz, and takes 25 s instead of 47 s at tt on the same netlist.
- Check, on the last clean-clone run's netlist at tt: S21 reads 11.983, 14.629 and 15.770 dB against 11.987, 14.629 and 15.776 dB, lower where the band centre falls between points, S11 moves by 0.0002 dB and K by 0.0015. Every second point of that run's grounded records at ff_cold and tt and of its sparam records at ss_cold and ff_cold gives each band's K minimum within 0.15% and 10 MHz of the full sweep (1.5725 at 4.38 GHz at ff_cold in both).

### Result in the clean-clone run
- Run B of the README (`bash .ci/run` on a clean clone of commit 58ed038, empty HOME, 8 cores) took 990 s, of which the benches of signoff/reuband.toml took 938 s and its faults 48 s, with the core's sign-off and pytest beside them.
- Beside the other runs, each test-mode run took 183 to 198 s, each whole-bench run 410 to 437 s, each model bench 150 to 267 s and each grounded bench 12 to 19 s. The last model bench ended 931 s after the first sparam run started.
- The whole bench reads 12.130, 14.685 and 15.801 dB at tt and 10.628 dB at worst (ss_hot, B0), and the test-mode rise 25.24, 45.69 and 58.50 mV at tt and 15.31 mV at worst (ss_hot, band 0), 21.60 mV over the mismatch samples.

### Perimeters of the detector's output device
- Seen: on reading the change once more, the 58-finger output device carried pd = 8.41 and ps = 17.4 um, its drain and source areas' pattern rather than their perimeters.
- Cause: the 26-finger device it replaced had 2 um fingers, for which the drain's area and perimeter come out the same number, and the pattern was copied for 1 um fingers.
- Fix: pd = 16.82 um (29 inner drains of 0.58 um) and ps = 19.4 um (28 inner sources and two outer ones of 1.58 um). The drain perimeter adds about 1 fF to detout, against the 10.3 pF that sets its time constant. Run B of the README was made before this fix.

## Band code 0 across its band

The figures here are from the sparam bench on the core extracted with resistance and capacitance, with the bias, detector and inductors from their schematics, on the design of commit 68ab361 for the first three attempts: `signoff sim signoff/reuband.toml sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` for the locked corners, and `signoff sim crossings/reuband_crossings.toml sparam --samples 0` at the supply and temperature crossings of that file (each process with its passives as in the locked corners, at 1.62 and 1.98 V and at -20 and 85 C). The attempts ran on copies of those runs' netlists with signoff's start-up file, and their grounded K on copies with the core's vss and mid pieces at 1 milliohm, as the grounded bench sets them.

### Least gain across band code 0
- Seen: the bench printed S21 at the band centres only. Read across each band, band code 0 stays below 10 dB over its lower part at every corner: 7.95 dB at tt and 7.22 dB at worst (ff_hot), both at 3.168 GHz, and at ss_hot below 10 dB at both band edges (7.40 and 9.67 dB). At the crossings it falls to 6.23 dB (ff, 85 C, 1.62 V, low passives) and 6.87 dB (tt, 85 C, 1.62 V). Bands 1 and 2 hold, with 10.55 and 12.37 dB at worst (ss_hot), and 10.25 and 12.43 dB at the crossings.
- Fix of the bench: python/sparam.py prints s21_band0_db to s21_band2_db, the least S21 over each band, and signoff/reuband.toml holds each at 10 dB at every corner (rows s21_band0 to s21_band2).
- Cause: the tank. From a current driven into the tank node at tt, band code 0 sees 1013 fF and, besides L3, 0.84 mS of loss, against 2.75 mS for L3 itself (Q 8.6 at 3.432 GHz). The MIMs' area capacitance moves by 11.5% either way at the capacitance corners, which moves band code 0's tank from 945 to 1080 fF and its S21 peak from 3.74 to 3.50 GHz. So every corner has one band edge 9 to 15% from the peak, where the tank's susceptance is one to two times its conductance, and the gain there is 3.4 to 7 dB below the peak. Band code 2's 632 fF (the 200 fF pad, 152 fF through C6 into the buffer, 133 fF in the two off branches and about 150 fF of M1's drain and wiring) holds L3 at 1.94 nH, and a larger L3 gains little once the switches are sized for it, because L3's own loss sets the tank.
- Attempts, each with the least S21 over band code 0 at the five corners, at the worst crossing, the least over bands 1 and 2 and the worst S11 at the five corners, and the least grounded K:

  | | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst crossing | band 1 / 2 | S11 | grounded K |
  |---|---|---|---|---|---|---|---|---|---|
  | as drawn | 7.95 | 8.04 | 7.40 | 10.17 | 7.22 | 6.23 | 10.55 / 12.37 | -7.54 | 1.58 |
  | C4 12.4 um alone | 8.53 | 8.60 | 7.91 | 10.82 | 7.74 | 6.74 | 10.47 / 12.46 | -7.47 | 1.61 |
  | 1. C4 12.4 um, L4 2.8 nH, C8 20 um | 10.01 | 9.61 | 9.11 | 11.69 | 9.05 | 8.06 | 10.26 / 11.66 | -7.47 | 1.06 |
  | 2. RD out, RP3 2 kohm, L4 3.0 nH, C8 20 um, a wrong band state (below) | 10.81 | not run | 10.10 | not run | 10.15 | 9.18 | 10.76 / 9.79 at tt, ss_hot and ff_hot | -7.55 at those three | 1.66 |
  | 3. M5 cascoded, RD out, XP5 72 um, L4 3.0 nH, C8 16 um, C4 12.0 um | 11.36 | 11.15 | 10.16 | 13.48 | 10.66 | 9.27 | 10.48 / 11.51 | -7.55 | 1.89 |

  1. Band code 0 centred lower and the output network tilted towards it, RD kept. Re-centring alone trades the upper edge at the high-capacitance corners against the lower edge at the low ones and gains 0.5 dB. L4 raised and C8 cut move the output resonance from near 4.3 GHz down towards band code 0 and raise the load that M5 sees there, for about 1.5 dB more. The band stays 0.9 dB short at ss_hot and ff_hot, and grounded K falls to 1.06 at ff_cold, where the least K sits near 4.3 GHz in band code 2 with |S22| near 1. A 2.6 nH L4 keeps grounded K at 1.21 for 0.25 dB less gain.
  2. RD taken out, with band code 2 damped instead by RP3 cut from 41 to 2 kohm, so that C3's off branch is lossy, and L4 3.0 nH with C8 20 um. It read 10.10 dB at ss_hot, 9.18 dB at the worst crossing and grounded K 1.66, but the operating point shows why: RP3 loads the small inverter I3 through M3, which is still on, so in band code 2 g3b rose only to 0.94 V at ff_cold and M3 stayed half on with s3 at 0.17 V. The figures were those of a wrong band state with a static current. With RP3 at 3.3 kohm the state is right and grounded K is -1.33 at ff_cold. Rejected.
  3. The buffer cascoded: a 0.15 um finger of M5's width stacked on each of M5's fingers with its gate at vdd, so that the tank and L4 no longer close a loop through M5's gate-drain capacitance. RD comes out, XP5 rises from 64 to 72 um to bring M5 back to about 6.5 mA (the lower drain voltage took 0.8 mA through DIBL), and the output network and C4 are retuned. This meets the row at the five corners by 0.16 dB (ss_hot) with grounded K 1.89, but the cascode is not drawn, so its own wiring and junctions are not counted, and band code 0 still misses at the crossings at 85 C and 1.62 V (9.27 dB at ff with low passives, 9.88 dB at tt).
- Attempts 4 to 8 start from attempt 3 and were run on sixteen supply and temperature crossings as well (ss with high passives, ff with high and with low passives and tt with nominal ones, each at 1.62 and 1.98 V and at -20 and 85 C; "worst crossing" below is the least over them). Attempt 3 falls to 9.40 dB at ff, 85 C, 1.62 V with low passives, where the bias currents are about 17% below those at 1.98 V and the low MIM capacitance puts the tank's peak at 3.67 GHz. The stage gains at ss_hot and 3.168 GHz were 13.0 dB from rfin to the tank, -1.6 dB from the tank to M5's gate through C6, 7.6 dB from the gate to l4 and -6.2 dB from l4 to rfout, so the divider at C6 was the cheapest place to gain.

  | | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst crossing | band 1 / 2 | S11, worst crossing | grounded K |
  |---|---|---|---|---|---|---|---|---|---|
  | 4. attempt 3 with C6 30 um and XP5 76 um, on copies | 12.50 | 11.82 | 10.91 | 14.18 | 11.99 | 10.54 | 10.86 / 11.68 | -7.09 | 1.27 |
  | 5. attempt 4 drawn: M7 laid over M5, C6 30 um, R1 3.6 kohm, L4 3.0 nH | 12.00 | 11.82 | 10.73 | 14.13 | 11.21 | 9.70 | 11.52 / 12.33 | -6.99 | 8.21 |
  | 6. attempt 5 with C6 34 um, R1 4.9 kohm, L4 3.3 nH, on copies | 13.07 | 12.20 | 11.30 | 14.96 | 12.54 | 11.04 | 11.10 / 11.91 | -6.91 | 7.77 |
  | 7. attempt 6 with L2 4.4 nH, drawn | 13.11 | 12.16 | 11.04 | 14.70 | 12.59 | 11.08 | 10.76 / 11.50 | -7.05 | 7.86 |
  | 8. attempt 7 with M7's ring and gate contacts thinned, drawn (the design now) | 13.13 | 12.18 | 11.05 | 14.72 | 12.61 | 11.05 | 10.78 / 11.52 | -7.06 | 7.89 |

  4. C6 from 22 to 30 um (1.8 pF) cuts the divider's loss, for 0.6 to 1.1 dB in band code 0. Without the cascode the same C6 leaves grounded K at 0.95, so the cascode stays.
  5. The cascode drawn as its own device, M7, of M5's width and 0.15 um long, stands on M5 with its source bar over M5's drain bar, joined on metal 3, and its gate on a metal 5 line of its own from the vdd pin. On the drawn core the peak sits 1% higher than on the copies, and the lower edge lost 0.5 dB at tt. Grounded K rose to 8.2 against 1.27 on the copies, where each finger of M5 had a cascode finger of its own. The cause of that difference was not traced. S11 at ff, -20 C, 1.98 V with low passives (-7.03 dB on the drawn core of commit 68ab361) fell to -6.99 dB, at the upper edge of band code 0, where the input resistance is 19 ohm.
  6. R1 from 3.6 to 4.9 kohm loads the tank less, and L4 at 3.3 nH lifts the lower edge. C4 at 12.4 and 12.8 um on copies of attempt 5 only traded the low-passive crossings against the high-passive corners (9.93 and 10.17 dB at worst). S11 at that crossing fell further, to -6.91 dB.
  7. L2 from 4 to 4.4 nH puts the boost load's peak at 3.46 GHz, which lowers the boost above it, at the upper edge of band code 0, where the input conductance is too high. S11 at that crossing is -7.05 dB, and band codes 1 and 2 lose 0.3 to 0.4 dB.
  8. The clean-clone CI run of attempt 7 (commit cf8c385) took 2,622 s, with each whole-macro run at 1,000 to 1,083 s against 692 to 727 s before. M7 had been drawn with the generator's full guard ring and gate contact rows, which put 2,128 more resistors on vss and 585 on vdd, 7,582 in the core against 4,689. M7 now keeps one ring contact on each side, as M1 and M6 do, and its gate is contacted at the generator's alternate finger ends, as M6's is. The core holds 5,307 resistors, and the figures moved by 0.02 dB at most.
- Result, from run E of the README (`bash .ci/run` on a clean clone of commit c708e4c, the core extracted with resistance and capacitance): band code 0 holds 10 dB across its band at every locked corner, 11.05 dB at worst (ss_hot), and bands 1 and 2 10.78 and 11.52 dB. Grounded K is 8.10 at least, S11 -7.55 dB at worst, supply power 21.34 mW at tt and wake-up 168.3 ns at worst (ss_cold, against 135.9 ns before, because C6 lengthens M5's gate line). The test-mode rise is 28.59 mV at least. NF at tt and 1.8 V is 5.30, 5.30 and 5.62 dB against 5.32, 5.22 and 5.53 dB, and at ss_hot and 1.62 V 6.56, 6.61 and 6.96 dB against 6.44, 6.44 and 6.81 dB, so the retune costs 0.07 to 0.16 dB of NF in band codes 1 and 2 and at the slow corners. The model's -25 dBm tone no longer diverges at the slow corners: large_signal_gain is 0.13 to 0.20 dB and IIP3 -9.10 dBm at worst, so both rows are met. The review run of the headroom bench (`signoff sim review/reuband_review.toml headroom --corner ss_hot,tt`, on attempt 7's core) gives M5 169 mV and M7 741 mV above Vdsat at ss_hot, and M1 121 mV there. `signoff sim crossings/reuband_crossings.toml sparam --samples 0` on this core holds band code 0 above 11.10 dB at every corner of that file but one: at ss, 85 C, 1.62 V with low passives (ss_hot_rclow), where the low MIM capacitance puts the peak at 3.63 GHz on the slow devices' least gain, it gives 8.78 dB at 3.168 GHz. Re-centring band code 0 lower (C4 up to 13.2 um, L4 up to 3.6 nH, on copies of attempt 7's netlist) trades that corner against ss_hot, and reached about 9.5 dB at both at best, so that crossing is listed in signoff/pending under crossings.

### Metal 2 sheet between M5 and M7
- Seen: DRC reported two met2.3a errors near M5's east end when M5's drain bar and M7's source bar were first joined by one metal 2 rectangle across the 1 um gap.
- Cause: the joined bars became wide metal 2, and the drain finger ends of M5 sit closer to it than the 0.28 um that wide metal asks.
- Fix: the bars are joined on metal 3 only, with a via 2 row on each bar (c5 in layout/reuband_core.tcl). DRC is clean and LVS matches.

### Cases that named M5 on l4
- Seen: after the cascode went into the schematic, pytest failed in the headroom cases and in one net-resistance case with "matches no device of spice/reuband_core.spice".
- Cause: the hand-written extracted cases (tests/cases/headroom_split and net_resistance_open) put M5's fingers on l4, which no schematic device matches now that M5 drains into c5.
- Fix: the cases put M5 on c5 and hold two pieces of M7, the headroom bench and script read M5 and M7 across the cascode, and the known answers gained M7's headroom.

### Test-mode read windows of the crossing configuration
- Seen: `signoff sim crossings/reuband_crossings.toml testmode --corner ss_hot_rclow` stopped in its post script, whose tone window (200 to 220 ns) lay past the end of the record (116 ns).
- Cause: crossings/reuband_crossings.toml still held the windows of the deck as it was before its band runs were shortened, and no crossing test-mode run had been made since.
- Fix: the crossing configuration reads the windows of signoff/reuband.toml. The run at ss_hot_rclow then gave 15.98, 20.49 and 19.01 mV (doc/crossings.md).

### Datasheet stopped at a project row
- Seen: `make datasheet` on a sign-off run stopped at k_grounded, because python/datasheet.py read its rows from signoff/reuband.limits.toml alone, and the run's values hold the project's own rows of signoff/reuband.toml as well. doc/datasheet.md had stayed at the run of commit a9b378f, with an L3 of 2.39 nH, a core of 37,448 um2 and test rises about twice this core's.
- Fix: the script reads the configuration and the files that it includes, the locked rows first. The datasheet was then generated from run C (commit d890842), and the template's hand-written parts give L3 as the top level's 1.94 nH and this layout's gate networks.
