* ============================================================================
* thesk_seq_gates_io.spice       Synthesised sequencer gates with kit buffers
* ============================================================================

* The deck that instantiates this subcircuit must also include the kit-cell
* netlist of the sequencer that make writes in build/gates.

.subckt thesk_seq_gates_io vdd vss clk pd rst ready

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
xclk_buf   clk     vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xpd_buf    pd      vss vss vdd vdd pd_buf  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
xgates     vdd vss clk_buf pd_buf rst_q ready_q thesk_seq_gates

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
xrst_buf   rst_q   vss vss vdd vdd rst     sky130_fd_sc_hd__buf_2
xready_buf ready_q vss vss vdd vdd ready   sky130_fd_sc_hd__buf_2

.ends thesk_seq_gates_io
