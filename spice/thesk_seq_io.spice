* ============================================================================
* thesk_seq_io.spice             Co-simulated sequencer with bridges and buffers
* ============================================================================

* The deck that instantiates this subcircuit must define the d_cosim model,
* because the library path depends on where the deck runs. In a signoff bench:
*   .model thesk_seq_cosim d_cosim simulation="$ROOT/build/seq/thesk_seq_cosim.so"
* The output bridges swing to the parameter vdd, which the deck must also set.

.subckt thesk_seq_io vdd vss clk pd rst ready

* ----------------------------------------------------------------------------
* Input buffers and bridges
* ----------------------------------------------------------------------------
* The kit buffers give CLK and PD a real gate load and square up slow edges.
xclk_buf clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xpd_buf  pd  vss vss vdd vdd pd_buf  sky130_fd_sc_hd__buf_1

aclk_in [%vd(clk_buf vss)] [clk_d] thesk_seq_adc
apd_in  [%vd(pd_buf vss)]  [pd_d]  thesk_seq_adc

.model thesk_seq_adc adc_bridge
+ in_low     = {0.5*vdd}
+ in_high    = {0.5*vdd}
+ rise_delay = 1n
+ fall_delay = 1n

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* Most significant bit first. RST leaves the wrapper inverted and the ~ restores
* it, so the operating point, taken before any event, has RST high.
aseq [pd_d clk_d] [ready_d ~rst_d] thesk_seq_cosim

* ----------------------------------------------------------------------------
* Output bridges and buffers
* ----------------------------------------------------------------------------
arst_out   [rst_d]   [rst_a]   thesk_seq_dac
aready_out [ready_d] [ready_a] thesk_seq_dac

.model thesk_seq_dac dac_bridge
+ out_low   = 0
+ out_high  = {vdd}
+ out_undef = {0.5*vdd}
+ t_rise    = 2n
+ t_fall    = 2n

xrst_buf   rst_a   vss vss vdd vdd rst   sky130_fd_sc_hd__buf_2
xready_buf ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends thesk_seq_io
