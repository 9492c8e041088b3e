* logic of the margin bench

* yarrow_ctrl and the bench sequencer run in d_cosim (Verilator, build/margin_cosim). Every input reaches the
* logic through a bridge at half the supply; every output to the core leaves it through a bridge with 0.5 ns
* edges into the kit buffer that the synthesised logic ends in, and then a wire estimate, so the core sees real
* drivers and edges. The sequencer's own outputs (the offset gate's enable and the offset source's code) stay
* on the bench side and leave through their bridges alone.
.subckt margin_logic clk q0 qr
+ acc rd wr rep d0 d_mid d15 drep c0 c1 c2 c3 c4 lad_en slp hold
+ offset_gate l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 vdd vss

* bridges and logic
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.5n t_fall=0.5n)
.model margin_logic_cosim d_cosim simulation="$ROOT/build/margin_cosim/margin_cosim.so" delay=1n
ainputs [clk in_q0 in_qr] [logic_clk logic_q0 logic_qr] to_digital
acontrol [logic_clk logic_q0 logic_qr]
+ [logic_acc logic_rd logic_wr logic_rep logic_d0 logic_d_mid logic_d15 logic_drep
+ logic_c4 logic_c3 logic_c2 logic_c1 logic_c0 logic_slp logic_hold logic_offset_gate
+ logic_l9 logic_l8 logic_l7 logic_l6 logic_l5 logic_l4 logic_l3 logic_l2 logic_l1 logic_l0]
+ margin_logic_cosim
aoutputs [logic_acc logic_rd logic_wr logic_rep logic_d0 logic_d_mid logic_d15 logic_drep
+ logic_c4 logic_c3 logic_c2 logic_c1 logic_c0 logic_slp logic_hold logic_offset_gate
+ logic_l9 logic_l8 logic_l7 logic_l6 logic_l5 logic_l4 logic_l3 logic_l2 logic_l1 logic_l0]
+ [bridge_acc bridge_rd bridge_wr bridge_rep bridge_d0 bridge_d_mid bridge_d15 bridge_drep
+ bridge_c4 bridge_c3 bridge_c2 bridge_c1 bridge_c0 bridge_slp bridge_hold offset_gate
+ l9 l8 l7 l6 l5 l4 l3 l2 l1 l0]
+ to_analog

* input buffers: the two latch outputs reach the logic through about 100 um of metal 2 at 0.2 fF/um (20 fF)
* and a kit buffer
xin_qr qr vss vss vdd vdd in_qr sky130_fd_sc_hd__buf_1
xin_q0 q0 vss vss vdd vdd in_q0 sky130_fd_sc_hd__buf_1
cwire_qr qr vss 20f
cwire_q0 q0 vss 20f

* output buffers: acc is the gated clock and gets a clock buffer
xacc bridge_acc vss vss vdd vdd acc sky130_fd_sc_hd__clkbuf_4
xrd bridge_rd vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
xwr bridge_wr vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
xrep bridge_rep vss vss vdd vdd rep sky130_fd_sc_hd__buf_2
xd0 bridge_d0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xd_mid bridge_d_mid vss vss vdd vdd d_mid sky130_fd_sc_hd__buf_2
xd15 bridge_d15 vss vss vdd vdd d15 sky130_fd_sc_hd__buf_2
xdrep bridge_drep vss vss vdd vdd drep sky130_fd_sc_hd__buf_2
xc4 bridge_c4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xc3 bridge_c3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xc2 bridge_c2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xc1 bridge_c1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xc0 bridge_c0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
* sleep: slp through a buf_2, hold (the header's gate and the clamps) through a buf_8 as in the macro; the
* ladder enable is ~hold, an inverter from the same register
xslp bridge_slp vss vss vdd vdd slp sky130_fd_sc_hd__buf_2
xhold bridge_hold vss vss vdd vdd hold sky130_fd_sc_hd__buf_8
xlad_en bridge_hold vss vss vdd vdd lad_en sky130_fd_sc_hd__inv_2

* wire estimates from the logic to the macro's pins: about 100 um of metal 2 at 0.2 fF/um each
cwire_acc acc vss 20f
cwire_rd rd vss 20f
cwire_wr wr vss 20f
cwire_rep rep vss 20f
cwire_d0 d0 vss 20f
cwire_d_mid d_mid vss 20f
cwire_d15 d15 vss 20f
cwire_drep drep vss 20f
cwire_c4 c4 vss 20f
cwire_c3 c3 vss 20f
cwire_c2 c2 vss 20f
cwire_c1 c1 vss 20f
cwire_c0 c0 vss 20f
cwire_lad_en lad_en vss 20f
cwire_slp slp vss 20f
cwire_hold hold vss 20f
.ends margin_logic
