# reuband

reuband is a band-switched 3 to 5 GHz low-noise amplifier macro in SKY130 for the ultra-wideband receiver of a body-worn sensor patch. It amplifies one of three 528 MHz bands, centred at 3.432, 3.960 and 4.488 GHz, from a 1.62 to 1.98 V supply between -20 and 85 C. The input is a current-reuse gm-boosted common gate: a common-source boost stage is stacked on the common-gate device and shares its bias current, and MOS-switched cap_mim_m3_1 capacitors retune the common-gate tank for each band. An RC-feedback common-source buffer drives 50 ohm. A mirror bias with power-down, a squaring detector with an analog test mux and a SystemVerilog test sequencer complete the macro, so that a tester can apply a CW tone and read only DC voltages.

This first release is the whole circuit as schematic transistors, simulated in ngspice at every corner of the specification. The core is drawn in Magic and signed off on its own (signoff/reuband_core.toml), while the whole-macro run still simulates its schematic. The Verilog-A model and the sequencer's own bench and flow are still to come (see Open items).

## Block diagram

```
            L1        L2 || R2          L3 (tank)           L4
            |         |                 |   |               |
 rfin --+---+--C1--[M2 CS boost]--C2--> gate M1             |
        |            stacked on M1, sink M6 at midpoint     |
        +--------[M1 CG]--drain--C6--[M5 CS buffer, R1-C7 shunt]--C8--+-- rfout (50 ohm)
                         |                                            |
               [C3/M3, C4/M4 band caps]                [squaring detector, RC] --+
                                                                                 |
 iref --[mirror bias, pd switches, branch monitor]--> vb1 vb2 vb5 vb6 vbd --> [test mux] --> atest
 band, pd, test_en, clk, rst_n --[reuband_seq]--> pd_int sw_mid sw_lo det_en tsel
```

The inductors are lumped models with a Q of 10 at 4 GHz and sit outside the core, with a 200 fF pad load on every core pin that reaches one and on rfin and rfout.

| Block | File | Contents |
|---|---|---|
| reuband_core | spice/reuband_core.spice | M1 to M6, C1 to C8, R1, R2, band switches and their drivers, estimated wire loads |
| reuband_bias | spice/reuband_bias.spice | iref diode, replica mirrors for vb1, vb2, vb5, vb6 and vbd, power-down pull-downs, branch monitor |
| reuband_det | spice/reuband_det.spice | squaring nfet detector, RC filter, transmission-gate test mux |
| reuband_ind | spice/reuband_ind.spice | lumped inductor with its series loss |
| reuband | spice/reuband.spice | analog top: the blocks, the four inductors and the pad loads |
| reuband_seq | rtl/reuband_seq.sv | test sequencer, run in the whole bench under Icarus through d_cosim |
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

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no layout), from the run `signoff run signoff/reuband.toml`, whose table is written to build/signoff/reuband/spec/table.md. The worst corner is the one named. Mismatch rows use fixed seeds at tt.

| Figure | Limit | tt | Worst (corner) |
|---|---|---|---|
| S21 at 3.432 / 3.960 / 4.488 GHz | at least 10 dB | 18.5 / 19.5 / 19.9 dB | 16.4 dB (ss_hot, 3.432 GHz) |
| S21, least of the centres, 20 mismatch samples | at least 10 dB | 18.1 dB least | |
| S11 across each band | at most -7 dB | -12.8 dB | -7.65 dB (ff_cold, band 0) |
| Noise figure at 3.432 / 3.960 / 4.488 GHz | at most 5.0 dB | 4.15 / 3.86 / 3.78 dB | 4.95 dB (ss_hot, 3.432 GHz) |
| Rollett K, 0.1 to 10 GHz, every band code and power-down | above 1 | 8.4 | 5.4 (ff_cold) |
| Determinant magnitude, same span | below 1 | 0.92 | 0.93 (ss_hot) |
| Supply power at 1.8 V, normal and test mode | at most 22 mW | 17.9 mW | |
| Wake-up to 2% of every stage's current | at most 200 ns | 118 ns | 144 ns (ss_cold) |
| Test output rise, -30 dBm tone | at least 10 mV | 119 mV | 63 mV (ss_hot) |
| Test output rise, 8 mismatch samples | at least 10 mV | 103 mV least | |
| Whole macro with its sequencer, least gain over B0, B1, B2 | at least 10 dB | 18.3 dB | 16.1 dB (ss_hot) |
| Power-down current at 1.98 V, ff, 85 C (stretch) | at most 2 uA | | 0.29 uA (ff_hot) |

S22 is not a row. It lies between -6.0 dB (ss_hot, 4.488 GHz) and -8.8 dB (3.432 GHz) in the same run. The S-parameters at tt are plotted in doc/sparam_tt.png, drawn by `python3 python/sparam.py build/signoff/reuband/spec/sparam/tt --plot doc/sparam_tt.png` from that run.

The NF margin at ss_hot (0.05 dB) and the S11 margin at ff_cold (0.65 dB) are thin, and doc/design_notes.md explains the trade between them.

## Layout

The core is drawn by layout/reuband_core.tcl from the kit's device generators, with every device size in one table at the top of the script, so a size change is a one-line edit in step with spice/reuband_core.spice. It measures 151.8 by 145.2 um, an area of 22,041 square microns. C5 fills the south-west corner, and its bottom plate is the vss plane, with the gate, switch and driver bias network under it. The amplifier row (C1, M1, M2, M6, C2, the two band units, C6 and M5) runs along the north edge, where the l2, mid, tank and l4 pins face the inductors. rfin enters on the west edge and rfout leaves on the east edge. The bias pins are on the south edge.

```
make layout
signoff run signoff/reuband_core.toml -j 2
$PYTHON_EXE layout/plot.py build/layout/reuband_core.gds doc/reuband_core.png
```

The sign-off runs DRC in the kit's KLayout deck and Magic's full rules, LVS, and Magic's extraction with wire resistance (parasitics "rc"), and it simulates the sparam bench with the extracted core at every corner. The planted fault tests/faults/layout_switch.patch must fail LVS.

## Tools

The project needs these on the machine:

- signoff, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the XSPICE d_cosim shim for Icarus (ivlng.so and libvvp.so in ngspice's lib/ngspice folder).
- Icarus Verilog 13 (iverilog).
- Python 3.11 with the pinned packages of requirements.txt (numpy, scipy, scikit-rf, pytest, matplotlib), installed by `make setup`.
- The sky130A PDK under $PDK_ROOT.
- Magic 8.3 for the layout, and the KLayout Python module ($PYTHON_EXE) for its plot.

## Testing

The test command is

```
make check
```

It installs the Python packages, builds the sequencer for d_cosim and the core's layout, runs the pytest cases of the measurement scripts, runs `signoff run signoff/reuband.toml` (every bench at every corner and the mismatch runs) and prints signoff/pending. It fails unless signoff exits with status 0 and its last line is SIGNOFF PASS or SIGNOFF OPEN. `.ci/run` calls it. On 8 cores the signoff run took 4 min 48 s of wall time (about 33 CPU minutes), and pytest about 25 s.

Other targets:

| Target | What it does |
|---|---|
| `make sim` | the whole bench and the S-parameters at one corner (`CORNER=tt`), with a short table |
| `make test` | the pytest cases alone |
| `make review` | the design-review runs (noise by device, headroom, power-down, wake-up, test mode) |
| `make crossings` | each block's shortest bench at the seven crossing corners, outside CI (figures in the note Crossing runs) |
| `make layout` | draws the core into build/layout/reuband_core.gds, with the schematic copy that LVS reads |

One bench at one corner runs with `signoff sim signoff/reuband.toml BENCH --corner tt`.

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| sparam | .sp from 0.1 to 10 GHz for each band code and in power-down | S21 and S11 per band, S22, k_min, delta_max, and per band code the S11 nulls and input reactance zeros from 1 to 8 GHz and the S21 peak |
| noise | .noise at each band centre with a noiseless source and load; python/noise.py adds the source's 4kT0Rs at 290 K | nf at each centre |
| power | transient through normal mode, test mode and three power-down states, Gear integration; python/power.py averages v(vdd) and i(vdd) over windows | normal_mw, test_mw, supply_mw, pd_ua and each state's current |
| wake | transient through two power-down releases, the second after 300 ns of power-down that leaves the midpoint and tank charged | settle_ns, the later of the two wakes, and each stage's own settle time in each wake |
| testmode | transient per band, no tone then a -30 dBm tone, meter on atest; python/testmode.py averages v(atest) over windows | rise per band, rise_min_mv, monitor in a band step and in PD |
| whole | transient of the macro with the sequencer in Icarus at 50 MHz, three tones, each control pin driven by a sky130_fd_sc_hd__buf_2 at transistor level | gain per band step, gain_min_db |
| noise_share | .noise summary at 3.432 GHz with a noiseless source, whose 290 K noise python/noise_share.py adds | each device's and the source's share of the output noise |
| headroom | operating point, then a transient with a -25 dBm tone at each centre | VDS - Vdsat of M1, M2, M5, M6 and the vb2 feed, least over the bands, and each stage's DC current |
| startup | transient from a 2 us supply ramp with power-down low | settle_ns of every stage after the ramp, which fails if the constant-gm reference does not start |

In every bench but the whole one each control pin (pd_int, sw_mid, sw_lo, det_en and tsel) is driven through 1 kohm, with 200 ps edges where it switches. In the whole bench the sequencer's bridge drives each pin through a kit buffer.

The measurement scripts are in python/, with pytest cases in tests/ and their written inputs in tests/cases/ (generated by tests/cases/make_cases.py).

## Open items

signoff/pending lists every row not met and every part not built, and CI prints it. In this release that is the Verilog-A model and its rows, the sequencer's logic bench, reset test and OpenROAD flow, the extracted core in the whole-macro run, the datasheet, three of the four planted faults and the runs at the specification's crossings.
