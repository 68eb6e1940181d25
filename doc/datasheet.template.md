# reuband datasheet

reuband is a band-switched low-noise amplifier macro in SKY130 for the 3 to 5 GHz ultra-wideband receiver of a body-worn sensor patch. It amplifies one of three 528 MHz bands, centred at 3.432, 3.960 and 4.488 GHz, and drives a 50 ohm load. The input is a current-reuse gm-boosted common gate, in which a common-source boost stage is stacked on the common-gate device and shares its bias current. MOS-switched MIM capacitors retune the common-gate tank for each band, and a cascoded RC-feedback common-source buffer drives the output. A mirror bias with power-down, a squaring detector with an analog test mux and a test sequencer let a tester check every band with a CW tone and a DC meter.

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

The four inductors sit outside the core. They are given below with the macro's outline.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input from a 50 ohm source |
| rfout | output | RF output into a 50 ohm load |
| atest | output | DC test output, read by a meter of 10 pF and 1 Mohm |
| iref | input | 20 uA from an outside reference that stays on in power-down |
| band[1:0] | input | band code: 0 is 3.432 GHz, 1 is 3.960 GHz, 2 and 3 are 4.488 GHz |
| pd | input | power-down, active high |
| test_en | input | production test enable, active high |
| clk | input | test clock, 50 MHz at most |
| rst_n | input | asynchronous reset of the sequencer, active low |
| test_step[1:0] | output | the sequencer's current test step |
| vdd, vss | supply | 1.8 V nominal |

## Operating conditions

The macro works from 1.62 to 1.98 V and from -20 to 85 C, with the 20 uA reference on iref. Every row of the characteristics must hold at each of the corners below, unless the row names its own. The corners pair fast transistors with slow passives at ff_cold, where the input match is worst.

{{corner_table}}

## Electrical characteristics

Every figure in this section comes from one run, run {{run}} ({{run.kind}}), which covers the corners {{corners}}. In that run {{netlists}}. A row that the run did not measure is printed as such, and a row measured at fewer corners than the table above is judged at the corners it has.

- Typical is the figure at tt. The noise rows are run at 1.62, 1.8 and 1.98 V in every corner, and their typical figure is the one at 1.8 V.
- Worst is the least figure of a row with a lower limit and the greatest of a row with an upper limit, over every corner, supply and sample in the run.
- The mismatch rows are run at tt with fixed seeds. Their typical figure is the mean of the samples and their worst is the worst sample.
- Source names the netlist: the extracted layout of a block, the schematic, or the Verilog-A model fitted to the extracted core. Blocks that are not named were simulated from their schematics.
- Stretch rows are printed but gate nothing.
- The core is extracted by Magic with resistance and capacitance, so the figures count its routes, gate networks and contacts as drawn. Magic joins each gate finger at its middle, which gives R/4 of a finger's poly where a finger fed from both ends holds R/12. The gate networks of M1, M2 and M5 are 16.9, 4.54 and 6.21 ohm as extracted (python/net_resistance.py on the tt sparam netlist of run {{run}}), and no distributed count was made for this layout. On the fourth release's layout that excess (23.4, 1.7 and 2.5 ohm, design notes, Gate resistance as Magic extracts it) lowered S21 by 0.07 to 0.08 dB and raised NF by 0.14 dB at 3.432 GHz at tt and ss_hot. Magic also adds about 0.09 fF/um2 between the plates of every MIM on top of the kit's model. The bias, detector and test mux are simulated from their schematics with no wiring, and the inductors are lumped models.

{{table}}

Band code 0 holds 10 dB across its band. Its least S21 from 3.168 to 3.696 GHz is {{value:s21_band0:tt}} at tt, and the worst over the corners is {{quote:s21_band0}}. At ss, 85 C and 1.62 V with low passives, a crossing outside the corners above, it gives 8.78 dB at 3.168 GHz (extracted core, the crossing run of doc/crossings.md). Bands 1 and 2 hold 10 dB across their bands, and S21 at the band centres meets its rows at every corner.

## Layout and macro outline

{{outline}} The macro adds the bias, the detector and the sequencer beside the core, and four inductors off the core. Each inductor is a lumped model with a Q of 10 at 4 GHz.

| Inductor | Value | Connects | Role |
|---|---|---|---|
| L1 | 3 nH | rfin to vss | input resonance with the common-gate input |
| L2 | 4.4 nH | vdd to l2 | boost load, damped by R2 |
| L3 | 1.94 nH | tank to mid | common-gate tank, at 4.488 GHz with both band switches off |
| L4 | 3.3 nH | vdd to l4 | buffer load, with C8 the output match |

Every core pin that reaches an inductor (l2, tank, mid and l4) carries a 200 fF pad load, and so do rfin and rfout. The inductor values were tuned with these loads and the core's extracted capacitance, so a change of pad or package must be simulated again.

![Drawn core](reuband_core.png)

## Power-down and wake-up

pd high turns off every stage and both band switches, and pulls the bias lines to their off rails. The outside reference on iref stays on and never flows from vdd. The supply current in power-down is {{quote:pd_current}}.

After pd falls, every stage's bias current settles within 2% of its final value in {{value:wake_settle:tt}} at tt. The slowest wake-up over the corners takes {{quote:wake_settle}}. The wake bench releases power-down twice, the second time after 300 ns of power-down that leaves the midpoint and the tank charged. At tt the first wake takes {{bench:wake.settle_wake1_ns}} and the second {{bench:wake.settle_wake2_ns}}. The slowest stage is the buffer (M5), which settles in {{bench:wake.settle_m5_ns}}, against {{bench:wake.settle_m1_ns}} for M1, {{bench:wake.settle_m2_ns}} for M2 and {{bench:wake.settle_m6_ns}} for M6. These figures are from run {{run}} with {{source:wake_settle}}.

![Stage currents through two wake-ups](datasheet_wake.png)

## Production test

The tester reads only DC voltages on atest. It holds test_en high, applies a -30 dBm CW tone at the centre of the band under test on rfin, and clocks the sequencer through four steps of 16 clocks each at up to 50 MHz. The tester may stop clk to hold a step while its meter reads. In the three band steps the detector drives atest, and the tester reads it with and without the tone. In the PD step the macro is powered down and atest shows the bias branch monitor, which falls to near zero. Dropping test_en (or rst_n) clears the sequencer at once.

| Step | test_step | Band | atest shows | Expected at tt |
|---|---|---|---|---|
| B0 | 0 | 3.432 GHz | detector | rise of {{bench:testmode.rise_3432_mv}} with the tone |
| B1 | 1 | 3.960 GHz | detector | rise of {{bench:testmode.rise_3960_mv}} with the tone |
| B2 | 2 | 4.488 GHz | detector | rise of {{bench:testmode.rise_4488_mv}} with the tone |
| PD | 3 | none | bias monitor | {{bench:testmode.monitor_pd_mv}} |

The same monitor reads {{bench:testmode.monitor_band_mv}} with the bias on, so a PD reading well above the figure in the table shows a bias line that was not pulled down. The least rise over the bands is held to {{limit:test_rise}}. It is {{value:test_rise:tt}} at tt. The worst over the corners is {{quote:test_rise}}, and the worst over mismatch samples is {{quote:test_rise_mismatch}}. The rises are untrimmed. The figures of this section are from the testmode bench in run {{run}} with {{source:test_rise}}.

![Test output in each band](datasheet_testmode.png)

## Behavioural model

model/reuband.va is a Verilog-A model of the macro for one band code, compiled by OpenVAF. Its linear part is a two-port of admittances (Y11, Y21 and Y22, four second-order sections each) fitted to the S-parameters of the extracted core from 1.5 to 8 GHz. Its nonlinear part is the drain current of M2, M1 and M5 as a cubic polynomial in the gate and drain voltages about the bias point, fitted to DC sweeps of each device in the extracted core. M5's drain voltage is taken at l4, so its sweep includes the cascode M7. The model bench fits it afresh at every corner, compiles it and runs it in ngspice.

| Figure | Result | Limit |
|---|---|---|
| Gain against the extracted core at the band centres | {{quote:model_gain_error}} | {{limit:model_gain_error}} |
| Gain deviation at a -25 dBm tone at 3.960 GHz | {{quote:large_signal_gain}} | {{limit:large_signal_gain}} |
| IIP3, two tones 10 MHz apart at 3.960 GHz (stretch) | {{quote:iip3}} | {{limit:iip3}} |

A transient of the extracted macro at tt gives a gain deviation of {{bench:model.transistor_gain_deviation_db}} at -25 dBm, against {{value:large_signal_gain:tt}} from the model. Because M1's source is the input, the part of M1's current that departs from the linear one also flows in the model's input port, so the 50 ohm source gives back part of the compression as it does in the macro.

## Test sequencer

The sequencer (rtl/reuband_seq.sv) passes pd and band through while test_en is low. Its self-checking Icarus testbench around a behavioural model of the macro reports {{value:logic_bench:tt}} failed checks, and its reset test reports {{value:logic_reset:tt}} unknown outputs after reset. Through the stock OpenROAD flow on sky130hd at 50 MHz with a 5% derate, the slow and fast corners give a worst setup slack of {{value:flow_setup:tt}}, a worst hold slack of {{value:flow_hold:tt}} and {{value:flow_violations:tt}} routing or antenna violations.

## Plots

The plots are drawn at tt by the same script from the bench records of run {{run}}. The limits are dotted.

![S21 and S11 per band code](datasheet_sparam.png)

![Noise figure per band](datasheet_nf.png)
