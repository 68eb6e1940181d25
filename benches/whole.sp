reuband whole macro in test mode, sequencer in Icarus at 50 MHz, one tone per band step
.include spice/reuband.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref 20u

* TESTER PINS
* Test mode is entered at 15 ns, so B0 starts at the clock edge at 50 ns, and B1 and B2 at the
* edges at 370 and 690 ns.
Vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
Vten test_en 0 pwl(0 0 15n 0 15.1n {vdd})
Vpd pd 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* SEQUENCER
* d_cosim ports follow the module's port order, vectors MSB first.
.model pin_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Apins [clk rst_n test_en pd band1 band0] [d_clk d_rst_n d_test_en d_pd d_band1 d_band0] pin_adc
.model seq_icarus d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/reuband_seq.vvp"] delay=50p)
Aseq [d_clk d_rst_n d_test_en d_pd d_band1 d_band0]
+    [d_pd_int d_sw_mid d_sw_lo d_det_en d_tsel d_step1 d_step0] seq_icarus
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
Aout [d_pd_int d_sw_mid d_sw_lo d_det_en d_tsel d_step1 d_step0]
+    [pd_int_dac sw_mid_dac sw_lo_dac det_en_dac tsel_dac step1 step0] seq_dac
* The bridge is an ideal source, so each output reaches its buffer through 1 kohm. Driven
* straight into the buffer's gates it stopped ngspice with a time step too small at ss_cold.
Rpdseq pd_int_dac pd_int_seq 1k
Rmidseq sw_mid_dac sw_mid_seq 1k
Rloseq sw_lo_dac sw_lo_seq 1k
Rdetseq det_en_dac det_en_seq 1k
Rtselseq tsel_dac tsel_seq 1k

* PIN DRIVERS
* kit buffers at transistor level between the bridge and each control pin
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Xdrvpd pd_int_seq 0 0 vdd vdd pd_int sky130_fd_sc_hd__buf_2
Xdrvmid sw_mid_seq 0 0 vdd vdd sw_mid sky130_fd_sc_hd__buf_2
Xdrvlo sw_lo_seq 0 0 vdd vdd sw_lo sky130_fd_sc_hd__buf_2
Xdrvdet det_en_seq 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
Xdrvtsel tsel_seq 0 0 vdd vdd tsel sky130_fd_sc_hd__buf_2

* wire loads from the drivers to the analog pins
Cpd pd_int 0 10f
Cmid sw_mid 0 10f
Clo sw_lo 0 10f
Cdet det_en 0 10f
Ctsel tsel 0 10f
Cstep1 step1 0 10f
Cstep0 step0 0 10f

* CW GENERATOR
* One -30 dBm tone (20 mV peak behind 50 ohm) at the centre of each band step. The generator
* moves to the next centre at the clock edges that end B0 and B1 (370 and 690 ns), with its
* phase carried over. With one tone at a time no intermodulation product of two tones can
* land on the tone that is measured.
.param b1_start=370n b2_start=690n
Bcw cw 0 v = 20m*sin(2*pi*(time < {b1_start} ? 3.432e9*time
+    : time < {b2_start} ? 3.432e9*{b1_start} + 3.96e9*(time - {b1_start})
+    : 3.432e9*{b1_start} + 3.96e9*({b2_start} - {b1_start}) + 4.488e9*(time - {b2_start})))
Rsrc cw src 50
Cblk1 src rfin 100p
Rload rfout 0 50
Cmeter atest 0 10p
Rmeter atest 0 1meg

Xdut rfin rfout atest iref pd_int sw_mid sw_lo det_en tsel vdd 0 reuband

* KLU solves the extracted core's resistor network several times faster than the default
* solver in a transient. The noise decks keep the default solver, which KLU breaks in .noise.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(step1) v(step0)
* Each step is read from 70 to 90 ns after its start (python/tone.py). Read from records that
* ran to 200 ns, this window is within 0.003 dB of a 150 to 200 ns window at every corner.
* The run stops 2 ns after B2's window, since the step bits change about 0.2 ns after the
* clock edge, and the rest of B2 is never read.
tran 10p 782n 0 10p
wrdata whole.txt v(rfout) v(step0) v(step1)
.endc
.end
