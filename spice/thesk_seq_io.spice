* ============================================================================
* thesk_seq_io.spice             Co-simulated sequencer with bridges and buffers
* ============================================================================

* The deck that instantiates this subcircuit must define the d_cosim model,
* because the library path depends on where the deck runs. In a signoff bench:
*   .model thesk_seq_cosim d_cosim simulation="$ROOT/build/seq/thesk_seq_cosim.so"
* The output bridges swing to the parameter vdd, which the deck must also set.

.subckt thesk_seq_io vdd vss clk pd auto fast rst ready tune trst tclk
+ code0 code1 code2 code3

* ----------------------------------------------------------------------------
* Input buffers and bridges
* ----------------------------------------------------------------------------
* The kit buffers give every input a real gate load and square up slow edges.
xclk_buf  clk  vss vss vdd vdd clk_buf  sky130_fd_sc_hd__buf_1
xpd_buf   pd   vss vss vdd vdd pd_buf   sky130_fd_sc_hd__buf_1
xauto_buf auto vss vss vdd vdd auto_buf sky130_fd_sc_hd__buf_1
xfast_buf fast vss vss vdd vdd fast_buf sky130_fd_sc_hd__buf_1

aclk_in  [%vd(clk_buf vss)]  [clk_d]  thesk_seq_adc
apd_in   [%vd(pd_buf vss)]   [pd_d]   thesk_seq_adc
aauto_in [%vd(auto_buf vss)] [auto_d] thesk_seq_adc
afast_in [%vd(fast_buf vss)] [fast_d] thesk_seq_adc

.model thesk_seq_adc adc_bridge
+ in_low     = {0.5*vdd}
+ in_high    = {0.5*vdd}
+ rise_delay = 1n
+ fall_delay = 1n

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* Most significant bit first. RST, TRST and the code's top bit leave the
* wrapper inverted and the ~ restores them, so the operating point, taken
* before any event, has RST and TRST high and the code at its idle 8.
aseq [pd_d clk_d auto_d fast_d]
+ [ready_d ~rst_d tune_d ~trst_d tclk_d ~code3_d code2_d code1_d code0_d]
+ thesk_seq_cosim

* ----------------------------------------------------------------------------
* Output bridges and buffers
* ----------------------------------------------------------------------------
arst_out   [rst_d]   [rst_a]   thesk_seq_dac
aready_out [ready_d] [ready_a] thesk_seq_dac
atune_out  [tune_d]  [tune_a]  thesk_seq_dac
atrst_out  [trst_d]  [trst_a]  thesk_seq_dac
atclk_out  [tclk_d]  [tclk_a]  thesk_seq_dac
acode0_out [code0_d] [code0_a] thesk_seq_dac
acode1_out [code1_d] [code1_a] thesk_seq_dac
acode2_out [code2_d] [code2_a] thesk_seq_dac
acode3_out [code3_d] [code3_a] thesk_seq_dac

.model thesk_seq_dac dac_bridge
+ out_low   = 0
+ out_high  = {vdd}
+ out_undef = {0.5*vdd}
+ t_rise    = 2n
+ t_fall    = 2n

xrst_buf   rst_a   vss vss vdd vdd rst   sky130_fd_sc_hd__buf_2
xready_buf ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xtune_buf  tune_a  vss vss vdd vdd tune  sky130_fd_sc_hd__buf_2
xtrst_buf  trst_a  vss vss vdd vdd trst  sky130_fd_sc_hd__buf_2
xtclk_buf  tclk_a  vss vss vdd vdd tclk  sky130_fd_sc_hd__buf_2
xcode0_buf code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1_buf code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode2_buf code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode3_buf code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2

.ends thesk_seq_io
