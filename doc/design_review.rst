=====================
Thesk design review
=====================

1 Scope
=======

The plan was reviewed against the specification before design work started, a second review added three cases later, the drawn first integrator was reviewed before the rest of the core was drawn (section 7), and the plan of the automatic tuning was reviewed before it was built (section 8). Each finding below was worked through the plan with concrete numbers, and the fix went into the plan or the circuit. No limit was eased. The last column names the bench and row that shows the fix, or the pending key that stands for it while the part is not built.

2 Findings of the first review
==============================

The table lists the failing case, its severity, the fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Noise budget built on the input pair, while the tails and loads refer 66 to 97 nV/rtHz each to the input against 13 nV/rtHz from the pair
     - serious
     - Current sources budgeted as the main term and run at the largest saturation voltage the headroom allows (0.24 V in an operating point of thesk_gm at tt)
     - ``noise`` bench, rows noise_typical and noise_slow_hot, with the split in the README
   * - Flicker from loads and tails sized for offset alone (170 um2 loads) gives 58 uVrms on its own
     - serious
     - Loads 480 um2 a side, tails 256 um2; pair sized for offset
     - ``noise`` bench flicker shares, row flicker_corner (stretch)
   * - lvt pair with its well at the sources leaves saturation at ff_hot and full scale
     - serious
     - Pair wells at VDD
     - row thd at ff_hot (pending), crossing run (pending key crossings-outside-ci)
   * - Constant-gm bias current rises 1.5 times at ff_hot and the loads run out of room at the V1 trough
     - serious
     - Load saturation voltage 0.24 V at tt
     - rows thd and function at ff_hot (both pending), crossing run (pending)
   * - Model cutoff ignores the fan-out, CMFB, switch and wiring capacitance at each node
     - serious
     - Bank fixed part set so that the node total is 20 pF at code 3 (13.5 pF fixed; the trim search of the tt ``ac`` run puts the rest of the node at 0.65 pF); the model bench will measure the node totals in place
     - ``ac`` bench at code 3, pending key model-thesk_va and row model_cutoff
   * - A trim search inside a deck that starts with PD high linearises a powered-down filter
     - serious
     - ``tone``, ``ac``, ``noise`` and ``wakeup`` are Tcl command benches whose AC search runs with PD and RST low through kit buffers
     - those four benches at every corner
   * - READY rises before the output settles when gate lines recharge slowly
     - serious
     - Nodes held at vcm through power-down; READY checked against the band (see section 3, case 1)
     - ``wakeup`` bench, rows wakeup and wakeup_settled_at_ready
   * - PD seen only through the synchroniser misses short pulses and a stopped clock
     - serious
     - PD asserts RST and clears READY and the count asynchronously; only its release is synchronised
     - ``wakeup`` bench second release after a 200 ns PD pulse; pending row sequencer_bench
   * - Registers start at random after a supply ramp with PD low
     - serious
     - PD must be high while VDD ramps; every register is reset by PD
     - ``startup`` bench ramp case; pending row sequencer_bench
   * - The CMFB drives about 13 pF of load gates, capping the common-mode loop near 135 kHz
     - serious
     - Loads split into three fixed fingers on a bias line and one finger on cmc
     - ``cmfb`` bench, row cmfb_phase_margin at codes 0 and 7

3 Cases of the second review
============================

The three cases below held for the plan. Each is now covered by a row of the project's own configuration or of the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A wake-up figure taken as the later of READY and the last exit from the 1 % band passes a READY that comes before settling
     - serious
     - wake_us is the time of READY, and the samples outside the 1 % band from READY to the end of each record are counted
     - ``wakeup`` bench, row wakeup and own row wakeup_settled_at_ready
   * - A fourfold fast-start bias current keeps every tail away from its final current past the 5 us start-up limit
     - serious
     - Fast start removed; gate lines sized to charge at the normal current, and the bias start-up path is off once running. The ``rst`` port of ``thesk_bias`` is kept for the fixed port list and is not connected inside
     - ``startup`` bench with the sequencer driving RST and each tail compared with its current long after RST falls, row bias_startup
   * - A trim search at each corner's own temperature hides cutoff drift that a static code cannot correct
     - moderate
     - The code is searched once per process corner at 27 C and 1.8 V and reused at the corner's own supply and temperature
     - ``ac`` bench, row cutoff at every corner

4 Review of the first cut
=========================

The first cut was reviewed by reading its netlists and benches and by rerunning its benches at single corners. Each finding below has a run that shows it and a row or bench that covers the fix.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The NMOS load stacks need 0.52 V at ff_hot against 0.40 V, each cell's output resistance falls to 2.5 MOhm per side, and the gm1 and gm4 tails leave saturation at ss_hot (gain -1.09 dB and THD -37.6 dBc at ff_hot)
     - serious
     - Loads as single fingers on res_high_po source resistors under an NMOS cascode, tails at 0.13 V saturation voltage, noise re-checked with the split
     - rows function and thd at every corner, ``gmcell`` bench and own row gm_output_resistance, ``margins`` bench at ss_cold and ff_hot in the crossings report
   * - The CMFB's sense pairs are in triode at ff_hot, where the common-mode loop gain at 10 Hz is -22 dB and the idle output common mode 0.443 V, while the phase-margin row still passes
     - serious
     - Sense pairs with headroom and degenerated diodes, linear range above the 0.29 V differential swing of V1 at every corner
     - own rows cmfb_loop_gain (at least 40 dB) and cmfb_cm_error (at most 10 mV), both loops, codes 0 and 7, every corner
   * - Wake-up pushes the tails' surplus current into VCM (0.711 V peak behind 10 kOhm) and the load gate line settles last, 6.03 us at ss_cold
     - serious
     - Weak lvt switches to vcm with charge dummies and a retimed rstb, so the CMFB holds the common mode during RST; a start-up that senses the loop continuously; a fast slew of the tail lines
     - row bias_startup, own row vcm_wakeup (at most 10 mV), ``wakeup`` bench
   * - The cmfb bench reads a margin without checking the loop's sign, so a positive-feedback loop can print a large margin, and its rebuilt core lacks the core's wire loads
     - serious
     - Tian's probe at cmo (two AC runs, valid at a diode node), the gain at 10 Hz with its phase near 0 deg as a condition of any margin, phase wrapped into (-180, 180], wire loads read from the core's netlist
     - own rows cmfb_loop_gain and cmfb_cm_error; a run with the sense inputs swapped on a copy failed all three cmfb rows
   * - The sequencer and its kit buffers run on the bench's supply, and the supply and power-down decks hold no sequencer
     - moderate
     - The sequencer, its bridges and buffers on the macro's VDD in every bench that holds it; the supply and power-down decks hold the co-simulated sequencer
     - rows supply_current and powerdown_current
   * - The bias start-up is armed only by PD, so a supply dip with PD low can leave the beta multiplier off
     - moderate
     - The start-up pull-up is driven from the loop's own gate line, so it acts whenever the loop carries no current
     - third case of the ``startup`` bench (VDD to 0.8 V and back with PD low), row bias_startup
   * - The tone bench's comment misstates the record, and the noise-split tests pass a reversed contributor table
     - minor
     - Comment corrected; a test that builds the expected order from the analytic powers
     - test corner-sorted of the noise-split suite, which fails on a reversed or unsorted table

5 Cases found while closing the corners
=======================================

The cases below were found by the runs of this stage and are kept with their coverage.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first cut misses gain and THD at 125 C on every process, not only at ff_hot and ss_hot (tt at 1.8 V and 125 C gave -0.81 dB and -38.2 dBc in the first crossings run)
     - serious
     - The load and tail rework of section 4 above
     - ``make crossings`` and its report of the crossings
   * - A load-line boost and tail-line replicas ratioed to the first cut's mirrors stop the tails from settling once the mirrors are resized (bias start-up 40 us and VCM moved by up to 39 mV after the two reworks were merged)
     - serious
     - Replicas at a quarter of the new mirrors, a boost of the load gate line that stops short of its value, and 2.5 pF of decoupling with L=16 switches in the reset cell against the CMFB's turn-on spike, whose cause (the CMFB tail nodes float in power-down) is not removed
     - row bias_startup and own row vcm_wakeup at every corner
   * - At ss transistors with low passives, 1.62 V and -40 C the tails lose headroom and a positive common-mode path through the second integrator reverses loop A of the common-mode feedback (-83.9 dB at 10 Hz)
     - serious
     - Wider CMFB sense and reference pairs outweigh the path (+78.1 dB); the tails' headroom at that crossing is not changed
     - ``make crossings``, cmfb rows at every crossing in the crossings report
   * - The drawn integrator adds about 1.75 pF of wiring to each of its nodes, so its unity-gain frequency falls by about 8.6 % from the schematic
     - moderate
     - The trim search absorbs it; every bench of the filter simulates the extracted integrator
     - rows cutoff and q with the extracted thesk_integ_a, row unity_gain of the drawn block

6 Cases found with the model, the sequencer's checks and the planted faults
===========================================================================

The cases below were found while the model, the sequencer's benches and flow and the planted faults were built, and are kept with their coverage.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the flow's gates in the supply deck, the kit's flip-flops lost or repeated counts at the default solver tolerance, and READY rose four cycles late (24.75 us after the start instead of 22.75 us, in ``signoff sim`` of the supply bench at tt), so the running current would have been taken in a wrong state
     - serious
     - The supply and power-down decks run at ``reltol=1e-5`` and print when RST falls and READY rises (the design notes, section 2.16)
     - rows supply_current and powerdown_current
   * - Once the sequencer's flip-flops are counted, with the clock running during power-down, the power-down current at ff_hot rises from 0.159 uA to 0.538 uA (``signoff sim`` of the powerdown bench), as finding 5 of section 4 foresaw
     - minor
     - None needed, the row's limit is 5 uA
     - row powerdown_current
   * - The planted swap of the CMFB inputs reaches only CMFB B, because the drawn first integrator is simulated from its layout, which a schematic patch leaves alone
     - minor
     - None needed. Loop B's reversed sign drags loop A with it and the cmfb rows fail at every corner, and a swap drawn in the layout would fail LVS of the drawn block
     - faults cmfb_sense_swapped_margin and cmfb_sense_swapped_gain
   * - The model's input noise is white plus flicker fitted at 1 kHz and 50 kHz, so it misses the rise of the transistors' input density towards the band edge and reads 4 to 5 % low (``signoff sim`` of the model bench at tt, ss_hot and ff_cold)
     - minor
     - None. The own row model_noise holds the error to 10 %
     - own row model_noise at every corner

7 Review of the drawn first integrator, and cases found drawing the rest of the core
=====================================================================================

The first four rows are the findings of the design review's section on the drawn first integrator and the clamp of the CMFB tail nodes that the same step asked for; the rows after them are cases found while the second integrator and the bias were drawn. Figures come from ``signoff sim signoff/thesk.toml BENCH --corner C`` at the commit named, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first integrator's port tracks ran in ``.subckt`` order, so INN ran beside the feedback input tied to OUTN, and the response flattened in the stopband: the largest response from 10 to 100 MHz at tt was -61.02 dB in the ac bench swept to 100 MHz, before the reorder (commit 1db1b0b)
     - serious
     - Port tracks in a hand-set order: no filter input beside an output or a feedback input, each input pair between VSS tracks, the P and N tracks of a pair with the same neighbours; the same in the second integrator. After it the same bench gave -80.02 dB at tt with only the first integrator drawn (commit bd7f2aa), -77.04 dB with all three blocks drawn (commit e7a8088), and -78.82 dB once the source tracks of the transconductors moved apart (commit 6207e67, case below)
     - own row stopband (at most -75 dB) at every corner and at every crossing of ``make crossings``
   * - The drawn wiring used up the 3-bit trim: the search found code 2 at tt and code 0 on the ss process, where code 3 gave 71 kHz at 27 C
     - serious
     - Each bank gains a 1 pF unit (TRIM[3:0]: 1, 2, 4 and 8 pF) and its fixed MIM is sized against the extracted node; the search bisects the 16 codes. It finds code 6 at tt with 6 codes of room, code 12 at ff_hot with 3 and code 2 at ss_hot with 2 (commit e7a8088). The datasheet states the trim at test and the cutoff at code 6 untrimmed per corner
     - rows cutoff and own row trim_room (at least 1 code at each end) at every corner, the ac bench's printed code
   * - The model had no trim pins, no offset spread and no output limit
     - moderate
     - TRIM[3:0] and AUTO are inputs of ``model/thesk.va``, with C1 and C2 per code from a fixed part and a unit measured in place at codes 0 and 15. The offset parameter's sigma is written beside it from 30 fixed-seed mismatch copies of the first integrator (2.775 mV at tt, against 2.69 mV from the offset bench's 30 samples), and the outputs are limited by a smooth function through the transistors' outputs for 0.5 V and 1.2 V differential inputs (580 mV at 1.2 V at tt). Section 8 gives the runs
     - row model_cutoff at codes 0, 6 and 15 and own rows model_q, model_gain and model_noise at every corner; the model bench prints the limit and the offset sigma against the transistors'.
   * - The CMFB tail nodes floated in power-down, at a level set by how long the part had been down, and their turn-on step reached VCM through the reference pairs
     - moderate
     - Tail nodes clamped in power-down (the pair sources to VSS, the nodes between the tail devices to VDD, no path for current). Clamped, the step is larger, so the VCM track is shielded from the CMFB output and each reset cell's VCM decoupling is doubled to 5 pF (the design notes, section 4.3). ``vcm_wakeup`` before the clamp (commit 6e5bacf): 6.47 mV at tt, 2.67 mV at ss_cold, 5.32 mV at ss_hot, 12.51 mV at ff_cold and 9.76 mV at ff_hot; after (commit e7a8088): 4.07, 4.41, 4.92, 3.88 and 8.79 mV. Power-down current at ff_hot: 0.538 uA in the CI run of commit d50dfd4, before the second integrator and the bias were drawn, and 0.541 uA after the clamp (commit 4ad7a01)
     - row bias_startup, own row vcm_wakeup at every corner and crossing, row powerdown_current
   * - The first integrator's own bench drove its node without the next stage's load, and read 126.9 kHz at ff_hot against 125 kHz
     - moderate
     - The bench loads the node with the next stage as the filter does: 116.9 kHz at ff_hot
     - row unity_gain of ``signoff/thesk_integ_a.toml`` at tt, ss_cold and ff_hot
   * - In the first integrator's hand-set track order ``rstb`` ran beside ``ib1``, gm1's tail gate line, so RST's edge pulled gm1's tail current 3.8 % low and ``bias_startup`` read 6.248 us at tt against 5 us (commit 6748802)
     - serious
     - A VDD track between the switched lines and the bias lines in both integrators: 1.864 us at tt (commit 6e5bacf)
     - row bias_startup at every corner and crossing
   * - In power-down only the weak PMOS switches tied the integrator nodes to VCM, and with their wells at VDD they barely conduct near 0.6 V: after the supply ramp the nodes rested 0.14 to 0.3 V high, and the first wake-up moved VCM by 12.51 mV at ff_cold (commit 6e5bacf)
     - serious
     - NMOS switches on PD hold the nodes at VCM in power-down and open at its release (the design notes, section 4.2): 4.40 mV at ff_cold
     - own row vcm_wakeup, whose bench wakes the part straight after the supply ramp and again after a short power-down
   * - The shared procedures laid the tracks and spines of a block in name order, so the two source nodes of every transconductor ran side by side and 230 fF in all bridged the degenerations: the stopband at ss_cold read -74.79 dB against -75 dB extracted and -80.13 dB on the schematic (commit e7a8088)
     - serious
     - A block script ranks nets; the integrators give the source nodes the outer tracks of every channel and the outer spines (the design notes, section 4.6): -76.67 dB at ss_cold (commit 6207e67)
     - own row stopband at every corner and crossing
   * - The bias cell's current into a diode load reads 3.749 uA at ff_hot and 1.78 uA at ss_cold against the 3.75 uA and 1.775 uA at which the gm cells' linear range and headroom are budgeted (configuration runs in the CI run of commit 2814220)
     - minor
     - None. The limits are the budget, and the filter's rows at both corners (thd, function, cmfb) hold with it
     - row bias_current of ``signoff/thesk_bias.toml`` at tt, ss_cold and ff_hot
   * - With the three blocks drawn the CMFB phase margin at ff_cold is 54.2 deg, below the 60 deg design target inside the 45 deg limit (commit e7a8088)
     - minor
     - None; the limit holds with 9 deg to spare
     - row cmfb_phase_margin at every corner and crossing
   * - With the second integrator and the bias drawn, Q reads 0.756 to 0.772 at the five corners, 7 to 9 % above the Butterworth 0.707, where it read 0.728 to 0.740 with only the first integrator drawn (CI runs of commits 2814220 and d50dfd4); its cause is not yet traced
     - minor
     - None in this step; the q row's 15 % window holds at every corner and crossing (at most 0.7728)
     - row q at every corner and crossing, row gm_ratio of ``signoff/thesk_integ_b.toml``

8 Review of the automatic tuning plan, and cases found building it
==================================================================

The plan of the automatic tuning against CLK was reviewed by reading it against the project as built, with its budgets worked by hand, before any of it was built. Its five findings and the cases found while building the tuner, the successive approximation and the model's new inputs are below. The tuner's figures are from ``signoff sim`` of the ``tune`` and ``tuner`` benches at the five corners and of 30 fixed-seed mismatch samples of the ``tuner`` bench at tt, on the working tree of this step.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A decision keeps its bit when the replica is fast, so the successive approximation truncates: one whole step off at worst, 14.3 % at code 0 of a 2 pF bank
     - serious
     - The replica's bank (``thesk_tunebank``) carries the node's switched units with a fixed part half a 1 pF step lighter than V1's load, so the code rounds; the banks have four bits. The tuned cutoff is 97.9 to 103.2 kHz at the five corners
     - own rows auto_cutoff and tuner_cutoff at every corner, the tuned cutoff at every crossing and at CLK 1.8 and 2.2 MHz in ``make crossings``
   * - The replica's own offset moves the decision: 2.5 % sigma at a 100 mV reference, which corner runs without mismatch never show
     - serious
     - Vref is 193 mV at tt (161 to 249 mV over the corners) from one string centred on VCM, and the tuned cutoff is run with mismatch: 30 samples at tt give 93.3 to 105.5 kHz for the mean plus and minus three sigma
     - own statistical row tuner_cutoff_mismatch (mean plus and minus three sigma within 90 to 110 kHz)
   * - A two-input comparator cannot compare a differential node with a differential reference, so the replica's common-mode error would move the decision by 4.8 %
     - serious
     - ``thesk_comp`` compares each side of the node with one side of the reference in two input pairs on tails of their own; its threshold moves at most 0.08 mV per mV of common mode in a scratch deck at tt, and its offset sigma is 2.1 mV over 30 samples, 0.9 % of the reference
     - own rows auto_cutoff, tuner_cutoff and tuner_cutoff_mismatch
   * - The replica had no bias line of its own, and sharing one halves both cells' current
     - serious
     - ``thesk_bias`` gains ib6 and ib7, each opened by a switch under its sink while TUNE is low; ib6 reads 2.507 uA at tt against 2.52 uA on ib0. The tuner's supply current after its last trial is 0.08 to 3.9 nA
     - the bias bench's ib6 and ib7, own row tune_current at every corner
   * - The macro's LVS reference and the supply decks' gates would be the synthesised sequencer, not the routed one
     - serious
     - ``make gates`` runs the stock flow to its final netlist, whose cells include the clock-tree, port and hold buffers, and the supply and power-down benches simulate those gates; the macro's LVS comes with the drawn macro
     - rows supply_current and powerdown_current, whose benches compare the gates' RST and READY with the co-simulated sequencer's
   * - Enabled with its first trial, the replica's gm line was still coming down from VDD, and ff_hot tuned to 119.5 kHz and ff_cold to 130.8 kHz
     - serious
     - The tuner is enabled on the first counted edge, eight cycles before the first trial, and ib6 has the transconductors' slew boost (the design notes, section 5.8)
     - own row auto_cutoff at every corner; the sequencer bench's edge checks of TUNE
   * - The wake-up with AUTO high moved VCM by 14.29 mV at ff_cold and 12.76 mV at ff_hot, from the tuner's charge and from banks that woke up at code 0
     - serious
     - The tuner's string centre, reset and CMFB reference reach VCM through about 280 kOhm with 5 pF at the centre, and the sequencer's code rests at 8 (the design notes, section 5.9): 2.18 to 8.27 mV
     - own row auto_vcm_wakeup (10 mV, as vcm_wakeup) at every corner and crossing
   * - With the routed gates the supply deck at reltol 1e-5 took 34 minutes at tt, and alone the gates lost counts at the default tolerance and at reltol 1e-4
     - moderate
     - The supply and power-down benches take the macro with the co-simulated sequencer and the routed gates alone at reltol 1e-5, added; the gates count the wake-up on a 20 MHz clock, and the bench fails unless they switch RST and READY on their edges (the design notes, sections 5.6 and 5.7)
     - rows supply_current and powerdown_current
   * - With the routed gates clocked in power-down, the power-down current at ff_hot is 1.48 uA against the 1 uA design target, inside the 5 uA limit
     - minor
     - None; the flip-flops stay clocked in power-down, as before, and the limit holds with 3.5 uA to spare
     - row powerdown_current at ff_hot
   * - The replica tracks the filter node within 0.33 % at tt, ff_cold and ff_hot, but 0.96 % and 2.11 % low at ss_cold and ss_hot, where the codes are lowest and the extracted bank's edge and bottom-plate capacitance, which the schematic replica lacks, weighs most
     - minor
     - None until the tuner is drawn; the tuned cutoff holds its rows at both corners (97.9 and 103.2 kHz)
     - the tuner bench's tracking figure at every corner, own rows auto_cutoff and tuner_cutoff
   * - The replica's wiring is an estimate, 2.16 pF a side of ideal capacitance inside ``thesk_tune``, which LVS of a drawn tuner would reject
     - minor
     - None in this step; it goes when the tuner is drawn
     - the tuner bench's tracking figure
   * - With AUTO high READY rose on edge 66, 33.0 us after release, against 25 us
     - serious
     - The trials run while the integrators settle, and READY keeps edge 44 (the design notes, section 5.12)
     - own row auto_wakeup at every corner

