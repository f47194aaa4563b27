==================
Thesk design notes
==================

1 Failures met while building
=============================

Each entry gives what failed, its cause and the fix. Figures before a fix are from scratch ngspice runs at tt, 27 C and 1.8 V, which are not kept in the project, and each entry says what was run. Figures after a fix come from the project's benches at tt.

1.1 Transconductance 14 % low
-----------------------------

In an AC run of the cell alone, the first ``thesk_gm`` with 7 x 18.9 kOhm of degeneration gave 10.8 uS instead of 12.57 uS. The pair's well is at VDD, so the source moves against a fixed body, and the body transconductance adds about 20 % to the effective degeneration. The units were shortened to 15.6 kOhm (res_high_po W=1 L=47), giving 12.62 uS, and ``thesk_gm_q`` gives 17.65 uS.

1.2 Passband gain error from output resistance
----------------------------------------------

The first filter, run with an ideal bias, had -0.33 dB of passband gain, because each cell's output resistance was 8.5 MOhm and the finite gain of the first integrator appears directly in the DC gain. The input pair moved from L=2 to L=4 at the same W/L, which raised the cell's output resistance to 10.4 MOhm in a run of the cell alone. The gain in the tt run of the ``tone`` bench is now -0.25 dB. The budget's 20 MOhm a cell is not reached, and the hot corners miss the gain row (see ``signoff/pending``).

1.3 Input noise with loads in moderate inversion
------------------------------------------------

With the load stacks at 0.17 V saturation voltage, the filter's input noise was 73 uVrms with an ideal bias, and the load thermal noise led the split. The load W/L was halved to reach 0.24 V, keeping 480 um2 a side, and the noise fell to 64.4 uVrms with the ideal bias (64.9 uVrms with the real bias in the tt run of the ``noise`` bench).

1.4 Tone amplitude doubled in the testbench
-------------------------------------------

The first tone bench drove 0.4 V peak differential, twice the specified 400 mVpp, and a run with an ideal bias showed -45 dBc with a 27 mV ripple on the output common mode. The source amplitude was corrected to 0.2 V peak, and THD is -57.9 dBc in the tt run of the ``tone`` bench.

1.5 Cutoff 8 % high at code 3
-----------------------------

With a 12 pF fixed part, the trim search of the ``ac`` bench at tt gave 108.3 kHz at code 3. From the spacing of the codes, the rest of each node (pair gates, CMFB inputs, switches and wiring) adds 0.65 pF. The fixed units were enlarged to 1.13 pF each (13.5 pF), and code 3 gives 100.1 kHz.

1.6 Offset deck read a vector of an earlier plot
------------------------------------------------

The offset deck referred to the first operating point's vector after a second ``op``, which ngspice keeps in another plot, so every mismatch sample failed. The vector is now named with its plot (``op1.out_zero``).

1.7 RST low at the operating point
----------------------------------

Verilator starts its registers at zero and d_cosim sends nothing before the first event, so a stand-alone run of the sequencer's deck had RST at 0 V at the operating point while PD was high. The wrapper now brings RST out inverted and the SPICE side inverts it back, so the operating point has RST high and READY low.

1.8 Bias did not start on a slow ramp with PD low
-------------------------------------------------

With a 1 ms supply ramp and PD held low, the bias stayed off at every corner, because the start-up node was only precharged while PD was high. A 27 fF MIM from VDD to that node now kicks it during the ramp.

1.9 False start-up current with trapezoidal integration
-------------------------------------------------------

A stand-alone transient of the bias showed about 0.8 uA in its start-up path, decaying over tens of microseconds, which vanished with Gear integration. It is below 1 % of the supply current and cannot change the verdict of the supply row, so the benches keep ngspice's default method.

2 Failures met closing the corners
==================================

Figures in this section come from ``signoff sim signoff/thesk.toml BENCH --corner C`` on the schematic unless an entry names a scratch run. Scratch runs are copies of the benches' decks with one change, and they are not kept in the project.

2.1 Load stacks out of room at hot corners
------------------------------------------

Idle operating points of the first cut in the filter gave the OUT loads 0.037 V above saturation at ff_hot, the gm4 tails -0.004 V at ss_cold and 0.055 V at ss_hot, and the CMFB sense pairs 0.06 to 0.07 V of drain-source voltage at ff_hot. The ``gmcell`` bench on the first-cut netlists gave 8.37 MOhm per side at tt and 2.07 MOhm at ff_hot. The stacked long loads needed 0.52 V at ff_hot. The loads became single fingers on res_high_po source resistors with an NMOS cascode above them, the tails moved to 0.13 V saturation voltage, and the CMFB got degenerated diodes. In the CI run whose table is in the README, gain is within 0.105 dB and THD at most -56.4 dBc at every corner.

2.2 Source degeneration alone left the output resistance low
-------------------------------------------------------------

Resistor-degenerated loads without a cascode gave 7.5 MOhm at tt and 5.6 MOhm at ff_hot in a scratch ``gmcell`` run. The kit's nfet output conductance stops falling with L beyond about 8 um (2.1e-7 S at 3.8 uA for both L=8 and L=16), so longer fingers could not help. The cascode brought the unit cell to 20.7 MOhm per side at ff_hot and 27.5 MOhm at tt.

2.3 Systematic common-mode error from unequal fingers
-----------------------------------------------------

The reworked CMFB first held V1 and OUT 6 to 9 mV high. Its reference diode used one 16 um finger while the tails used 8 um fingers, so the mirror ratio was 2.06 instead of 2. Every device of the mirror now has 8 um fingers, and the ``cmfb`` bench gives at most 3.4 mV of error at the five corners of the CI run whose table is in the README.

2.4 Long input pair squeezed the tails at ss_cold
-------------------------------------------------

An input pair of W=80 L=8 gave -47 dBc at ss_cold, because its larger gate-source voltage left the tails too little room, and Q rose to 0.769. The pair is W=120 L=6.

2.5 Low common-mode loop gain of the second integrator
------------------------------------------------------

Loop B of the ``cmfb`` bench had 40.5 dB at ss_cold, at the edge of its 40 dB row. gm3 takes its inputs from OUT, and its tails near triode load OUT in common mode: with gm3's inputs held at vcm in a scratch run, the gain rose to 72.0 dB. The damping cell's mirrors got twice the W/L, which gives 42.8 dB.

2.6 Start-up transient stalled at ss_hot
----------------------------------------

The ``startup`` bench at ss_hot took 16 minutes instead of about 20 s. The time step collapsed while VDD was below 0.1 V, and swapping cells between the old and new netlists pinned it on the CMFB diodes at L of 7.9 um or more with their source resistors. The diodes are L=6, and the bench runs in about 23 s.

2.7 Larger mirror gates slowed the tail line
--------------------------------------------

The damping cell's mirrors at L=4 doubled the gate area on ib_gm3, and the bias start-up at ss_cold rose to 5.09 us. L=3 mirrors gave 4.10 us with the first-cut bias.

2.8 Wake-up current into VCM
----------------------------

A scratch transient of the ``startup`` deck at ss_cold on the first cut showed the load gate line rising about 2 us after the tails, charged only by 1.75 uA. The surplus tail current flowed through the reset switches into VCM, which peaked at 0.711 V behind the bench's 10 kOhm, and the tails settled only after RST fell (6.05 us). The switches to vcm became weak lvt devices (W=0.42 L=8) with charge dummies and a retimed rstb, so the CMFB holds the common mode during RST, and the bias got a start-up that senses the loop continuously.

2.9 Load-line comparator undecided at steady state
--------------------------------------------------

A first load-line boost compared the diode current against 95 % of the line current. In a scratch steady-state run its output sat at 1.3 to 1.43 V at tt, ss_cold and ff_cold, and at ff_cold its follower held the load gate 1.8 mV high. The margin was too small and the replica PMOS entered triode. The comparison moved to half the line current.

2.10 VCM step at a fast, hot, low-supply crossing
-------------------------------------------------

With L=4 switches to vcm, a scratch wake-up at ff, 125 C and 1.62 V moved VCM by 9.2 mV. L=8 switches gave 5.3 mV.

2.11 Rejected wake-up circuits
------------------------------

Scratch runs rejected these: long NMOS and PMOS switches to vcm (a -125 mV glitch at the fall of RST from channel charge), a PMOS boost switch driven through an inverter (stuck on, tails settled after 18 to 19 us), a native NMOS follower (a limit cycle with the gate about 3 % high), large slew sinks on the bias line (vbo slowed to 4.97 us), and a slew on the CMFB lines (a 12.5 mV VCM spike at PD release at ff_hot through the CMFB's reference gates).

2.12 Tail line in a limit cycle after the two reworks met
--------------------------------------------------------

Once the reworked transconductors and the wake-up circuits were merged, the ``startup`` bench gave 40 us at every corner. A scratch copy of its deck at tt showed the gm3 tail line in a limit cycle (ib_gm3 between 0.556 and 0.640 V, the gm3 tails between 7.7 and 16.7 uA). The slew replicas in the bias cell still copied the first cut's mirrors, which made them 1/32 of the new damping-cell mirror, so the replica never reached its trip point and the slew sink kept switching. On the unit cells' lines the replica was 1/8, and the tails overshot to 8.3 uA against 5.3 uA. Every replica is now a quarter of its cell's mirror, and the worst start-up is 3.38 us at ss_cold in the CI run whose table is in the README.

2.13 Late load gate line moved VCM again
----------------------------------------

After the merge the ``startup`` bench moved VCM by 19 to 39 mV. The new load gate line carries about 5 pF and is charged only at the line current, so it was at 0.72 V against 0.79 V 1 us after release while the tails already ran, and the surplus current reached the pin. A boost device charges the line until it is 0.13 to 0.14 V short of its value, switched off by a comparison of 1/8 of the mirror current against 1/16 of the diode's. In steady state the comparison node sits at 0.022 to 0.044 V at every corner, so the boost stays off.

2.14 VCM spike from the CMFB tail nodes
---------------------------------------

The boost left 11 to 16 mV, a 20 ns spike when the CMFB tails turn on. In power-down the CMFB tail nodes float, and the falling bias line pulls them to -0.85 V at ff_hot. When the tails conduct the nodes jump to 1.1 to 1.3 V, and the reference pair couples 14 fC (tt) to 21 fC (ff_hot) into the pin. A pull-up of those nodes to vdd in power-down was tried in a scratch run and rejected, because the pair then conducts into the clamped cmo and VCM moved by 137 to 170 mV. The spike is absorbed in the reset cell instead, by switches to vcm at L=16 and 2.5 pF of MIM decoupling on vcm, which gives at most 7.0 mV at every corner in the CI run whose table is in the README, with the extracted first integrator and the supply-dip case. Its cause in the CMFB stays as it is.

2.15 Common-mode loop of the first integrator reversed at one crossing
-----------------------------------------------------------------------

The crossings run gave loop A of the ``cmfb`` bench -83.9 dB with -148 deg at 10 Hz at ss transistors with low passives, 1.62 V and -40 C, and loop B 37.4 dB, while V1 held within 5.1 mV of vcm. Low resistors raise every bias current by about 40 % there, so the tails of the transconductors lose their headroom (gm/gds of the gm2 tail from 101 to 35) and pass input common mode to their outputs. That closes a positive common-mode path from V1 through the second integrator and gm2 back to V1, with a gain of about 1.11 while loop A is open, so loop A has a right-half-plane pole and the closed loop is stable. Scratch runs confirmed it: breaking that path at DC turned loop A to +66.1 dB. The CMFB's sense and reference pairs went from W=8 to W=24, which gives +78.1 dB for loop A and 41.5 dB for loop B at that crossing. The path itself stays, because its cause is the tails' headroom at that crossing, and the smallest phase margin over the crossings is 57.2 deg.

2.16 Sequencer gates lost counts in the supply decks
---------------------------------------------------

With the flow's synthesised sequencer as kit cells in the supply deck, READY rose at 24.75 us instead of 22.75 us, four clock cycles late, while the same gate netlist counted correctly in an Icarus run with the kit's Verilog models. Scratch ngspice runs of the gates alone, behind their kit buffers and with the deck's clock and PD sources, showed the counter missing, repeating or doubling counts, and a flip-flop output changed state while its clock and reset were still. The result depended on the solver's tolerances rather than settling. At tt, ``reltol`` at 1e-3 and 3e-4 failed, and so did Gear integration and ``trtol=1`` at 1e-3, and 1e-4 and 1e-5 counted exactly. At ff_hot, 1e-4 failed as well and so did ``chgtol`` at 1e-16 and 1e-17, while 1e-5 counted exactly with either integration method. The kit's cell netlists carry no junction areas, so the latch nodes of the flip-flops hold almost no charge, and a loosely converged time point can settle a latch in the wrong state. The supply and power-down decks now set ``reltol=1e-5``, and the supply deck prints when RST falls and READY rises, at 6.75 us and 22.75 us both at tt and at ff_hot, as with the co-simulated sequencer. The tighter tolerance makes the supply bench take 424 s at tt instead of 78 s. The other benches keep the co-simulated sequencer and the default tolerance.

3 Failures met drawing the first integrator
===========================================

3.1 Empty device cells
----------------------

The first GDS held empty devices. A helper procedure of the layout script was named ``snap``, which Magic's device generator also calls, and the generator failed with "wrong # args". The procedure is ``on_grid``.

3.2 Devices placed at the origin
--------------------------------

The generator reused stale ``.mag`` cells in the layout folder and could not name its instances ("Couldn't find a cell use named d7"). The script deletes the old cells first.

3.3 Via enclosure, well and latch-up rules
------------------------------------------

The first DRC run of the transconductor had 153 via.5a, 1901 via.5a-via.4a and 1896 via2.4a errors. Metal 1 and metal 2 landing pads around the vias cleared them. An nwell.4 error came from the well stretched over the spines far from any tap, so the well is limited to the device rows. LU.2 and LU.3 (diffusion more than 15 um from a tap) needed a tap strip along each row.

3.4 Bank spacing
----------------

The banks had 48 capm.2b and 436 capm.11 errors. MIM units sat 0.6 um apart and tracks came within 0.8 um of the plates. The units are 2 um apart, with a longer bottom-plate tab and clearance above and below each row. The unused lower gate contact of the L=0.15 switches broke the metal 1 area rule (m1.6) and is padded, and metal 2 via pads cleared m2.5.

3.5 Shorts from closed-up fingers
---------------------------------

The p-channel well margin was taken as 0.36 um instead of 0.18 um, so neighbouring diffusions overlapped, and LVS reported vdd shorted to outp and other nets. The margin is corrected.

3.6 Block row judged on the schematic
-------------------------------------

The ``integ_a`` bench first used the real bias cell, and signoff judged its row as met on the schematic, because thesk_bias has no layout. The bench now sinks the bias cell's nominal 2.5 uA outputs, so its row judges the drawn block alone.

3.7 Latch-up distance of the wider pair fingers
-----------------------------------------------

After the transconductors were reworked, the first DRC run of the integrator gave 14 LU.3 errors ("P-diff distance to N-tap must be < 15.0um"). The pair's 15 um fingers put the far end of their diffusion more than 15 um from the tap strip above the row. A second tap strip is drawn below every p-channel row whose fingers are wider than 12 um.

3.8 Decoupling capacitor larger than the generator draws
--------------------------------------------------------

The first vcm decoupling capacitor of the reset cell was one 35 x 35 um MIM. Magic's generator draws a MIM capacitor at most 30 um a side, so LVS compared 1225 um2 in the schematic with 900 um2 in the layout. The capacitor is two 25 x 25 um units.

3.9 Start-up bench probed devices that the extraction renames
-------------------------------------------------------------

With the drawn integrator in the filter, every run of the start-up deck gave no value, because the deck named the tails of gm1, gm2 and CMFB A by their schematic instances, which the flat extraction renumbers and splits into fingers. The start-up bench is now a Tcl command bench that finds each tail's fingers by their drain and source nets in the netlist that runs and sums their currents.


4 Failures met drawing the second integrator and the bias
=========================================================

4.1 RST's edge reached the first transconductor's tail
------------------------------------------------------

With the second integrator and the bias extracted as well, ``signoff sim`` of the ``startup`` bench at tt on commit 6748802 gave 6.248 us for ``bias_startup`` against a limit of 5 us, from gm1's two tails only, in both wake-ups. A run of the same deck that wrote gm1's tail current showed it within 0.03 % of final by 5.5 us after the release and then 3.8 % low when RST fell, back within 1 % 0.25 us later. In the first integrator's port channel the hand-set track order of section 1 laid ``rstb`` beside ``ib1``, the gate line of gm1's tail mirror, so RST's edge coupled into the tail. VDD now runs between the switched lines and the bias lines in both integrators, and the same bench gives 1.864 us at tt (commit 6e5bacf).

4.2 Integrator nodes not held at VCM in power-down
--------------------------------------------------

With the second integrator and the bias extracted, ``signoff sim`` of the ``startup`` bench at ff_cold on commit 6e5bacf gave 12.51 mV for ``vcm_wakeup`` against a limit of 10 mV, in the first wake-up only; the second, after 5 us of power-down from a running filter, gave 4.10 mV. A run of the same deck that wrote the node voltages showed both integrator nodes climbing with the supply ramp, to 0.905 V at OUT and 0.741 V at V1 when VDD was up, and still at 0.895 V and 0.742 V when PD was released 5 us later. The only path to VCM in power-down was the two weak PMOS switches, W/L 0.42/16 with their wells at VDD, which barely conduct with a source near 0.6 V, so after release the CMFB pulled the nodes down and their charge left through the VCM pin. Two NMOS switches on PD (W/L 0.42/0.5) now hold the nodes at VCM in power-down, and open at its release, before the weak switches take over for the rest of RST. In the same bench, on a working tree of commit 6e5bacf with the hold switches added and nothing else (not committed as such), ff_cold gives 4.40 mV for the first wake-up, tt 4.08 mV, ss_hot 5.42 mV and ff_hot 9.99 mV.

4.3 Clamped CMFB tail nodes raised the VCM step
-----------------------------------------------

The CMFB tail nodes are now clamped in power-down: two PMOS devices on pdb hold the nodes between the stacked tail devices at VDD, and two NMOS devices on pd pull the pair sources to VSS, which leaves no path for current in power-down. With them alone, and the hold switches of section 4.2 in place, the ``startup`` bench (``signoff sim``, on working trees of commit 6e5bacf that were not committed as such, as for each attempt below) gave 12.69 mV for ``vcm_wakeup`` at ff_hot against 9.99 mV with the nodes floating, and 6.02 mV against 4.08 mV at tt. Runs of the same deck that wrote the node voltages show why: floating, the pair sources rest at 0.69 V (ff_hot) to 0.93 V (tt) and jump by 0.43 to 0.66 V from where the falling bias line leaves them when the tails conduct; clamped, they rest at 0 V and jump by 1.4 V, and the reference pairs couple that larger step into the pin. A second attempt moved the VCM track of each integrator away from the CMFB output track, which coupled 40 fF into VCM in each extraction, with a VDD track between them: 12.42 mV at ff_hot. The third attempt doubled the VCM decoupling of each reset cell to 5 pF (four 1.25 pF MIM units), which spreads the charge before it reaches the pin; it is commit e7a8088: 8.79 mV at ff_hot, 4.07 mV at tt, 3.88 mV at ff_cold, 4.41 mV at ss_cold and 4.92 mV at ss_hot in the same bench. The peak at ff_hot is now the slower rise of both integrator nodes while the CMFB output comes up, about 7.7 mV, on which the turn-on step still rides. The reset cell therefore still absorbs the tails' turn-on step, with twice the capacitance, and the nodes no longer rest at a level that depends on how long the part was powered down.

4.4 Integrator bench without the next stage
-------------------------------------------

At code 6 the first integrator's own bench gave 126.9 kHz for ``unity_gain`` at ff_hot against a limit of 125 kHz, in a run of ``signoff/thesk_integ_a.toml`` before commit 28b6afe. Its node was loaded only by the bench, while in the filter it also drives the input pair of gm4 and the wiring to it. The bench now loads the node with a second copy of the block whose outputs are held at the common mode, as the next integrator loads it, and gives 116.9 kHz at ff_hot (commit 28b6afe, and the same in the CI run of commit 2814220).

4.5 Empty block from a missing load
-----------------------------------

The first GDS of the second integrator held an empty top cell, because its script placed the blocks without first loading the top cell. Each level script now loads its cell before it places the blocks, and the Makefile removes the old GDS before Magic runs, so a script that stops early leaves no GDS behind.

4.6 Wiring across the degeneration raised the stopband
------------------------------------------------------

A crossings run on commit 741d39c, stopped before its end, gave -74.79 dB for ``stopband`` at ss_cold, against a limit of -75 dB, and ``signoff sim`` of the ``ac`` bench at ss_cold on commit e7a8088 gave the same; with ``--schematic`` it gives -80.13 dB. The response is highest at 10 MHz, where it still falls, so it is no flat floor but the filter's roll-off, lifted by about 5 dB. Copies of the bench's deck with capacitors of the extraction removed found the cause: without the capacitors between inputs and outputs it stayed at -74.75 dB, without the 230 fF between the two source nodes of the four transconductors it fell to -77.87 dB, and without every capacitor on those source nodes to -80.01 dB, the schematic's figure. The shared procedures ordered the tracks of every channel and the spines of a block by net name, so ``src_n`` and ``src_p`` ran side by side wherever both ran, and that capacitance bridges the degeneration at high frequency. A block script may now rank nets, and the integrators give the two source nodes the first and the last track of every channel and the outermost spines. The ``ac`` bench then gives -76.67 dB at ss_cold, -78.45 dB at ss_hot and -78.82 dB at tt (commit 6207e67, and the same in the CI run of commit 2814220).

5 Failures met building the automatic tuning
============================================

5.1 Sequencer placement over full
---------------------------------

With the successive approximation added, the synthesised sequencer grew from 465 um2 to 1295 um2, half of it the 26 flip-flops, and the flow's global placement stopped with ``GPL-0301 Utilization 100.459 % exceeds 100%`` in ``signoff sim`` of the ``sequencer_flow`` bench. The die grew from 60 um to 80 um square and the core from 40 um to 60 um square, and the flow then routes with no violation.

5.2 Derate measured on a path from an input port
------------------------------------------------

The worst setup path of the new sequencer starts at FAST, whose input delay of half a period is not scaled by the on-chip-variation derate, so the derate measured over the whole path read 0.013 % against the 5 % set in the SDC. The bench now measures it on the worst setup and hold paths launched by a register, and reads 5.000 % (4.99989 % at the slow corner, the rest being the derated slews' effect on the next arcs); the slacks are still those of the worst paths of all.

5.3 Testbench waits one edge late
---------------------------------

The sequencer testbench waited for N edges with a loop over ``@(posedge clk)``, which overshot by one edge when the wait began on an edge, so its case of PD asserted one cycle before the terminal count asserted it in the last cycle. The waits now count edges from a mark (``wait (edges - mark >= N)``), and every case asserts PD where its name says.

5.4 Model output limit too soft at ff_hot
-----------------------------------------

The first output limit of the model was fitted through the transistors' outputs for 0.6 V and 1.2 V differential DC inputs. At ff_hot the transistors bend early and softly, the fit gave a knee sharpness of 2.23, and the model's output for the 0.2 V full-scale input sat 3.4 % below the transistors', which would move the model's gain. The knee point moved to 0.5 V and the sharpness is held at 4 or more, so the model now sits 0.08 % from the transistors at 0.2 V and at most 47 mV from them at 0.7 V (DC sweeps of the filter at the five corners, not kept).

5.5 Flow skipped its floorplan under a parallel make
----------------------------------------------------

``make -j4`` stopped in the stock flow with ``No rule to make target .../2_1_floorplan.sdc``, because the flow's own make inherited the parallel job server and raced its floorplan step. The flow is now called with ``-j1``, and ``make all -j4`` builds the routed gates in 64 s.

5.6 Supply decks half an hour long with the routed gates
--------------------------------------------------------

With the gates of the flow's routed netlist (137 cells, among them 26 flip-flops and 12 clock-delay buffers for hold) in place of the synthesised ones, the supply deck at reltol 1e-5 took 34 minutes at tt in ``signoff sim`` (102.41 uA), where the earlier deck took about 7, and a copy cut to 30 us still took 17 minutes; the power-down deck took 13.5 minutes. The CI budget has no room for either. The supply and power-down benches now take the current in two runs: the macro with the co-simulated sequencer off its supply at the default tolerance, and the routed gates with their kit buffers alone at reltol 1e-5, loaded by the core's control inputs. The gates count through the wake-up on a 20 MHz clock and are then clocked at 2 MHz, and their current is averaged over three periods of the 2 MHz clock. At tt the sum is 102.4 uA (101.5 uA and 0.94 uA), the same as the single deck at reltol 1e-5, and the power-down current at ff_hot is 1.48 uA (0.04 uA and 1.44 uA).

5.7 Routed gates lose counts at looser tolerances
-------------------------------------------------

Alone, without the analog core beside them, the routed gates still lost counts: in a 60 us run at tt at ngspice's default tolerance READY never rose, and in 30 us runs at reltol 1e-4 READY rose at 24.25 us, at 24.75 us with the gear method, and never with a 1 fF shunt on every node, against 22.75 us at reltol 1e-5 and in the co-simulated RTL. A 25 us run at reltol 1e-4 had counted right, so that tolerance is not safe either. The gates' run therefore uses reltol 1e-5, and the bench fails unless RST falls on the 12th and READY rises on the 44th clock edge after PD's release, so a lost count cannot pass unseen.

5.8 Tuner enabled with its first trial
--------------------------------------

With the tuner enabled on the first trial's first edge, the replica's gm line took about 1.5 us to come down from VDD on a plain sink, the first trial integrated on a replica at a fraction of its Gm and always cleared the top bit, and the tuner bench tuned ff_hot to 119.5 kHz and ff_cold to 130.8 kHz. The sequencer now enables the tuner on the first counted edge, eight cycles before the first trial, and ib6 has the slew boost of the transconductors' lines: 100.3 kHz at ff_hot and 98.15 kHz at ff_cold in the tune bench.

5.9 VCM moved by the wake-up with AUTO high
-------------------------------------------

The tuner's string centre, its replica's reset switches and its CMFB reference sat on VCM. Alone, with VCM behind 10 kOhm, the tuner moved VCM by up to 11.5 mV at turn-on and 7.5 mV at turn-off at ff_hot (tuner bench), and the tune bench's wake-up gave 14.29 mV at ff_cold and 11.22 mV at ss_hot. Three attempts followed, each a ``signoff sim`` of the tuner bench at ff_hot: the string's centre reached VCM through 93 kOhm with 5 pF at the centre (5.29 mV at turn-on, 7.90 mV at turn-off); the replica's reset and CMFB reference moved to the same centre (4.31 and 1.49 mV); and the resistor grew to about 280 kOhm (1.99 and 0.43 mV). The tune bench still gave 12.76 mV at ff_hot, 12.23 mV of it between the release and the tuner's enable: the banks follow the sequencer's code with AUTO high, which rested at 0, and the same deck with AUTO low, at code 6, gave 8.68 mV. The code now rests at 8, the first trial's value, and the tune bench gives 2.18 to 8.27 mV at the five corners (ff_hot the worst).

5.10 Comparator and reference of the tuner
------------------------------------------

The first comparator shared one clocked tail between its two input pairs, and 5 mV of common-mode error moved its threshold by 6.6 mV; separate tails for the pairs bring that to at most 0.08 mV per mV. Switched tails discharged during reset and the comparator never decided, so the tails are always on while the tuner is enabled. Without clamps on the pair outputs, the pairs' channels kicked the references to 0.867 and 0.658 V against 0.738 and 0.463 V at DC; clamps of W/L 1/1 hold them. Minimum-length logic in the comparator leaked 0.84 uA with the tuner off at ff_hot, and L = 0.5 um brings the off current to a few nA. The reset switch's I R left the replica node about 5 % into its ramp at ss_cold, and a W = 10 um NMOS across the node brings that to 0.1 %. With k = 24/19 the decisions aimed 3.4 to 6.6 % above CLK/20, because each reset pulls the string's taps in by about 9 % and they recover over about 1 us, so the replica integrates a reference 2 % below the one it is compared with; k = 23/19 gives 97.9 to 103.2 kHz. A string at the line's full 2.5 uA settled its taps faster but moved VCM by 21.4 mV at turn-on at ff_hot, so it carries a quarter. Each figure is from scratch decks of the tuner alone at tt unless a corner is named.

5.11 Tuner's bias lines 1 % low
-------------------------------

The first enable switches under the sinks of ib6 and ib7 (W/L 8/0.5) degenerated the sinks, and the bias bench read ib6 at 2.495 uA against 2.52 uA on ib0 at tt and 3.701 against 3.749 uA at ff_hot. At W/L 16/0.5 ib6 reads 2.507 uA at tt and 3.725 uA at ff_hot, 0.5 % low, which moves the replica's Gm by about a third of that.

5.12 Wake-up with AUTO high beyond 25 us
----------------------------------------

With AUTO high the sequencer held RST until the last trial decision on the 34th CLK edge and then counted the same 32 cycles as with AUTO low, so READY rose on the 66th edge. The tune bench released PD half a period before a rising edge and its own row allowed 35 us, so the specification's 25 us was never applied to it. With PD released 5 ns after a rising edge and the row held to 25 us, ``signoff sim`` of the tune bench gave 33.0 us at tt (commit 0b455c1). Even a READY on the first sample inside 1 % would have come near 28 us, because the filter needs about 11 us after RST falls. The replica has a reset and a common-mode loop of its own, so nothing in the tuning needs the filter held. RST now falls on the 12th edge in both modes, the trials run while the integrators settle with the banks following each trial's code, and READY keeps the 44th edge. ``signoff sim`` of the tune bench at the five corners, on the working tree of commit 3b2d578 with the record still 48 us long, gave READY at 22.0 us everywhere, the output within 1 % of final from 14.64 to 18.82 us after the release (ss_hot the latest, read from each run's record), the same codes and cutoffs as before, and a VCM step of at most 8.26 mV.
