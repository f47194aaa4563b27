# Thesk

Thesk is a fully differential second-order gm-C low-pass filter for SKY130, the anti-alias stage of a bridge-sensor ADC channel. It has a 100 kHz Butterworth response with 0 dB passband gain, a 3-bit cutoff trim, power-down, and a wake-up sequencer that raises READY once the output has settled. The transconductors are sized from the per-device, per-source noise split of ngspice `.noise`.

This first cut is the whole circuit at transistor level, schematic only, with the sequencer co-simulated in ngspice. Corners are run in CI but not closed, and the layout, the Verilog-A model and the sequencer's own testbenches are not built yet (section 5).

## 1 Design

Four transconductors and two integrators form a two-integrator loop. Each integrator node carries 20 pF a side at trim code 3.

```
 INP/INN --> gm1 ----> V1 ----> gm4 ----> OUT ----> OUTP/OUTN
                       ^                   |
                       +------ gm2 <-------+
                                           |
                             OUT <---- gm3 (damping, 7/5 of a unit cell)

 V1 and OUT: capacitor bank per side, CMFB, reset switch
 constant-gm bias on res_high_po --> every gm cell and CMFB
 PD, CLK --> thesk_seq --> RST, READY       TRIM[2:0] --> capacitor banks
```

Each transconductor is a pfet_01v8_lvt pair in weak inversion with its well at VDD, split PMOS tails and seven 15.6 kOhm res_high_po units between the sources, which gave 12.62 uS in an AC run of the cell alone at tt with its outputs held at 0.6 V. The NMOS loads are stacked long-channel devices split into three fixed fingers and one finger driven by the common-mode feedback. The damping cell gm3 is the same cell at 7/5 of the unit count, so Q is 0.71 by construction (0.734 in the filter, section 2).

The leaf cells are listed below.

| Cell            | Source                     | Content                                                      |
|-----------------|----------------------------|--------------------------------------------------------------|
| `thesk_gm`      | `cells/thesk_gm.sch`       | degenerated PMOS transconductor, 15 uA                       |
| `thesk_gm_q`    | `cells/thesk_gm_q.sch`     | damping transconductor, 7/5 of `thesk_gm`                    |
| `thesk_cmfb`    | `cells/thesk_cmfb.sch`     | differential-difference CMFB amplifier, 7.5 uA               |
| `thesk_capbank` | `cells/thesk_capbank.sch`  | 13.5 pF fixed MIM plus 2, 4 and 8 pF switched units           |
| `thesk_reset`   | `cells/thesk_reset.sch`    | transmission gates to vcm and across the outputs             |
| `thesk_bias`    | `cells/thesk_bias.sch`     | beta multiplier on res_high_po with start-up, six 2.5 uA sinks |

The levels above them are hand-written SPICE in `spice/` (`thesk_integ_a`, `thesk_integ_b`, `thesk_core`), and the sequencer is `rtl/thesk_seq.sv`, run through d_cosim with Verilator behind kit buffer cells (`spice/thesk_seq_io.spice`).

## 2 Results at the typical corner

The figures below are from `signoff run signoff/thesk.toml` (the run that `make check` makes in CI), tt corner, schematic with estimated wire loads. Offset is the sigma of 30 fixed-seed mismatch samples.

| Row                         | Figure          | Limit           | Bench       |
|-----------------------------|-----------------|-----------------|-------------|
| Passband gain at 10 kHz     | -0.254 dB       | ±0.5 dB         | `tone`      |
| THD, 400 mVpp at 10 kHz     | -57.9 dBc       | -45 dBc         | `tone`      |
| Cutoff (code 3)             | 100.1 kHz       | 75 to 125 kHz   | `ac`        |
| Pole Q                      | 0.734           | 0.601 to 0.813  | `ac`        |
| Input noise, 10 Hz to 100 kHz | 64.9 uVrms    | 80 uVrms        | `noise`     |
| Flicker corner (stretch)    | 2.29 kHz        | 2 kHz           | `noise`     |
| Offset sigma                | 1.62 mV         | 5 mV            | `offset`    |
| Wake-up to READY            | 21.76 us        | 25 us           | `wakeup`    |
| Supply current              | 89.0 uA         | 220 uA          | `supply`    |
| CMFB phase margin, worst    | 84.4 deg        | 45 deg          | `cmfb`      |
| Bias start-up, worst        | 3.49 us         | 5 us            | `startup`   |

The power-down current is specified at ff_hot, where the same run gives 0.022 uA against 5 uA. At the other corners the run misses three rows, which are listed with their figures in `signoff/pending`.

## 3 Noise split

The noise bench runs `.noise` on the whole filter with per-device output and passes the rawfile to `tools/noisesplit.tcl`, which refers each device's thermal and flicker spectra to the input and integrates them over the band. In the tt run of section 2 the largest single contributors are the first integrator's load devices, each near 3.3 % of the band's power. Summed by role over the full table of that run, the shares are as follows.

| Source                                        | Share of input noise power |
|-----------------------------------------------|----------------------------|
| NMOS loads, fixed fingers, thermal            | 34.9 %                     |
| PMOS tails, thermal                           | 18.9 %                     |
| Degeneration resistors, thermal               | 16.9 %                     |
| NMOS loads, CMFB fingers, thermal             | 11.5 %                     |
| NMOS loads, flicker                           | 12.3 %                     |
| PMOS tails, flicker                           | 2.8 %                      |
| Input pairs, thermal and flicker              | 2.6 %                      |

The input pairs are under 3 %, so they are sized for offset alone, and the loads and tails run at the largest saturation voltage that the headroom allows (0.24 V at tt in an operating point of the cell alone). gm1 and gm2 carry three quarters of the total, because gm3 and gm4 are suppressed in the passband by the first integrator.

## 4 Building and checking

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice with d_cosim, Verilator, xschem, Tcl 8.6, and `signoff`, the sign-off command installed on this machine. Two commands build and check everything:

```
make          # netlists from xschem, the d_cosim library, the generated decks
make check    # tcltest suite, signoff run on each configuration, then signoff/pending
```

`.ci/run` installs what Debian provides and calls `make check`. `signoff run` ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

## 5 Open items

`signoff/pending` is the single list of what is not met or not built: the rows missed at corners, the drawn and extracted first integrator, the Verilog-A model and its agreement bench, the sequencer's testbench, reset test and OpenROAD flow, the planted faults, the crossing runs outside CI and the datasheet. The design review of the plan and its fixes are in `doc/design_review.rst`, and the failures met while building are in `doc/failures.rst`.
