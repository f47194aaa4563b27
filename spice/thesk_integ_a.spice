* ============================================================================
* thesk_integ_a.spice          First integrator: gm1, gm2, CMFB A
* ============================================================================
* Input a drives gm1 and input b drives gm2; the level above crosses the
* filter output onto input b, so gm2 closes the loop with a negative sign.
* cmo and cmc leave on separate ports, so that the common-mode loop can be
* broken at a port for its loop-gain testbench.

.subckt thesk_integ_a vdd vss inap inan inbp inbn outp outn vcm cmo cmc
+ ib1 ib2 ibc pd pdb rst rstb t0 t1 t2 t3

* transconductors
xgm1  vdd vss inap inan outp outn cmc ib1 pd pdb thesk_gm
xgm2  vdd vss inbp inbn outp outn cmc ib2 pd pdb thesk_gm

* common mode
xcmfb vdd vss outp outn vcm cmo ibc pd pdb thesk_cmfb

* capacitor banks, 20 pF a side at code 6
xcapp outp vss t0 t1 t2 t3 thesk_capbank
xcapn outn vss t0 t1 t2 t3 thesk_capbank

* reset to vcm
xrst  outp outn vcm rst rstb pd vdd vss thesk_reset

.ends thesk_integ_a
