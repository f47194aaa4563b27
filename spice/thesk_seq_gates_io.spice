* ============================================================================
* thesk_seq_gates_io.spice       Routed sequencer gates with kit buffers
* ============================================================================

* The deck that instantiates this subcircuit must also include the kit-cell
* netlist of the sequencer that make writes in build/gates.

.subckt thesk_seq_gates_io vdd vss clk pd auto fast rst ready tune trst tclk
+ code0 code1 code2 code3

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
xclk_buf   clk     vss vss vdd vdd clk_buf  sky130_fd_sc_hd__buf_1
xpd_buf    pd      vss vss vdd vdd pd_buf   sky130_fd_sc_hd__buf_1
xauto_buf  auto    vss vss vdd vdd auto_buf sky130_fd_sc_hd__buf_1
xfast_buf  fast    vss vss vdd vdd fast_buf sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
xgates     vdd vss clk_buf pd_buf auto_buf fast_buf rst_q ready_q tune_q trst_q
+ tclk_q code0_q code1_q code2_q code3_q thesk_seq_gates

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
xrst_buf   rst_q   vss vss vdd vdd rst      sky130_fd_sc_hd__buf_2
xready_buf ready_q vss vss vdd vdd ready    sky130_fd_sc_hd__buf_2
xtune_buf  tune_q  vss vss vdd vdd tune     sky130_fd_sc_hd__buf_2
xtrst_buf  trst_q  vss vss vdd vdd trst     sky130_fd_sc_hd__buf_2
xtclk_buf  tclk_q  vss vss vdd vdd tclk     sky130_fd_sc_hd__buf_2
xcode0_buf code0_q vss vss vdd vdd code0    sky130_fd_sc_hd__buf_2
xcode1_buf code1_q vss vss vdd vdd code1    sky130_fd_sc_hd__buf_2
xcode2_buf code2_q vss vss vdd vdd code2    sky130_fd_sc_hd__buf_2
xcode3_buf code3_q vss vss vdd vdd code3    sky130_fd_sc_hd__buf_2

.ends thesk_seq_gates_io
