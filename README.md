# reuband

reuband is a band-switched 3 to 5 GHz low-noise amplifier macro in SKY130 for the ultra-wideband receiver of a body-worn sensor patch. It amplifies one of three 528 MHz bands, centred at 3.432, 3.960 and 4.488 GHz, from a 1.62 to 1.98 V supply between -20 and 85 C. The input is a current-reuse gm-boosted common gate: a common-source boost stage is stacked on the common-gate device and shares its bias current, and MOS-switched cap_mim_m3_1 capacitors retune the common-gate tank for each band. An RC-feedback common-source buffer with a cascode drives 50 ohm. A mirror bias with power-down, a squaring detector with an analog test mux and a SystemVerilog test sequencer complete the macro, so that a tester can apply a CW tone and read only DC voltages.

The core is drawn in Magic, signed off on its own (signoff/reuband_core.toml) and extracted, and every row of signoff/reuband.toml runs with the extracted core at every corner. A Verilog-A model (model/reuband.va) is fitted to the extracted core at each corner and compiled by OpenVAF. The sequencer has its own Icarus testbench and reset test, and goes through the stock OpenROAD flow on sky130hd. The datasheet is doc/datasheet.md.

## Block diagram

```
            L1        L2 || R2          L3 (tank)           L4
            |         |                 |   |               |
 rfin --+---+--C1--[M2 CS boost]--C2--> gate M1             |
        |            stacked on M1, sink M6 at midpoint     |
        +--------[M1 CG]--drain--C6--[M5 CS, M7 cascode, R1-C7 shunt]--C8--+-- rfout (50 ohm)
                         |                                                  |
               [C3/M3, C4/M4 band caps]                      [squaring detector, RC] --+
                                                                                       |
 iref --[mirror bias, pd switches, branch monitor]--> vb1 vb2 vb5 vb6 vbd --> [test mux] --> atest
 band, pd, test_en, clk, rst_n --[reuband_seq]--> pd_int sw_mid sw_lo det_en tsel
```

The inductors are lumped models with a Q of 10 at 4 GHz and sit outside the core, with a 200 fF pad load on every core pin that reaches one and on rfin and rfout.

| Block | File | Contents |
|---|---|---|
| reuband_core | spice/reuband_core.spice | M1 to M7, C1 to C8, R1, R2, band switches and their drivers |
| reuband_bias | spice/reuband_bias.spice | constant-gm reference with its start-up for vb1, vb6 and half of vb2, iref mirrors for vb5, vbd and the other half of vb2, power-down pull-downs, branch monitor |
| reuband_det | spice/reuband_det.spice | squaring nfet detector, RC filter, transmission-gate test mux |
| reuband_ind | spice/reuband_ind.spice | lumped inductor with its series loss |
| reuband | spice/reuband.spice | analog top: the blocks, the four inductors and the pad loads |
| reuband_seq | rtl/reuband_seq.sv | test sequencer, run in the whole bench under Icarus through d_cosim |
| model | model/reuband.va | Verilog-A model for one band code, fitted at each corner by the model bench (python/model_bench.py with model/*.sp) |
| sequencer testbench | tb/ | self-checking testbench around a behavioural model of the macro, and the reset test |
| sequencer flow | flow/ | one script through the stock OpenROAD flow on sky130hd, slow and fast corners, 5% derate, 50 MHz |
| reuband_core layout | layout/reuband_core.tcl | the core drawn from the kit's Magic device generators, built to build/layout/reuband_core.gds and signed off by signoff/reuband_core.toml (plot in doc/reuband_core.png) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm source |
| rfout | output | RF output into a 50 ohm load |
| atest | output | DC test output, read by a meter of 10 pF and 1 Mohm |
| iref | input | 20 uA fed from an outside reference that stays on in power-down |
| band[1:0] | input | band code: 0 is 3.432 GHz, 1 is 3.960 GHz, 2 and 3 are 4.488 GHz |
| pd | input | power-down, active high |
| test_en | input | production test enable |
| clk, rst_n | input | test clock (50 MHz at most) and asynchronous reset, active low |
| test_step[1:0] | output | the sequencer's current test step |
| vdd, vss | supply | 1.8 V nominal |

## Results

Every figure below is from run E, `bash .ci/run` on a clean clone of commit c708e4c with an empty HOME, which ran `signoff run` on signoff/reuband.toml (SIGNOFF OPEN, every miss on the pending list) and on signoff/reuband_core.toml (SIGNOFF PASS). The core is extracted with resistance and capacitance, and the bias, detector and inductors are simulated from their schematics. signoff's report and spec/values.csv mark every row of signoff/reuband.toml "schematic", because that configuration simulates these blocks from their schematics, while each run's cells.spice holds the core as Magic extracted it. The model rows come from the Verilog-A model, which is fitted to the extracted core at each corner. NF figures at tt are at 1.8 V, and the worst is over 1.62, 1.8 and 1.98 V. Mismatch rows use fixed seeds at tt. The figures of earlier releases are in doc/design_notes.md.

| Figure | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| S21 at 3.432 / 3.960 / 4.488 GHz | at least 10 dB | 16.16 / 16.82 / 16.51 dB | 13.37 dB (ss_hot, 3.432 GHz) | extracted |
| S21 peak, band codes 0 / 1 / 2 | | 3.529 / 3.967 / 4.481 GHz | | extracted |
| S21, least across each band, band codes 0 / 1 / 2 | at least 10 dB | 13.13 / 14.95 / 14.68 dB | 11.05 / 10.78 / 11.52 dB (ss_hot) | extracted |
| S21, least of the centres, 20 mismatch samples | at least 10 dB | | 15.00 dB least | extracted |
| S11 across each band | at most -7 dB | -8.72 dB | -7.55 dB (ff_hot, band 0) | extracted |
| Noise figure at 3.432 / 3.960 / 4.488 GHz | at most 5.0 dB | 5.30 / 5.30 / 5.62 dB, missed | 6.96 dB (ss_hot, 1.62 V, 4.488 GHz), missed | extracted |
| Rollett K, 0.1 to 10 GHz, every band code and power-down | above 1 | 16.22 | 13.95 (ff_hot) | extracted |
| K as above with the core's vss and mid route resistance at 1 milliohm (project row) | above 1 | 9.17 | 8.10 (ff_cold, 4.44 GHz) | extracted |
| Determinant magnitude, same span | below 1 | 0.877 | 0.879 (ff_hot) | extracted |
| Supply power at 1.8 V, normal and test mode | at most 22 mW | 21.34 mW (test mode; normal 20.83 mW) | | extracted core, schematic bias and detector |
| Power-down current at 1.98 V, ff, 85 C (stretch) | at most 2 uA | | 0.30 uA (ff_hot) | extracted core, schematic bias and detector |
| Wake-up to 2% of every stage's current, later of two wakes | at most 200 ns | 128.5 ns | 168.3 ns (ss_cold) | extracted core, schematic bias and detector |
| Test output rise, -30 dBm tone, bands 0 / 1 / 2 | at least 10 mV | 64.84 / 73.02 / 66.55 mV | 28.59 mV (ss_hot, band 0) | extracted core, schematic bias and detector |
| Test output rise, 8 mismatch samples | at least 10 mV | | 50.02 mV least | extracted core, schematic bias and detector |
| Whole macro with its sequencer, gain in B0 / B1 / B2 | at least 10 dB | 16.21 / 16.76 / 16.40 dB | 13.30 dB (ss_hot, B0) | extracted core, schematic bias and detector |
| Model gain against the extracted core at the centres | at most 1 dB | 0.061 dB | 0.065 dB (ff_hot) | model |
| Gain deviation at a -25 dBm tone, 3.960 GHz, model / transistors | at most 1 dB | 0.186 / 0.181 dB | 0.202 dB (ss_cold, model) | model |
| IIP3, two tones 10 MHz apart at 3.960 GHz (stretch) | at least -12 dBm | -8.73 dBm | -9.10 dBm (ss_cold) | model |
| Sequencer logic bench / reset test | 0 failed / 0 unknown | 0 / 0 | | RTL |
| Sequencer after the OpenROAD flow, violations / setup / hold slack | 0 / at least 0 / at least 0 | 0 / 9.75 ns / 0.15 ns | | routed netlist |

NF misses its rows at every corner at 1.62 V, at ss_hot, ff_hot and tt at every supply, and in band code 2 everywhere. It is under 5.0 dB only at ff_cold at 1.8 and 1.98 V in band codes 0 and 1, and at ss_cold in band code 0 at 1.8 and 1.98 V and band code 1 at 1.98 V. The lock carries the three NF rows as out of reach, and they stand in signoff/pending with their figures (doc/design_notes.md, Noise figure with resistance extracted and Noise figure at tt). signoff reads each out_of_reach entry of the lock as the path of a record file, and reports an error on each NF row because the entries are text. Those rows are on the pending list, so the run still ends SIGNOFF OPEN. The cascoded buffer and its retuned networks left NF at tt within 0.1 dB of the previous release and raised it by 0.07 to 0.16 dB at ss_hot and in band codes 1 and 2 (doc/design_notes.md, Band code 0 across its band). The test-mode rise is not settled in the time step (at 5 ps it reads up to 11% higher in band code 0), and the 10 ps figure is the lower one (doc/design_notes.md, Largest step of the test-mode band runs).

Band code 0 holds 10 dB across its band at every corner, 11.05 dB at worst (ss_hot, at 3.168 GHz). The buffer is cascoded by M7, so its input no longer loads the tank through M5's gate-drain capacitance and the output network can be tuned towards band code 0 without the loop that RD used to damp. At the crossing of slow transistors, 85 C and 1.62 V with low passives (ss_hot_rclow), which no locked corner covers, band code 0 gives 8.78 dB at 3.168 GHz, and that case is listed in signoff/pending under crossings (doc/crossings.md, extracted core). Every supply and temperature crossing of the crossing file holds it, 11.10 dB at worst.

S22 is not a row. At tt it is -8.93 dB at 3.432 GHz and -1.90 dB at 4.488 GHz.

Every planted fault was caught in run E. C6 sized in femtofarads (c6_unit) takes S21 at 3.960 GHz to -13.0 to -8.67 dB over the corners, the starved buffer (buffer_bias) takes S21 at 3.432 GHz to 1.57 to 10.13 dB, below 10 dB at four of the five corners, the skipped B1 step (logic_skip) fails 206 checks of the logic bench, and the missing switch wire (layout_switch) fails LVS in the core's run. The starved buffer does not move the model's large-signal deviation past 1 dB, which doc/design_review.rst explains.

doc/datasheet.md, its plots and its saved values (doc/datasheet_values.csv, doc/datasheet_figures.csv) are generated by `make datasheet` from the records of run E. python/datasheet.py reads the rows of signoff/reuband.toml and of the limits file that it includes, so the project's own rows are in its table.

The S-parameters at tt are plotted in doc/sparam_tt.png, drawn by `python3 python/sparam.py RUN/spec/sparam/tt --plot doc/sparam_tt.png` from run E.

## Layout

The core is drawn by layout/reuband_core.tcl from the kit's device generators, with every device size in one table at the top of the script, in step with spice/reuband_core.spice. It measures 255.9 by 192.2 um, an area of 49,186 square microns (reuband_core.area_um2 of `signoff run signoff/reuband_core.toml` in run E, which ends SIGNOFF PASS in about 3 minutes: DRC, LVS, extraction with resistance, core_k_min from 14.00 at ff_hot to 19.22 at ss_hot and 16.33 at tt, and the layout fault caught). C5 (40 pF) fills the south-west of the core, and its bottom plate meets the vss bus along its north edge. The amplifier row (C1, M1, M2, M6, C2, the two band units, C6 and M5 with its cascode M7 above it) runs along the north edge, where the l2, mid, tank and l4 pins face the inductors. rfin enters on the west edge and rfout leaves on the east edge. The vss pin is a metal 5 pad over M5's source, and the bias pins are on the south edge. The plot is doc/reuband_core.png.

```
make layout
signoff run signoff/reuband_core.toml
$PYTHON_EXE layout/plot.py build/layout/reuband_core.gds doc/reuband_core.png
```

The core's sign-off runs DRC in the kit's KLayout deck and Magic's full rules, LVS, and Magic's extraction with resistance and capacitance (`parasitics = "rc"`), and simulates the sparam bench with the extracted core at every corner, where core_k_min is judged. Both configurations extract the core the same way, so every extracted figure counts the routes, the gate networks and the contacts as Magic draws them, 5,307 resistors in all (10,649 before the guard rings and gate contacts were thinned, doc/design_notes.md, Fewer extracted resistors in the core, and 4,689 before the cascode M7 was drawn).

Every RF gate is contacted at both ends of every finger under a metal 1 rail, M1 and M5 through a poly bar with a row of poly contacts and M2 through a poly pad with one contact on each finger end. On M1, M2 and M5 a metal 3 strap runs over each rail, with a via 1 and via 2 stack down to the rail between every pair of fingers that cross it. The rail is cut between the stacks, and the two straps are joined at both ends of the row. M7's source bar lies over M5's drain bar, joined to it on metal 3, and its gate takes a metal 5 line of its own from the vdd pin, which carries no supply current. python/net_resistance.py reads the extracted netlist and gives each net's resistance from its driving terminal to its devices: the gate networks of M1, M2 and M5 are 16.9, 4.54 and 6.21 ohm, and the rfin, tank, midpoint, l4 and vss routes 4.73, 4.88, 1.03, 2.46 and 0.85 ohm (on the cells.spice of the sparam run at tt in run E, extracted). The diffusion and poly contacts count 185 and 152 ohm each, the kit's own values in its Magic technology file. What the extraction leaves out or overstates:

- Magic joins each gate finger at its middle, so it gives R/4 of a finger's poly where the distributed value is R/12. Before M2's gate went onto pads its gate networks were 5.9, 1.7 and 2.5 ohm above the distributed estimates of M1, M2 and M5 (10.8, 2.27 and 3.69 ohm), and the estimates were not made again for this layout. On the fourth release's layout, whose excess was 23.4, 1.7 and 2.5 ohm, that excess cost 0.07 to 0.08 dB of S21 and 0.14 dB of NF at 3.432 GHz at tt and ss_hot. It was not measured again on this layout (tool item in signoff/pending).
- Magic adds about 0.09 fF/um2 between the plates of every MIM on top of the kit's model (tool item in signoff/pending).
- The inductors are lumped models outside the core, and the bias, detector and test mux are simulated from their schematics, with no wiring of their own.

The planted fault tests/faults/layout_switch.patch must fail LVS in the core's own run (signoff/reuband_core.toml), and tests/faults/c6_unit.patch (C6 sized in femtofarads) must fail S21 in signoff/reuband.toml.

## Tools

The project needs these on the machine:

- signoff, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the XSPICE d_cosim shim for Icarus (ivlng.so and libvvp.so in ngspice's lib/ngspice folder).
- Icarus Verilog 13 (iverilog).
- Python 3.11 with the pinned packages of requirements.txt (numpy, scipy, scikit-rf, pytest, matplotlib), installed by `make setup`.
- The sky130A PDK under $PDK_ROOT.
- Magic 8.3 for the layout and its extraction, KLayout for DRC, and the KLayout Python module ($PYTHON_EXE) for the layout plot.
- OpenVAF for the Verilog-A model.
- Yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, for the sequencer's flow.

## Testing

The test command is

```
make check
```

It installs the Python packages and builds the sequencer for d_cosim and the core's layout. It then runs the pytest cases of the measurement, fitting and flow-report scripts and of the logic bench beside two `signoff run`s at once, one on signoff/reuband.toml (every bench at every corner and the mismatch runs on the extracted core, the model bench at every corner, the logic bench and the OpenROAD flow once, and the three planted faults of that configuration) and one on signoff/reuband_core.toml (DRC, LVS and extraction of the core, and the layout fault). It prints the three reports and signoff/pending, and fails unless pytest passes and, for both configurations, signoff exits with status 0 and its last line is SIGNOFF PASS or SIGNOFF OPEN. `.ci/run` calls it, and runs `make sim` beside it in a copy of the checkout, printing its table at the end. Run E, `bash .ci/run` on a clean clone of commit c708e4c with an empty HOME on an otherwise idle machine of 8 cores, took 29.5 minutes (1,768 s), just within the 30 minutes aimed at, with 510 pytest cases passed. The sign-off of signoff/reuband.toml spent 1,670 s on its rows and 92 s on its faults, with the core's sign-off and pytest beside it. Each of the 13 test-mode runs took 229 to 345 s and each of the five whole-macro runs 740 to 860 s, beside the other runs, against about 3 and 7 minutes before the cascode was drawn (run C, commit d890842, 982 s in all). The cascode adds 618 resistors to the core's network (5,307 against 4,689) and the node between M5 and M7 to every time step. The previous release took 63.6 minutes, and the fifth release's saving came from a smaller extracted network (4,688 resistors instead of 10,649), a detector output that settles in 12 ns instead of 29 ns, and benches cut to the windows their figures read (doc/design_notes.md, CI time on the fifth release's core).

Other targets:

| Target | What it does |
|---|---|
| `make sim` | the main job, a few minutes: the S-parameters and the noise figure at one corner (`CORNER=tt`) with no mismatch samples, the noise at 1.62, 1.8 and 1.98 V, the S-parameter plot in build/sim, and a short table read from each run's own logs and checked against the run's spec/values.csv (python/summary.py) |
| `make whole` | the whole bench at `CORNER` with no mismatch samples, 20 to 30 minutes, and its table in the same way |
| `make test` | the pytest cases alone |
| `make review` | the design-review runs: noise by device and headroom on the extracted core from review/reuband_review.toml, which CI does not run, and start-up, power-down, wake-up and test mode from signoff/reuband.toml |
| `make crossings` | each block's shortest bench at the seven crossing corners, outside CI (figures in the note Crossing runs) |
| `make layout` | draws the core into build/layout/reuband_core.gds |
| `make logic-bench` | the sequencer's testbench and reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow/, with its violations and slacks |
| `make datasheet` | fills doc/datasheet.md from doc/datasheet.template.md and draws its plots, from the run in `RUN` (build/signoff/reuband) and the core's layout run in `CORE_RUN` (build/signoff/reuband_core) |

One bench at one corner runs with `signoff sim signoff/reuband.toml BENCH --corner tt`.

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| sparam | .sp from 0.1 to 10 GHz for each band code and in power-down | S21 at each centre and its least across each band, S11 per band, S22, k_min, delta_max, and per band code the S11 nulls and input reactance zeros from 1 to 8 GHz and the S21 peak |
| noise | .noise at each band centre with a noiseless source and load; python/noise.py adds the source's 4kT0Rs at 290 K | nf at each centre |
| power | transient through normal mode, test mode and three power-down states, Gear integration; python/power.py averages v(vdd) and i(vdd) over windows | normal_mw, test_mw, supply_mw, pd_ua and each state's current |
| wake | transient through two power-down releases, the second after 300 ns of power-down that leaves the midpoint and tank charged | settle_ns, the later of the two wakes, and each stage's own settle time in each wake |
| testmode | transient per band from the band step's operating point, no tone then a -30 dBm tone from 6 ns, read 90 to 110 ns after it, meter on atest, then the monitor through a band step and the PD step; python/testmode.py averages v(atest) over windows | rise per band, rise_min_mv, monitor in a band step and in PD |
| whole | transient of the macro with the sequencer in Icarus at 50 MHz, each control pin driven by a sky130_fd_sc_hd__buf_2 at transistor level, and a -30 dBm CW generator that moves to each band step's centre at the step's start; python/tone.py reads each step from 70 to 90 ns after its start | gain per band step from its own tone, gain_min_db |
| noise_share | .noise summary at 3.432 GHz with a noiseless source, whose 290 K noise python/noise_share.py adds | each device's and the source's share of the output noise and each device's term of F - 1, with an extracted device's fingers and each net's wire pieces grouped under one name |
| headroom | operating point, with ngspice's table of every MOSFET's Vdsat, then a transient with a -25 dBm tone at each centre | VDS - Vdsat of M1, M2, M5, M6, M7 (the largest Vdsat of each device's extracted fingers) and the vb2 feed, least over the bands, and each stage's DC current |
| startup | transient from a 2 us supply ramp with power-down low | settle_ns of every stage after the ramp, which fails if the constant-gm reference does not start |
| grounded | command: python/grounded_k.py copies the run's netlist with every resistor between two pieces of the core's vss net, or two of its mid net, at 1 milliohm, then runs the sparam deck's .sp on the copy | k_min_grounded and delta_max_grounded over every band code and power-down, the frequency of the least K and S22 there, each state's least K, and the number of resistors set on each net |
| model | command: operating point, .sp and node AC of the macro per band code, DC sweeps of M1, M2 and M5 in the core, the fit, OpenVAF, then the model's .sp, one tone at -55 and -25 dBm and two tones at -35 dBm; at tt also the -25 dBm tone through the extracted macro | gain_error_db, gain_deviation_db, iip3_dbm, transistor_gain_deviation_db, each band's model S21, each stage's bias and the fit error |
| logic | command, no corner: tb/reuband_seq_tb.sv and tb/reuband_seq_reset_tb.sv in Icarus | failures, reset_unknowns |
| flow | command, no corner: flow/run.sh, then python/flow_report.py on the flow's reports | violations, setup_slack_ns, hold_slack_ns |

The noise_share and headroom benches gate no row, so they stand in review/reuband_review.toml, outside signoff/ and CI, and `make review` runs them at the specification's corners.

The whole bench runs the sequencer's RTL, rtl/reuband_seq.sv compiled by Icarus into build/rtl/reuband_seq.vvp, through d_cosim. It does not run the flow's synthesised netlist (build/flow/results/sky130hd/reuband_seq/base/1_2_yosys.v) or its routed one.

In every bench but the whole one each control pin (pd_int, sw_mid, sw_lo, det_en and tsel) is driven through 1 kohm, with 200 ps edges where it switches. In the whole bench the sequencer's bridge drives each pin through a kit buffer.

The measurement scripts are in python/, with pytest cases in tests/ and their written inputs in tests/cases/. The .txt and .sp cases there are generated by tests/cases/make_cases.py, and the flow, datasheet and summary cases and the netlist cases (.spice) are hand-written.

## Open items

signoff/pending lists every row not met and every part not built, and CI prints it. It holds:

- the three NF rows on the core extracted with resistance, which the lock carries as out of reach, with their figures, the analysis and the attempts in doc/design_notes.md (NF at tt is not under 5.0 dB either, three attempts recorded);
- the misses at the crossing corners (doc/crossings.md): band code 0 of this release's core across its band at ss, 85 C, 1.62 V with low passives, and the fourth release's NF, headroom and test-mode figures, not run again on this release's core;
- the starved-buffer fault, which the large-signal row cannot catch and which is entered against S21 (three attempts recorded);
- two faults of the design review not built yet: the model compared with the transistors at one corner only, with no circuit slip that moves a model figure held by CI (R22), and the model's linear part in fitted sections with no known-answer test of the compiled Verilog-A (R23);
- two tool items: Magic's gate resistance with each finger lumped at its middle, and Magic's MIM capacitance counted twice.
