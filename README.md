# Thesk

Thesk is a fully differential second-order gm-C low-pass filter for SKY130, the anti-alias stage of a bridge-sensor ADC channel. It has a 100 kHz Butterworth response with 0 dB passband gain, a 4-bit cutoff code that is either trimmed at test or tuned by the part itself against CLK at each wake-up, power-down, and a wake-up sequencer that raises READY once the output has settled. The transconductors are sized from the per-device, per-source noise split of ngspice `.noise`.

The macro has the pins below.

| Pin        | Direction | Level                                   | Timing                                                        |
|------------|-----------|-----------------------------------------|---------------------------------------------------------------|
| VDD, VSS   | supply    | 1.62 to 1.98 V                          | PD high while VDD ramps                                       |
| INP, INN   | input     | 400 mVpp differential, common mode 0.6 V | passband to 100 kHz                                          |
| OUTP, OUTN | output    | common mode 0.6 V, 1 pF per side, no DC load | held at VCM while RST is high                            |
| VCM        | input     | 0.6 V reference, up to 10 kOhm source   | valid before PD is released                                   |
| PD         | input     | CMOS, active high                       | asynchronous                                                  |
| CLK        | input     | CMOS, 2 MHz                             | runs from PD release until READY                              |
| TRIM[3:0]  | input     | CMOS, static                            | code found at test (6 at tt), set before PD is released       |
| AUTO       | input     | CMOS, static                            | high: tune the code at wake-up; read as PD's release passes the synchroniser |
| READY      | output    | CMOS                                    | rises on the 44th CLK edge after PD falls, with AUTO low or high, falls with PD |
| CODE[3:0]  | output    | CMOS                                    | the banks' code: TRIM with AUTO low, the tuned code from the 34th CLK edge with AUTO high |

PD clears READY and closes the reset switches at once. After its release passes a two-stage synchroniser, the sequencer holds RST for 10 cycles while the bias and the common-mode loops settle, then frees the integrators and raises READY 32 cycles later, when the output is within 1 % for a 200 mV differential DC input. With AUTO high the sequencer enables the tuner on the first counted edge and runs four trials of six cycles after eight cycles of settling, while the integrators settle, so RST and READY keep their edges (READY 21.5 to 22.0 us after the release at 2 MHz) and the code is final on the 34th edge. The tuned cutoff is CLK/20. CODE[3:0] shows the code in use, so a channel can tune once at power-on and hold the code on TRIM[3:0] with AUTO low, which keeps the banks still during later wake-ups.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the wake-up timing, the results at every corner, the mismatch and crossing runs, the largest noise contributors, the figure of merit and the model's agreement, with plots of the main curves.

## 1 Design

Four transconductors and two integrators form a two-integrator loop. Each integrator node carries 20 pF a side at trim code 6.

```
 INP/INN --> gm1 ----> V1 ----> gm4 ----> OUT ----> OUTP/OUTN
                       ^                   |
                       +------ gm2 <-------+
                                           |
                             OUT <---- gm3 (damping, 7/5 of a unit cell)

 V1 and OUT: capacitor bank per side, CMFB, reset switch
 constant-gm bias on res_high_po --> every gm cell and CMFB
 PD, CLK --> thesk_seq --> RST, READY       TRIM[3:0] or tuned code --> capacitor banks, CODE[3:0]
 AUTO ------> thesk_seq <--> thesk_tune (replica of V1, comparator)
```

The analog core is drawn as three blocks, each by its own short Magic script in `layout/` that sources the shared procedures of `layout/common.tcl`, and every filter bench simulates all three extracted with their capacitances:

| Block           | Content                                                        | Picture                                                   |
|-----------------|----------------------------------------------------------------|-----------------------------------------------------------|
| `thesk_integ_a` | gm1, gm2, CMFB A, two capacitor banks, reset switch            | [doc/thesk_integ_a_layout.png](doc/thesk_integ_a_layout.png) |
| `thesk_integ_b` | gm4, the damping cell gm3, CMFB B, two capacitor banks, reset switch | [doc/thesk_integ_b_layout.png](doc/thesk_integ_b_layout.png) |
| `thesk_bias`    | beta multiplier and its six outputs                            | [doc/thesk_bias_layout.png](doc/thesk_bias_layout.png)     |

`thesk_core` (hand-written SPICE) joins them; only the nets that run between the blocks keep estimated wire loads there, because each block's extraction holds its own wiring. Section 4 gives the blocks' checks and areas.

Each transconductor is a pfet_01v8_lvt pair in weak inversion (W 120 um, L 6 um) with its well at VDD, split PMOS tails of 5 uA at 0.13 V saturation voltage, and seven 15.6 kOhm res_high_po units (W 1.41 um) between the sources. The NMOS loads are cascoded, and each side has a fixed finger and a finger driven from the CMFB on a shared source resistor, which gives the integrating cell 27.5 Mohm per side at tt (row gm_output_resistance in section 2). A load-line boost charges the load gate line from VDD at wake-up and turns off 0.13 V short of the line's final value (scratch steady-state runs, design notes section 2.13). The damping cell gm3 is the same cell at 7/5 of the unit count, so the cells set Q at 0.71; the drawn filter's Q is in section 2.

The CMFB is a differential-difference amplifier whose sense pairs compare (OUTP + OUTN)/2 with VCM and drive diode loads degenerated like the loads they copy. The bias is a beta multiplier on the same res_high_po, so each Gm tracks the resistor. Its start-up senses the loop continuously, so it restarts after a supply dip with PD low. In power-down the CMFB's tail nodes are clamped, the pair sources to VSS and the nodes between the stacked tail devices to VDD, so they rest at one level however long the part was down. The reset switch shorts the outputs together and ties them to VCM through weak lvt switches with charge dummies, and 5 pF of MIM decoupling on VCM in each reset cell spreads the CMFB tails' turn-on step. In power-down two NMOS switches on PD also hold the outputs at VCM, because the weak switches barely conduct near 0.6 V and the supply ramp would leave the nodes high. The CMFB holds the common mode during RST, so the tails' current does not leave through the VCM pin, which moves by at most 8.52 mV at wake-up at the five corners (section 2) and by 8.94 mV at the worst crossing.

The tuner `thesk_tune` (hand-written SPICE) is a replica of V1: a unit `thesk_gm` on the bias cell's lines ib6 and ib7, its own CMFB and reset cell, and a bank (`thesk_tunebank`) with the node's switched units whose fixed part stands for V1's other loads less half a 1 pF step, so that the successive approximation rounds. One res_high_po string gives the replica's input reference Vref (193 mV at tt) and the comparator's reference, 23/19 of it, so that Vref cancels from the decision. The string's centre, the replica's reset and its CMFB reference reach VCM through about 280 kOhm with 5 pF at the centre, so that the tuner's turn-on and turn-off charge reaches the shared reference filtered. `thesk_comp` is a clocked comparator whose two input pairs compare the node's two sides with the reference's, on tails of their own, with clamped pair outputs that release an NMOS latch. The bias cell's lines ib6 and ib7 open at a switch under their sinks while the tuner is off, ib6 with the same slew boost as the transconductors' lines, and the tuner's supply current after its last trial is a few nA at every corner. With AUTO high the banks follow the sequencer's code through kit multiplexers in `thesk_core`, and the code rests at 8, the first trial's value, so that the banks wake up near their tuned value. The estimate of the replica's wiring (2.16 pF a side) is an ideal capacitor inside `thesk_tune` until the tuner is drawn.

The leaf cells are listed below.

| Cell            | Source                     | Content                                                        |
|-----------------|----------------------------|----------------------------------------------------------------|
| `thesk_gm`      | `cells/thesk_gm.sch`       | degenerated PMOS transconductor with cascoded loads            |
| `thesk_gm_q`    | `cells/thesk_gm_q.sch`     | damping transconductor, 7/5 of `thesk_gm`                      |
| `thesk_cmfb`    | `cells/thesk_cmfb.sch`     | differential-difference CMFB amplifier                         |
| `thesk_capbank` | `cells/thesk_capbank.sch`  | fixed MIM plus 1, 2, 4 and 8 pF switched units                 |
| `thesk_reset`   | `cells/thesk_reset.sch`    | output short, weak switches to VCM, hold on PD, VCM decoupling |
| `thesk_bias`    | `cells/thesk_bias.sch`     | beta multiplier on res_high_po with continuous start-up, eight output lines, the tuner's two with an enable |
| `thesk_comp`    | `cells/thesk_comp.sch`     | clocked comparator of the tuner, differential-difference input |
| `thesk_tunebank` | `cells/thesk_tunebank.sch` | the tuner replica's bank: the node's switched units and its own fixed part |

Each leaf schematic but `thesk_bias` is drawn as a circuit, inputs on the left, outputs on the right, VDD at the top and VSS at the bottom, with its devices joined by wires and labels only on ports and long nets. `thesk_bias` still joins its devices by labels, and its tuner lines were added in the same way. `make schematic-compare BEFORE=REV` netlists each leaf cell at revision REV and in the working tree and compares the two with `tools/netcompare.tcl`, sorted, with renamed internal nets mapped in `tests/cases/redraw/`, and fails on any difference; run at each redrawing commit against commit 8b81316, it found the five redrawn cells electrically the same (the commit messages hold its output). The capacitor bank (its fourth bit), the CMFB and the reset cell changed on purpose after that, so the same comparison now fails on those three.

The levels above them are hand-written SPICE in `spice/` (`thesk_integ_a`, `thesk_integ_b`, `thesk_tune`, `thesk_core`), and the sequencer is `rtl/thesk_seq.sv`, run on VDD through d_cosim with Verilator behind kit buffer cells (`spice/thesk_seq_io.spice`).

## 2 Results

<!-- results table: generated by tools/results_table.tcl -->
The table below is generated by `tools/results_table.tcl` from the
`spec/values.csv` of signoff run signoff/thesk.toml in .ci/run on a clean clone of commit 1ba2f6b, 2026-12-27, written at 2026-12-27 01:05 UTC. Each cell is the worst value
at that corner, and a value in bold misses its limit.

| Row                      | Limit              | tt        | ss_cold   | ss_hot    | ff_cold   | ff_hot   | Netlist    |
|--------------------------|--------------------|-----------|-----------|-----------|-----------|----------|------------|
| function_typical         | -0.5 to 0.5 dB     | -0.0605   | -         | -         | -         | -        | schematic  |
| function                 | -0.5 to 0.5 dB     | -0.0605   | -0.0493   | -0.0702   | -0.0608   | -0.0973  | schematic  |
| cutoff                   | 75 to 125 kHz      | 100.8     | 103.6     | 95.77     | 105.6     | 96.48    | schematic  |
| q                        | 0.60095 to 0.81305 | 0.7646    | 0.7715    | 0.7721    | 0.7564    | 0.7584   | schematic  |
| noise_typical            | at most 80 uVrms   | 66.11     | -         | -         | -         | -        | schematic  |
| noise_slow_hot           | at most 110 uVrms  | -         | -         | 85.43     | -         | -        | schematic  |
| offset                   | at most 5 mV       | 2.917     | -         | -         | -         | -        | schematic  |
| thd                      | at most -45 dBc    | -63.94    | -66.01    | -62.21    | -61.39    | -56.06   | schematic  |
| wakeup                   | at most 25 us      | 21.75     | 21.76     | 21.76     | 21.75     | 21.75    | schematic  |
| supply_current           | at most 220 uA     | 102.4     | -         | -         | -         | -        | schematic  |
| powerdown_current        | at most 5 uA       | -         | -         | -         | -         | 1.475    | schematic  |
| cmfb_phase_margin        | at least 45 deg    | 58.15     | 58.84     | 60.91     | 54.25     | 58.58    | schematic  |
| bias_startup             | at most 5 us       | 1.831     | 4.069     | 1.969     | 1.731     | 1.361    | schematic  |
| model_cutoff             | at most 5 %        | 0.6753    | 1.02      | 0.6569    | 0.8106    | 0.8281   | schematic  |
| sequencer_bench          | at most 0          | 0         | -         | -         | -         | -        | configured |
| sequencer_reset          | at most 0          | 0         | -         | -         | -         | -        | configured |
| sequencer_route          | at most 0          | 0         | -         | -         | -         | -        | configured |
| sequencer_derate         | at least 5 %       | 5         | -         | -         | -         | -        | configured |
| sequencer_setup_slow     | at least 0 ns      | 248.1     | -         | -         | -         | -        | configured |
| sequencer_hold_slow      | at least 0 ns      | 0.6947    | -         | -         | -         | -        | configured |
| sequencer_setup_fast     | at least 0 ns      | 249.4     | -         | -         | -         | -        | configured |
| sequencer_hold_fast      | at least 0 ns      | 0.2147    | -         | -         | -         | -        | configured |
| flicker_corner (stretch) | at most 2 kHz      | 1.728     | -         | -         | -         | -        | schematic  |
| thd_stretch (stretch)    | at most -55 dBc    | -63.94    | -66.01    | -62.21    | -61.39    | -56.06   | schematic  |
| cmfb_loop_gain           | at least 40 dB     | 56.07     | 45.82     | 51.38     | 59.08     | 56.77    | schematic  |
| cmfb_cm_error            | -10 to 10 mV       | -3.037    | -2.941    | -3.048    | -2.824    | -3.313   | schematic  |
| gm_output_resistance     | at least 20 Mohm   | 27.51     | 29.67     | 31.01     | 23.35     | 20.66    | schematic  |
| wakeup_settled_at_ready  | at most 0          | 0         | 0         | 0         | 0         | 0        | schematic  |
| trim_room                | at least 1         | 6         | 2         | 2         | 3         | 3        | schematic  |
| stopband                 | at most -75 dB     | -78.82    | -76.67    | -78.45    | -78.74    | -80.41   | schematic  |
| vcm_wakeup               | at most 10 mV      | 5.067     | 4.769     | 4.407     | 5.117     | 8.521    | schematic  |
| auto_cutoff              | -10 to 10 %        | 0.8016    | -2.099    | 3.179     | -1.848    | 0.2776   | schematic  |
| auto_q                   | 0.60095 to 0.81305 | 0.7646    | 0.7684    | 0.7774    | 0.7533    | 0.7603   | schematic  |
| auto_wakeup              | at most 25 us      | 22        | 22        | 22        | 22        | 22       | schematic  |
| auto_settled_at_ready    | at most 0          | 0         | 0         | 0         | 0         | 0        | schematic  |
| auto_vcm_wakeup          | at most 10 mV      | 3.815     | 2.636     | 4.711     | 3.719     | 8.255    | schematic  |
| tune_current             | -1 to 1 uA         | 0.0001049 | 7.656e-05 | 0.001104  | 0.0001438 | 0.003887 | schematic  |
| tuner_cutoff             | 90 to 110 kHz      | 100.8     | 97.9      | 103.2     | 98.15     | 100.3    | schematic  |
| tuner_cutoff_mismatch    | 90 to 110 kHz      | 93.3      | -         | -         | -         | -        | schematic  |
| model_q                  | at most 5 %        | 0.4007    | 0.4767    | 0.2999    | 0.2947    | 1.238    | schematic  |
| model_gain               | at most 0.1 dB     | 0.001679  | 0.001933  | 0.0009498 | 0.001805  | 0.0014   | schematic  |
| model_noise              | at most 10 %       | 3.64      | 5.077     | 5.838     | 2.009     | 2.523    | schematic  |

Statistical rows: offset at tt is the sigma of 30 samples; tuner_cutoff_mismatch at tt is the 3sigma of 30 samples.
<!-- end of results table -->

The model rows compare `model/thesk.va` with the transistor filter at each corner (section 6), and the sequencer rows come from its RTL benches and its flow (section 7), which signoff labels `configured`. The filter benches (`tone`, `ac`, `noise`, `startup`, `wakeup`, `tune`, `tuner`, `model`, `offset`, `supply`, `powerdown`, `cmfb`) simulate the three drawn blocks, `thesk_integ_a`, `thesk_integ_b` and `thesk_bias`, extracted by Magic with their capacitances, and the tuner from its schematic. The run's netlist column reads `schematic` for every row, although the cells file of each of these benches holds the three extracted blocks. The offset row is the sigma of 30 fixed-seed mismatch samples, and so is the tuned cutoff's row tuner_cutoff_mismatch (mean plus and minus three sigma); the `gmcell` bench measures one schematic transconductor on the extracted bias. Against the design targets that sit inside the limits, these figures of that run fall short: the CMFB phase margin at ff_cold (54.2 deg against 60 deg), the damping cell's output resistance (19.7 Mohm per side at tt in the gmcell bench, against 20 Mohm), Q, which reads 0.756 to 0.772 at the five corners, 7 to 9 % above the Butterworth 0.707 and inside the q row's 15 % window, and the power-down current at ff_hot (1.48 uA against 1 uA, with the routed flip-flops clocked in power-down). The ff_hot gain error (-0.097 dB) sits just inside its 0.1 dB target. The crossings of supply, temperature and opposite passives, the typical corner at CLK 1.8 and 2.2 MHz, and 30 mismatch samples of the tone and AC benches, are run outside CI by `make crossings`, and its generator writes them into `doc/crossings.rst`. In its run that finished at 2026-12-27 00:31 UTC, on the same drawn blocks with the tuner from its schematic, every crossing meets every binding and own row, among them auto_wakeup (READY 22.0 us after the release at every crossing, with no late sample), auto_cutoff (-2.24 to +5.89 % of CLK/20) and auto_vcm_wakeup (at most 8.70 mV); at the typical corner the tuned cutoff follows CLK at 1.8 and 2.2 MHz (-2.34 % and +1.82 %), and the stretch THD row misses -55 dBc at four hot or low-supply crossings (worst -51.61 dBc at ss transistors with low passives, 1.62 V and -40 C). That run took 152 minutes on 8 cores with no other run beside it.

## 3 Noise split

The noise bench runs `.noise` on the whole filter with per-device output and passes the rawfile to `tools/noisesplit.tcl`, which refers each device's thermal and flicker spectra to the input and integrates them over 10 Hz to 100 kHz. The table below sums the full table of the tt noise bench of the run in section 2 (66.11 uVrms, flicker corner 1.73 kHz), written again by `tools/noisesplit.tcl` from that bench's rawfile with every device listed, by device type. The extracted blocks' devices carry only numbers, so the type stands in for the role.

| Devices                                                   | Source  | Share of input noise power |
|-----------------------------------------------------------|---------|----------------------------|
| res_high_po (degeneration, load source resistors)         | thermal | 42.3 %                     |
| pfet_01v8 (tails and their mirrors)                       | thermal | 33.6 %                     |
| nfet_01v8 (loads and cascodes)                            | thermal | 9.6 %                      |
| pfet_01v8 (tails and their mirrors)                       | flicker | 7.9 %                      |
| nfet_01v8 (loads and cascodes)                            | flicker | 4.2 %                      |
| pfet_01v8_lvt (input pairs, CMFB sense pairs)             | thermal and flicker | 2.3 %          |

The first integrator carries 76.2 % of the total and the second 23.7 %, because gm3 and gm4 are suppressed in the passband by the first integrator; the bias cell and the bench's own resistors share the last 0.1 %. The largest single contributors are eight source resistors of the first integrator's loads, 2.39 % each. The input pairs are under 3 %, so they are sized for offset and output resistance alone.

## 4 Layout

`make layout` runs one Magic script per drawn block (`layout/thesk_integ_a.tcl`, `layout/thesk_integ_b.tcl`, `layout/thesk_bias.tcl`). Each holds its placement tables and its wiring, and sources `layout/common.tcl`, whose procedures read the device sizes from the netlists, place a row of kit devices with its dummies and taps, and draw a track; nothing routes by itself. In the integrators each input pair is a common-centroid quad with a dummy at each row end, tails, loads and degeneration are interdigitated with dummies, and the P and N units of the banks are interleaved. In `thesk_integ_b`, gm4 and the damping cell gm3 sit side by side about the axis with CMFB B between them, and gm3's extra degeneration bars are interleaved with gm4's in one array, so that Q holds under a gradient. In `thesk_bias` the beta multiplier's resistor is one interleaved array with dummies, the mirror pair is common-centroid, the eight outputs' devices are interdigitated and the start-up sits beside the loop it senses. The port tracks of each integrator are ordered by hand: no filter input beside an output or a feedback input, each input pair between VSS tracks, VDD between the switched lines and the bias lines, and VCM between VDD and VSS. The two source nodes of every transconductor take the outer tracks and spines of their block, so that no wiring bridges the degeneration (design notes, section 4.6).

Each block has its own configuration (`signoff/thesk_integ_a.toml`, `signoff/thesk_integ_b.toml`, `signoff/thesk_bias.toml`), which checks DRC and LVS, extracts it with its capacitances and runs one row on the block alone at tt and two extremes: the first integrator's unity-gain frequency at code 6, loaded by a copy of itself as the next stage, the ratio of gm3 to gm4 that sets Q, and the bias cell's current into a gm cell's diode stack. The table below gives the figures of those configurations' runs in `.ci/run` on a clean clone of commit f713b48, on the extracted netlists (the same as in the earlier CI run of commit 2814220). DRC runs without the density and antenna rules, which the command leaves out for these blocks.

| Figure                                   | tt        | ss_cold   | ff_hot    | Limit            |
|------------------------------------------|-----------|-----------|-----------|------------------|
| `thesk_integ_a` unity-gain frequency, code 6 | 100.2 kHz | 87.44 kHz | 116.9 kHz | 75 to 125 kHz |
| `thesk_integ_b` Gm3/Gm4                  | 1.396     | 1.370     | 1.395     | 1.230 to 1.664   |
| `thesk_bias` current of ib0 into a diode stack | 2.52 uA | 1.78 uA | 3.749 uA | 1.775 to 3.75 uA |

| Block           | DRC errors | LVS                              | Area        | Verdict      |
|-----------------|------------|----------------------------------|-------------|--------------|
| `thesk_integ_a` | 0          | 178 devices and 22 ports match   | 191,717 um2 | SIGNOFF PASS |
| `thesk_integ_b` | 0          | 176 devices and 22 ports match   | 195,419 um2 | SIGNOFF PASS |
| `thesk_bias`    | 0          | 87 devices and 15 ports match    | 25,124 um2  | SIGNOFF PASS |

The Gm3/Gm4 window is the q row's window read as the ratio that alone would move Q across it, and the bias window is the 0.71 to 1.5 times the nominal 2.5 uA at which the gm cells' linear range and headroom are budgeted; at ss_cold and ff_hot the bias current sits within 0.3 % and 0.03 % of those bounds.

Each configuration carries a planted layout fault, a patch that its faults check applies to a copy: `tests/faults/dummy_gate_on_signal.patch` ties a dummy's gate of the first integrator to a signal net, `tests/faults/degeneration_joint_lane.patch` draws a gm3 degeneration joint in gm4's lane, and `tests/faults/dummy_bar_in_chain.patch` joins a dummy bar into the beta multiplier's chain. LVS fails on each patched copy, so each fault is caught in the same run. `make layout-picture` redraws the three PNGs.

## 5 Automatic tuning

With AUTO high the sequencer tunes the banks' code at each wake-up. The tuner is enabled on the first counted edge, so that its bias lines and common-mode loop settle with the filter's, and after eight cycles it runs four trials of six cycles, most significant bit first. In each trial the replica node is reset for one cycle, integrates the reference for four, the comparator decides on the sixth edge, and the next edge keeps the bit if the replica was fast. Four periods of integration against 23/19 of the reference put the replica's unity-gain frequency at CLK/20, so the tuned cutoff follows CLK. The trials run while the integrators settle. RST falls on the 12th edge as with AUTO low, and the banks follow each trial's code, so each unit switched in on the 16th, 22nd or 28th edge moves the integrator nodes by its share of their charge. The last decision comes on the 34th edge, ten cycles before READY on the 44th. PD aborts a tuning at once, and a stopped clock leaves READY low. The code rests at 8, the first trial's value, while the part is powered down, so that the banks wake up near their tuned value.

The `tune` bench wakes the filter with AUTO high and a 200 mV differential input through the co-simulated sequencer, then measures it in AC at the code found. Its own rows hold the cutoff within 10 % of CLK/20 (auto_cutoff), Q in the q row's window (auto_q), READY within the specification's 25 us after a release 5 ns after a rising CLK edge (auto_wakeup), with no output sample outside 1 % of final from READY on (auto_settled_at_ready), the VCM step within the 10 mV of vcm_wakeup (auto_vcm_wakeup), and the tuner's supply current after its last trial within 1 uA (tune_current), taken from a run of the tuner on a supply of its own. The `tuner` bench clocks the tuner alone as the sequencer does and prints the code where its decision flips, the replica's unity-gain frequency against the filter node's at that code, and the filter's cutoff there (tuner_cutoff), with 30 fixed-seed mismatch samples at tt whose mean plus and minus three sigma must lie within 90 to 110 kHz (tuner_cutoff_mismatch). The planted fault `tests/faults/tune_comparator_swapped.patch` swaps the comparator's node inputs, so every trial clears its bit, the code ends at 0 and auto_cutoff fails. Section 6 of the datasheet gives the figures per corner, and `make crossings` runs the tune bench at every crossing and at CLK 1.8 and 2.2 MHz.

## 6 Verilog-A model

`model/thesk.va` is the filter as its state equations: Gm1 to Gm4, the node capacitances C1 and C2 and conductances, an input offset, input-referred white and flicker noise, an output limit, and PD holding both nodes at VCM. `make` compiles it with OpenVAF. TRIM[3:0] and AUTO are inputs: C1 and C2 are a fixed part plus one unit per code, and with AUTO high the model takes the code whose C1 puts Gm1/(2 pi C1) nearest CLK/20 (parameter `fclk`), with the tuned cutoff's spread as a documented parameter. The `model` bench sets every parameter from transistor runs at the corner: each Gm and node conductance from both integrators on the real bias with their common-mode loops closed, the node capacitances at codes 0 and 15 measured in place in the whole filter by current injection at V1 and OUT, the noise densities at 1 kHz and 50 kHz from the whole filter, the offset's sigma from 30 fixed-seed mismatch copies of the first integrator, and the output limit from the transistors' outputs for 0.5 V and 1.2 V differential DC inputs. It compares the model's cutoff at codes 0, 6 and 15 with the transistor filter's (locked row model_cutoff, each within 5 %), and Q, passband gain and integrated noise at code 6 (own rows, 5 %, 0.1 dB and 10 %). The per-corner figures are in section 10 of the datasheet.

The planted fault `tests/faults/damping_unit_count.patch` builds the damping cell at the integrating unit count. In `signoff sim` of the ac and model benches at tt on a patched copy of commit d50dfd4, before the fourth trim bit and the drawing of the second integrator, the ac bench's Q rose from 0.7319 to 1.005, failing row q, and the model's own Q from 0.7275 to 1.000, because the model bench reads gm3 from the netlist it simulates. The faults check of every CI run applies it again. The planted fault `tests/faults/cmfb_sense_swapped.patch` swaps the CMFB's sense and reference inputs and fails rows cmfb_phase_margin and cmfb_loop_gain.

## 7 Sequencer

`rtl/thesk_seq.sv` runs the wake-up and the successive approximation. Its self-checking testbench, `rtl/tb/thesk_seq_tb.sv`, is built by the `sequencer` bench with Verilator and runs from 16 fixed seeds of random initial register states. Its named checks cover the normal wake-up, READY's exact edge after releases at four offsets from a clock edge, PD asserted one cycle before the terminal count, PD pulses shorter than a clock period, a stopped clock, and for the tuning the wake-up with AUTO low unchanged, the wake-up with AUTO high on its edges, every one of the 16 comparator answer patterns giving its own code, PD in every cycle of a tuning, a stopped clock during a trial, and AUTO read at PD's release. It prints `failures = N`. The `sequencer_reset` bench runs `rtl/tb/thesk_seq_reset_tb.sv` in Icarus from X-initialised registers and counts unknown outputs after PD with the clock running, stopped low and stopped high, and with AUTO low. The planted fault `tests/faults/ready_without_sync.patch` enables the count and the tuning by PD's release itself, so RST, READY and every trial come two edges early and the testbench fails.

The sequencer goes through the stock OpenROAD flow for sky130hd with the configuration in `flow/` (a 60 um square core, a 2 MHz clock, PD and AUTO with no timed path, FAST arriving half a period after the clock, and a 5 % on-chip-variation derate in the SDC). The flow repairs the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty corners together, and the `sequencer_flow` bench then times the final database with its extracted parasitics, one corner at a time. The bench measures the derate by timing the worst paths launched by a register again without it. Its figures are in section 2 and in section 11 of the datasheet.

The flow is the one installed at `$FLOW_HOME` (default `/opt/orfs/flow`) with its Yosys, OpenROAD and KLayout, and it runs in the bench's own folder. `make` runs the same flow to its final routed netlist, whose 122 cells include the clock-tree, port and hold buffers, and converts it into a subcircuit of kit cells (`tools/gates_spice.tcl`, pins mapped by name from each cell's `.subckt` line). The tone, wake-up, start-up and tune benches keep the co-simulated sequencer. The supply and power-down benches count the routed gates: below reltol 1e-5 the kit's flip-flops lose counts, and with the analog core beside them at that tolerance a run took over half an hour, so each bench takes the macro with the co-simulated sequencer off its supply, then the routed gates behind the same kit buffers (`spice/thesk_seq_gates_io.spice`) alone at reltol 1e-5, loaded by the core's control inputs, and adds the two currents. The gates count through the wake-up on a 20 MHz clock and their current is averaged over three periods at 2 MHz. They must switch RST and READY on the 12th and 44th edges after PD's release, so a lost count fails the bench (design notes, sections 5.6 and 5.7).

## 8 Building and checking

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice with d_cosim, Verilator, Icarus Verilog, OpenVAF, xschem, Magic, the OpenROAD flow scripts at `$FLOW_HOME` with their Yosys, OpenROAD and KLayout, Tcl 8.6 with tcllib, and `signoff`, the sign-off command installed on this machine. Two commands build and check everything:

```
make          # netlists, the d_cosim library, the model, the sequencer's gates, the decks, the layout
make check    # tcltest suite, signoff run on each configuration, then signoff/pending
```

`make crossings` runs the crossings and mismatch runs outside CI (152 minutes on 8 cores with no other run beside it, in its run that finished at 2026-12-27 00:31 UTC) and rewrites `doc/crossings.rst`, and `make layout-picture` redraws the three layout PNGs.

`make datasheet RUN_NAME='...'` rewrites `doc/datasheet.md` with `tools/datasheet.tcl`, and `make plots RUN_NAME='...'` redraws its plots (`doc/plot_*.png`) with `tools/plots.tcl`, both from the run folder RUN_FOLDER, by default `build/signoff/thesk` of the last `signoff run`. RUN_NAME is printed under every plot, so it must name the run that made the folder. The plots need gnuplot (Debian package gnuplot-nox), which CI does not install.

`.ci/run` installs what Debian provides and calls `make check`. `signoff` is required: it is the project's sign-off command, and `signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that a row fails, and every such row is listed in `signoff/pending`.

## 9 Open items

`signoff/pending` is the single list of what is not met or not built, and `make check` prints it. Every row of the specification and every own row is met at the five corners in the run of section 2 (spec 40 of 40, faults 5 of 5), with AUTO low in the wakeup bench and with AUTO high in the tune bench, and all four configurations (`thesk`, `thesk_integ_a`, `thesk_integ_b`, `thesk_bias`) end in SIGNOFF PASS in that run. That `.ci/run` took 42.1 minutes on 8 cores from a clean clone with an empty HOME and no other run beside it, far more than the 20 minutes aimed at: the spec check took 1444 s and the faults 855 s. The supply bench took 14.5 minutes of it, 12.7 of them in the routed gates at reltol 1e-5, inside the command's 30-minute time-out, and the five-corner tune runs of the planted comparator swap took 14.2 minutes of the faults. What stays listed is the stretch THD row, missed at four crossings and gating nothing. The design review and its fixes are in `doc/design_review.rst`, and the failures met while building are in `doc/failures.rst`.
