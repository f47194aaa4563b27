* ============================================================================
* thesk_integ_b.spice          Second integrator: gm4, damping gm3, CMFB B
* ============================================================================
* Input a drives gm4 from the first integrator; input b drives the damping
* cell gm3, crossed over from this integrator's own output by the level above.

.subckt thesk_integ_b vdd vss inap inan inbp inbn outp outn vcm cmo cmc
+ ib1 ib2 ibc pd pdb rst rstb t0 t1 t2 t3

* transconductors
xgm4  vdd vss inap inan outp outn cmc ib1 pd pdb thesk_gm
xgm3  vdd vss inbp inbn outp outn cmc ib2 pd pdb thesk_gm_q

* common mode
xcmfb vdd vss outp outn vcm cmo ibc pd pdb thesk_cmfb

* capacitor banks, 20 pF a side at code 6
xcapp outp vss t0 t1 t2 t3 thesk_capbank
xcapn outn vss t0 t1 t2 t3 thesk_capbank

* reset to vcm
xrst  outp outn vcm rst rstb pd vdd vss thesk_reset

.ends thesk_integ_b
