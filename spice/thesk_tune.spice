* ============================================================================
* thesk_tune.spice             Cutoff tuner: replica of V1 and its comparator
* ============================================================================

* ----------------------------------------------------------------------------
* Replica of the first integrator's node V1
* ----------------------------------------------------------------------------

.subckt thesk_tune_node vdd vss inp inn outp outn vcm ibg ibc on onb rst rstb
+ t0 t1 t2 t3

xgm    vdd vss inp inn outp outn cmc ibg onb on thesk_gm
xcmfb  vdd vss outp outn vcm cmc ibc onb on thesk_cmfb
xrst   outp outn vcm rst rstb onb vdd vss thesk_reset
xbankp outp vss t0 t1 t2 t3 thesk_tunebank
xbankn outn vss t0 t1 t2 t3 thesk_tunebank

* The cell's current flows through the reset switch, so each trial starts
* from I R, as if integration had begun R C early: 5 % at ss_cold through
* the reset cell's own switch, 0.1 % with this one across it.
xmshort outp rst outn vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Estimated wiring: the drawn V1 carries 2.16 pF a side of wiring and bank
* edges that the schematic cells lack, and the drawn replica must carry as
* much metal. MIM in its place would move 0.25 pF against it over the corners.
cw_outp outp vss 2.16p
cw_outn outn vss 2.16p

.ends thesk_tune_node

* ----------------------------------------------------------------------------
* Tuner
* ----------------------------------------------------------------------------

.subckt thesk_tune vdd vss vcm ibg ibc on onb rst rstb clk t0 t1 t2 t3 fast

xnode vdd vss vrefp vrefn nodep noden centre ibg ibc on onb rst rstb t0 t1 t2 t3
+ thesk_tune_node

* ----------------------------------------------------------------------------
* Reference string, centred on vcm
* ----------------------------------------------------------------------------
* 19 units from vcm to each replica input and 4 more to each comparator
* reference: k = 23/19 = 1.21, not the 1.257 that puts the node at CLK/20.
* Each reset pulls the taps in by about 9 % and they recover over about 1 us,
* so the replica integrates a Vref 2 % below the one it is compared with at
* tt; with 24/19 the decisions aimed 3.4 to 6.6 % above CLK/20. Vref is
* 0.2 V at tt and follows the bias current, 0.16 to 0.25 V over the corners.
xrp1  vrefp kp1   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp2  kp1   kp2   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp3  kp2   kp3   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp4  kp3   refp  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp5  centre vp1   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp6  vp1   vp2   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp7  vp2   vp3   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp8  vp3   vp4   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp9  vp4   vp5   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp10 vp5   vp6   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp11 vp6   vp7   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp12 vp7   vp8   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp13 vp8   vp9   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp14 vp9   vp10  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp15 vp10  vp11  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp16 vp11  vp12  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp17 vp12  vp13  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp18 vp13  vp14  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp19 vp14  vp15  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp20 vp15  vp16  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp21 vp16  vp17  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp22 vp17  vp18  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrp23 vp18  vrefp vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn1  vrefn kn1   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn2  kn1   kn2   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn3  kn2   kn3   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn4  kn3   refn  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn5  centre vn1   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn6  vn1   vn2   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn7  vn2   vn3   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn8  vn3   vn4   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn9  vn4   vn5   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn10 vn5   vn6   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn11 vn6   vn7   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn12 vn7   vn8   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn13 vn8   vn9   vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn14 vn9   vn10  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn15 vn10  vn11  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn16 vn11  vn12  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn17 vn12  vn13  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn18 vn13  vn14  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn19 vn14  vn15  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn20 vn15  vn16  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn21 vn16  vn17  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn22 vn17  vn18  vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1
xrn23 vn18  vrefn vss sky130_fd_pr__res_high_po_1p41 L=30 mult=1 m=1

* String source and sink, a quarter of the replica cell's diode stack on ibg.
* The sink's diode is small, so that the sink follows the source as ibg
* slews at turn-on; their difference flows into vcm.
xmsrc refp  ibg   vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmcpy sinkg ibg   vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmnd  sinkg sinkg vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmnk  refn  sinkg vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmoff sinkg onb   vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* string centre
* The replica's reset and common-mode loop and the string's middle share a
* centre that reaches vcm through about 93 kOhm. Their turn-on and turn-off
* charge lands on the centre's 5 pF and the reset cell's own decoupling, so
* the shared reference sees it filtered. The source's and sink's mismatch
* offsets the centre by a few mV, common to the replica and the comparator.
xriso   centre vcm vss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1
xcmid1  centre vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcmid2  centre vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcmid3  centre vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcmid4  centre vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcmid5  centre vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* reference decoupling
xcrefp1 refp vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcrefp2 refp vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcrefp3 refp vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcrefp4 refp vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcrefn1 refn vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcrefn2 refn vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcrefn3 refn vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcrefn4 refn vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* ----------------------------------------------------------------------------
* Comparator and output
* ----------------------------------------------------------------------------
xcomp vdd vss nodep noden refp refn clk decision decision_n onb thesk_comp
xfast decision vss vss vdd vdd fast sky130_fd_sc_hd__buf_1

.ends thesk_tune
