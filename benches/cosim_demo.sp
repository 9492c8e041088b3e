* cosim_demo: yarrow_ctrl and its sequencer in d_cosim, kit cells around it

* run from the repository root after `make cosim`
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.temp 27
.option num_threads=1

* supply
vsupply vdd 0 {vdd}

* clock and its quarter-period copy, 1 ns edges through 100 ohm; rising edges at 50 ns + n * 100 ns
vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 100
* clock inputs loaded by a kit buffer each
xclock_load clk 0 0 vdd vdd clock_tree sky130_fd_sc_hd__buf_2
vclock_q clock_q_source 0 PULSE(0 {vdd} 75n 1n 1n 49n 100n)
rclock_q clock_q_source clk_q 100
xclock_q_load clk_q 0 0 vdd vdd clock_q_tree sky130_fd_sc_hd__buf_2

* logic
* input vector, bits 20 to 0: clk clk_q mode1 mode0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qr
* output vector, bits 31 to 0: acc a3 a2 a1 a0 rd wr rep d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drep code4 code3 code2 code1 code0 lad_en ready
.model yarrow_logic d_cosim simulation="build/cosim/yarrow_cosim.so" delay=1n
acontrol [dig_clk dig_clk_q dig_mode1 dig_mode0 dig_q15 dig_q14 dig_q13 dig_q12
+ dig_q11 dig_q10 dig_q9 dig_q8 dig_q7 dig_q6 dig_q5 dig_q4
+ dig_q3 dig_q2 dig_q1 dig_q0 dig_qr]
+ [dig_acc dig_a3 dig_a2 dig_a1 dig_a0 dig_rd dig_wr dig_rep
+ dig_d15 dig_d14 dig_d13 dig_d12 dig_d11 dig_d10 dig_d9 dig_d8
+ dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_drep dig_code4 dig_code3 dig_code2 dig_code1 dig_code0 dig_lad_en dig_ready]
+ yarrow_logic

* bridges: threshold at half the supply, 0.5 ns output edges
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.5n t_fall=0.5n)
* mode bits tied: 0 0 macro, 0 vdd active, vdd 0 standby, vdd vdd calibrate only
atodigital [clk clk_q 0 0 q15 q14 q13 q12
+ q11 q10 q9 q8 q7 q6 q5 q4
+ q3 q2 q1 q0 qr]
+ [dig_clk dig_clk_q dig_mode1 dig_mode0 dig_q15 dig_q14 dig_q13 dig_q12
+ dig_q11 dig_q10 dig_q9 dig_q8 dig_q7 dig_q6 dig_q5 dig_q4
+ dig_q3 dig_q2 dig_q1 dig_q0 dig_qr]
+ to_digital
atoanalog [dig_acc dig_a3 dig_a2 dig_a1 dig_a0 dig_rd dig_wr dig_rep
+ dig_d15 dig_d14 dig_d13 dig_d12 dig_d11 dig_d10 dig_d9 dig_d8
+ dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_drep dig_code4 dig_code3 dig_code2 dig_code1 dig_code0 dig_lad_en dig_ready]
+ [drive_acc drive_a3 drive_a2 drive_a1 drive_a0 drive_rd drive_wr drive_rep
+ drive_d15 drive_d14 drive_d13 drive_d12 drive_d11 drive_d10 drive_d9 drive_d8
+ drive_d7 drive_d6 drive_d5 drive_d4 drive_d3 drive_d2 drive_d1 drive_d0
+ drive_drep drive_code4 drive_code3 drive_code2 drive_code1 drive_code0 drive_lad_en drive_ready]
+ to_analog

* each output: a kit buffer into a wire estimate
.subckt output_stage in out vdd vss
xbuffer in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
* 2.5 x 2.5 um MIM, 12.5 fF: about 100 um of wire
xwire out vss sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
.ends
xout_acc drive_acc pin_acc vdd 0 output_stage
xout_a3 drive_a3 pin_a3 vdd 0 output_stage
xout_a2 drive_a2 pin_a2 vdd 0 output_stage
xout_a1 drive_a1 pin_a1 vdd 0 output_stage
xout_a0 drive_a0 pin_a0 vdd 0 output_stage
xout_rd drive_rd pin_rd vdd 0 output_stage
xout_wr drive_wr pin_wr vdd 0 output_stage
xout_rep drive_rep pin_rep vdd 0 output_stage
xout_d15 drive_d15 pin_d15 vdd 0 output_stage
xout_d14 drive_d14 pin_d14 vdd 0 output_stage
xout_d13 drive_d13 pin_d13 vdd 0 output_stage
xout_d12 drive_d12 pin_d12 vdd 0 output_stage
xout_d11 drive_d11 pin_d11 vdd 0 output_stage
xout_d10 drive_d10 pin_d10 vdd 0 output_stage
xout_d9 drive_d9 pin_d9 vdd 0 output_stage
xout_d8 drive_d8 pin_d8 vdd 0 output_stage
xout_d7 drive_d7 pin_d7 vdd 0 output_stage
xout_d6 drive_d6 pin_d6 vdd 0 output_stage
xout_d5 drive_d5 pin_d5 vdd 0 output_stage
xout_d4 drive_d4 pin_d4 vdd 0 output_stage
xout_d3 drive_d3 pin_d3 vdd 0 output_stage
xout_d2 drive_d2 pin_d2 vdd 0 output_stage
xout_d1 drive_d1 pin_d1 vdd 0 output_stage
xout_d0 drive_d0 pin_d0 vdd 0 output_stage
xout_drep drive_drep pin_drep vdd 0 output_stage
xout_code4 drive_code4 pin_code4 vdd 0 output_stage
xout_code3 drive_code3 pin_code3 vdd 0 output_stage
xout_code2 drive_code2 pin_code2 vdd 0 output_stage
xout_code1 drive_code1 pin_code1 vdd 0 output_stage
xout_code0 drive_code0 pin_code0 vdd 0 output_stage
xout_lad_en drive_lad_en pin_lad_en vdd 0 output_stage
xout_ready drive_ready pin_ready vdd 0 output_stage

* core stand-in: q follows d; the replica reads 1 for drep = 1 and code >= 20 (f1 20, f0 32, cal_code 26)
* with no array a read returns the last word written, so the macro sequence counts 528 wrong bits
.subckt loop_stage in out vdd vss
xbuffer in vss vss vdd vdd out sky130_fd_sc_hd__buf_1
xwire out vss sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
.ends
xloop_q15 pin_d15 q15 vdd 0 loop_stage
xloop_q14 pin_d14 q14 vdd 0 loop_stage
xloop_q13 pin_d13 q13 vdd 0 loop_stage
xloop_q12 pin_d12 q12 vdd 0 loop_stage
xloop_q11 pin_d11 q11 vdd 0 loop_stage
xloop_q10 pin_d10 q10 vdd 0 loop_stage
xloop_q9 pin_d9 q9 vdd 0 loop_stage
xloop_q8 pin_d8 q8 vdd 0 loop_stage
xloop_q7 pin_d7 q7 vdd 0 loop_stage
xloop_q6 pin_d6 q6 vdd 0 loop_stage
xloop_q5 pin_d5 q5 vdd 0 loop_stage
xloop_q4 pin_d4 q4 vdd 0 loop_stage
xloop_q3 pin_d3 q3 vdd 0 loop_stage
xloop_q2 pin_d2 q2 vdd 0 loop_stage
xloop_q1 pin_d1 q1 vdd 0 loop_stage
xloop_q0 pin_d0 q0 vdd 0 loop_stage
xthreshold pin_code3 pin_code2 pin_code4 0 0 vdd vdd code_at_least_20 sky130_fd_sc_hd__o21a_1
xreplica pin_drep code_at_least_20 0 0 vdd vdd qr sky130_fd_sc_hd__and2_1
xqr_wire qr 0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35

* ready rises at edge 26 (50 ns + 26 x 100 ns): reset released after edge 2, then 24 clocks
.meas tran ready_rise when v(pin_ready)={0.5*vdd} rise=1
.meas tran acc_width trig v(pin_acc) val={0.5*vdd} rise=1 targ v(pin_acc) val={0.5*vdd} fall=1

.save v(clk) v(pin_acc) v(pin_ready) v(pin_lad_en) v(qr) v(pin_d0) v(q0)
.control
set num_threads=1
tran 1n 18.5u
rusage time
.endc
.end
