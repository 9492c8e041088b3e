* logic of the standby bench

* yarrow_ctrl runs in d_cosim (Verilator, build/standby_cosim). Every input reaches the logic through a
* bridge at half the supply; every output leaves it through a bridge with 0.5 ns edges into the kit buffer
* that the synthesised logic ends in, and then a wire estimate, so the core sees real drivers and edges.

.subckt standby_logic clk rst_n sleep
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qr
+ acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en slp hold vdd vss

* bridges and logic
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.5n t_fall=0.5n)
.model standby_logic_cosim d_cosim simulation="$ROOT/build/standby_cosim/standby_cosim.so" delay=1n
ainputs [rst_n sleep clk in_q15 in_q14 in_q13 in_q12 in_q11 in_q10 in_q9 in_q8 in_q7 in_q6 in_q5 in_q4 in_q3
+ in_q2 in_q1 in_q0 in_qr]
+ [logic_rst_n logic_sleep logic_clk logic_q15 logic_q14 logic_q13 logic_q12 logic_q11 logic_q10 logic_q9
+ logic_q8 logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0 logic_qr]
+ to_digital
acontrol [logic_rst_n logic_sleep logic_clk logic_q15 logic_q14 logic_q13 logic_q12 logic_q11 logic_q10 logic_q9
+ logic_q8 logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0 logic_qr]
+ [logic_acc logic_a3 logic_a2 logic_a1 logic_a0 logic_rd logic_wr logic_rep logic_d15 logic_d14 logic_d13
+ logic_d12 logic_d11 logic_d10 logic_d9 logic_d8 logic_d7 logic_d6 logic_d5 logic_d4 logic_d3 logic_d2 logic_d1
+ logic_d0 logic_drep logic_c4 logic_c3 logic_c2 logic_c1 logic_c0 logic_slp logic_hold]
+ standby_logic_cosim
aoutputs [logic_acc logic_a3 logic_a2 logic_a1 logic_a0 logic_rd logic_wr logic_rep logic_d15 logic_d14
+ logic_d13 logic_d12 logic_d11 logic_d10 logic_d9 logic_d8 logic_d7 logic_d6 logic_d5 logic_d4 logic_d3
+ logic_d2 logic_d1 logic_d0 logic_drep logic_c4 logic_c3 logic_c2 logic_c1 logic_c0 logic_slp logic_hold]
+ [bridge_acc bridge_a3 bridge_a2 bridge_a1 bridge_a0 bridge_rd bridge_wr bridge_rep bridge_d15 bridge_d14
+ bridge_d13 bridge_d12 bridge_d11 bridge_d10 bridge_d9 bridge_d8 bridge_d7 bridge_d6 bridge_d5 bridge_d4
+ bridge_d3 bridge_d2 bridge_d1 bridge_d0 bridge_drep bridge_c4 bridge_c3 bridge_c2 bridge_c1 bridge_c0
+ bridge_slp bridge_hold]
+ to_analog

* input buffers: the latch outputs enter the logic through a kit buffer and a wire
xin_qr qr vss vss vdd vdd in_qr sky130_fd_sc_hd__buf_1
xin_q0 q0 vss vss vdd vdd in_q0 sky130_fd_sc_hd__buf_1
xin_q1 q1 vss vss vdd vdd in_q1 sky130_fd_sc_hd__buf_1
xin_q2 q2 vss vss vdd vdd in_q2 sky130_fd_sc_hd__buf_1
xin_q3 q3 vss vss vdd vdd in_q3 sky130_fd_sc_hd__buf_1
xin_q4 q4 vss vss vdd vdd in_q4 sky130_fd_sc_hd__buf_1
xin_q5 q5 vss vss vdd vdd in_q5 sky130_fd_sc_hd__buf_1
xin_q6 q6 vss vss vdd vdd in_q6 sky130_fd_sc_hd__buf_1
xin_q7 q7 vss vss vdd vdd in_q7 sky130_fd_sc_hd__buf_1
xin_q8 q8 vss vss vdd vdd in_q8 sky130_fd_sc_hd__buf_1
xin_q9 q9 vss vss vdd vdd in_q9 sky130_fd_sc_hd__buf_1
xin_q10 q10 vss vss vdd vdd in_q10 sky130_fd_sc_hd__buf_1
xin_q11 q11 vss vss vdd vdd in_q11 sky130_fd_sc_hd__buf_1
xin_q12 q12 vss vss vdd vdd in_q12 sky130_fd_sc_hd__buf_1
xin_q13 q13 vss vss vdd vdd in_q13 sky130_fd_sc_hd__buf_1
xin_q14 q14 vss vss vdd vdd in_q14 sky130_fd_sc_hd__buf_1
xin_q15 q15 vss vss vdd vdd in_q15 sky130_fd_sc_hd__buf_1
cwire_qr qr vss 20f
cwire_q0 q0 vss 20f
cwire_q1 q1 vss 20f
cwire_q2 q2 vss 20f
cwire_q3 q3 vss 20f
cwire_q4 q4 vss 20f
cwire_q5 q5 vss 20f
cwire_q6 q6 vss 20f
cwire_q7 q7 vss 20f
cwire_q8 q8 vss 20f
cwire_q9 q9 vss 20f
cwire_q10 q10 vss 20f
cwire_q11 q11 vss 20f
cwire_q12 q12 vss 20f
cwire_q13 q13 vss 20f
cwire_q14 q14 vss 20f
cwire_q15 q15 vss 20f

* output buffers: acc is the gated clock and gets a clock buffer
xacc bridge_acc vss vss vdd vdd acc sky130_fd_sc_hd__clkbuf_4
xa3 bridge_a3 vss vss vdd vdd a3 sky130_fd_sc_hd__buf_2
xa2 bridge_a2 vss vss vdd vdd a2 sky130_fd_sc_hd__buf_2
xa1 bridge_a1 vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
xa0 bridge_a0 vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
xrd bridge_rd vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xwr bridge_wr vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
xrep bridge_rep vss vss vdd vdd rep sky130_fd_sc_hd__buf_2
xd15 bridge_d15 vss vss vdd vdd d15 sky130_fd_sc_hd__buf_2
xd14 bridge_d14 vss vss vdd vdd d14 sky130_fd_sc_hd__buf_2
xd13 bridge_d13 vss vss vdd vdd d13 sky130_fd_sc_hd__buf_2
xd12 bridge_d12 vss vss vdd vdd d12 sky130_fd_sc_hd__buf_2
xd11 bridge_d11 vss vss vdd vdd d11 sky130_fd_sc_hd__buf_2
xd10 bridge_d10 vss vss vdd vdd d10 sky130_fd_sc_hd__buf_2
xd9 bridge_d9 vss vss vdd vdd d9 sky130_fd_sc_hd__buf_2
xd8 bridge_d8 vss vss vdd vdd d8 sky130_fd_sc_hd__buf_2
xd7 bridge_d7 vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
xd6 bridge_d6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
xd5 bridge_d5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xd4 bridge_d4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xd3 bridge_d3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xd2 bridge_d2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xd1 bridge_d1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xd0 bridge_d0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xdrep bridge_drep vss vss vdd vdd drep sky130_fd_sc_hd__buf_2
xc4 bridge_c4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xc3 bridge_c3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xc2 bridge_c2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xc1 bridge_c1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xc0 bridge_c0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
* sleep: slp through a buf_2; hold carries the main header's gate and 72 clamp gates (about 0.9 pF with its
* wire), past a buf_2's 0.59 pF at ss_n40C_1v40, so it gets a buf_8 (1.68 pF). The ladder enable is ~hold,
* an inverter from the same register.
xslp bridge_slp vss vss vdd vdd slp sky130_fd_sc_hd__buf_2
xhold bridge_hold vss vss vdd vdd hold sky130_fd_sc_hd__buf_8
xlad_en bridge_hold vss vss vdd vdd lad_en sky130_fd_sc_hd__inv_2

* wire estimates from the logic to the macro's pins: about 100 um of metal 2 at 0.2 fF/um each
cwire_acc acc vss 20f
cwire_a3 a3 vss 20f
cwire_a2 a2 vss 20f
cwire_a1 a1 vss 20f
cwire_a0 a0 vss 20f
cwire_rd rd vss 20f
cwire_wr wr vss 20f
cwire_rep rep vss 20f
cwire_d15 d15 vss 20f
cwire_d14 d14 vss 20f
cwire_d13 d13 vss 20f
cwire_d12 d12 vss 20f
cwire_d11 d11 vss 20f
cwire_d10 d10 vss 20f
cwire_d9 d9 vss 20f
cwire_d8 d8 vss 20f
cwire_d7 d7 vss 20f
cwire_d6 d6 vss 20f
cwire_d5 d5 vss 20f
cwire_d4 d4 vss 20f
cwire_d3 d3 vss 20f
cwire_d2 d2 vss 20f
cwire_d1 d1 vss 20f
cwire_d0 d0 vss 20f
cwire_drep drep vss 20f
cwire_c4 c4 vss 20f
cwire_c3 c3 vss 20f
cwire_c2 c2 vss 20f
cwire_c1 c1 vss 20f
cwire_c0 c0 vss 20f
cwire_lad_en lad_en vss 20f
cwire_slp slp vss 20f
cwire_hold hold vss 20f
.ends standby_logic
