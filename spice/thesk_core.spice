* ============================================================================
* thesk_core.spice             Thesk biquad with bias and control buffers
* ============================================================================

.subckt thesk_core vdd vss inp inn outp outn vcm pd rst auto tuned0 tuned1 tuned2 tuned3
+ code0 code1 code2 code3 tune trst tclk fast t0 t1 t2 t3

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------
xpdinv  pd      vss vss vdd vdd pdb_buf sky130_fd_sc_hd__inv_2
xpdbuf  pdb_buf vss vss vdd vdd pd_buf  sky130_fd_sc_hd__inv_2
* rstb_buf is taken after rst_buf, so that the vcm switches in thesk_reset
* release their charge as their dummies take it up.
xrstinv rst     vss vss vdd vdd rst_mid  sky130_fd_sc_hd__inv_2
xrstbuf rst_mid vss vss vdd vdd rst_buf  sky130_fd_sc_hd__inv_2
xrstinb rst_buf vss vss vdd vdd rstb_buf sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Bank code, TRIM or the tuned code
* ----------------------------------------------------------------------------
xc0mux  t0 tuned0 auto vss vss vdd vdd code0 sky130_fd_sc_hd__mux2_1
xc1mux  t1 tuned1 auto vss vss vdd vdd code1 sky130_fd_sc_hd__mux2_1
xc2mux  t2 tuned2 auto vss vss vdd vdd code2 sky130_fd_sc_hd__mux2_1
xc3mux  t3 tuned3 auto vss vss vdd vdd code3 sky130_fd_sc_hd__mux2_1
xt0buf  code0   vss vss vdd vdd t0_buf  sky130_fd_sc_hd__buf_1
xt1buf  code1   vss vss vdd vdd t1_buf  sky130_fd_sc_hd__buf_1
xt2buf  code2   vss vss vdd vdd t2_buf  sky130_fd_sc_hd__buf_1
xt3buf  code3   vss vss vdd vdd t3_buf  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Tuner controls
* ----------------------------------------------------------------------------
xtuninv tune     vss vss vdd vdd tuneb_buf sky130_fd_sc_hd__inv_2
xtunbuf tuneb_buf vss vss vdd vdd tune_buf sky130_fd_sc_hd__inv_2
xtrsinv trst     vss vss vdd vdd trstb_buf sky130_fd_sc_hd__inv_2
xtrsbuf trstb_buf vss vss vdd vdd trst_buf sky130_fd_sc_hd__inv_2
xtclbuf tclk     vss vss vdd vdd tclk_buf  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias vdd vss pd_buf pdb_buf rst_buf ib_gm1 ib_gm2 ib_gm4 ib_gm3 ib_cmfb_a ib_cmfb_b
+ ib_tune ib_tune_cmfb tune_buf tuneb_buf thesk_bias

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------
* The feedback inputs are crossed (outn on inbp) for the negative loop sign.
xinta vdd vss inp inn outn outp v1p v1n vcm cm_a cm_a
+ ib_gm1 ib_gm2 ib_cmfb_a pd_buf pdb_buf rst_buf rstb_buf t0_buf t1_buf t2_buf t3_buf
+ thesk_integ_a
xintb vdd vss v1p v1n outn outp outp outn vcm cm_b cm_b
+ ib_gm4 ib_gm3 ib_cmfb_b pd_buf pdb_buf rst_buf rstb_buf t0_buf t1_buf t2_buf t3_buf
+ thesk_integ_b

* ----------------------------------------------------------------------------
* Tuner, a replica of V1
* ----------------------------------------------------------------------------
xtune vdd vss vcm ib_tune ib_tune_cmfb tune_buf tuneb_buf trst_buf trstb_buf tclk_buf
+ t0_buf t1_buf t2_buf t3_buf fast thesk_tune

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Routing between the drawn blocks and out to the pins, from a floor plan
* with the two integrators side by side; bias lines run the macro's width.
* The integrators come extracted with their own wiring, so only the parts
* of these nets outside them are estimated here: each bias line keeps the
* half that runs from the bias cell to its integrator's edge.
cw_v1p   v1p       vss 60f
cw_v1n   v1n       vss 60f
cw_outp  outp      vss 80f
cw_outn  outn      vss 80f
cw_inp   inp       vss 30f
cw_inn   inn       vss 30f
cw_cma   cm_a      vss 20f
cw_cmb   cm_b      vss 20f
cw_ib1   ib_gm1    vss 20f
cw_ib2   ib_gm2    vss 20f
cw_ib4   ib_gm4    vss 20f
cw_ib3   ib_gm3    vss 20f
cw_ibca  ib_cmfb_a vss 20f
cw_ibcb  ib_cmfb_b vss 20f
cw_ibt   ib_tune   vss 20f
cw_ibtc  ib_tune_cmfb vss 20f

.ends thesk_core
