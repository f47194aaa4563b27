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
