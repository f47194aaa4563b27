// ============================================================================
// thesk.va                       Thesk biquad as its state equations
// ============================================================================
// The model testbench (benches/model.tcl) sets every parameter from block
// runs at the corner and trim code it simulates:
//
//   gm1 gm2 gm3 gm4   integrator fixture, outputs held, each input driven
//   g1 g2             integrator fixture, outputs driven, inputs held
//   c1 c2             whole filter, node admittances at V1 and OUT at 100 kHz
//   c1_step c2_step   the same at the next trim code
//   offset            whole filter, operating point with no input
//   white flicker     whole filter, input-referred noise at 1 kHz and 50 kHz
//
// Gm is twice the current out of one output per volt of differential input.
// C and G are per side, so the differential states obey C dV/dt = ... - G V.

`include "disciplines.vams"

module thesk(inp, inn, outp, outn, vcm, pd, t0, t1, t2, t3, vss);
    inout inp, inn, outp, outn, vcm, pd, t0, t1, t2, t3, vss;
    electrical inp, inn, outp, outn, vcm, pd, t0, t1, t2, t3, vss;
    electrical v1, v2, noise_in;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // transconductances (S)
    parameter real gm1     = 12.57e-6 from (0:inf);
    parameter real gm2     = 12.57e-6 from (0:inf);
    parameter real gm3     = 17.60e-6 from (0:inf);
    parameter real gm4     = 12.57e-6 from (0:inf);

    // node capacitance (F) and output conductance (S), per side
    parameter real c1      = 20e-12   from (0:inf);
    parameter real c2      = 20e-12   from (0:inf);
    parameter real g1      = 0        from [0:inf);
    parameter real g2      = 0        from [0:inf);

    // trim code at which c1 and c2 hold, and the change of each per code
    parameter real code_ref = 6       from [0:15];
    parameter real c1_step  = 1e-12   from [0:inf);
    parameter real c2_step  = 1e-12   from [0:inf);

    // input-referred offset (V), white density (V2/Hz), flicker density at 1 Hz
    parameter real offset  = 0;
    parameter real white   = 0        from [0:inf);
    parameter real flicker = 0        from [0:inf);

    // power-down threshold against vss, and the reset hold conductance
    // logic threshold of PD and TRIM against vss
    parameter real pd_threshold = 0.9;
    parameter real pd_width     = 0.02    from (0:inf);
    parameter real g_hold       = 1e-3    from (0:inf);

    real run;
    real vin;
    real code;
    real c1_code;
    real c2_code;

    analog begin
        run = 0.5 * (1 - tanh((V(pd, vss) - pd_threshold) / pd_width));

        // trim code, one unit of the bank a step
        code = 0.5 * (1 + tanh((V(t0, vss) - pd_threshold) / pd_width))
             + 1.0 * (1 + tanh((V(t1, vss) - pd_threshold) / pd_width))
             + 2.0 * (1 + tanh((V(t2, vss) - pd_threshold) / pd_width))
             + 4.0 * (1 + tanh((V(t3, vss) - pd_threshold) / pd_width));
        c1_code = c1 + (code - code_ref) * c1_step;
        c2_code = c2 + (code - code_ref) * c2_step;

        // input-referred noise, a voltage across a unit conductance
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(white, "white");
        I(noise_in) <+ flicker_noise(flicker, 1, "flicker");

        vin = V(inp, inn) + offset + V(noise_in);

        // first integrator: gm1 in, gm2 closing the loop
        I(v1) <+ c1_code * ddt(V(v1)) + g1 * V(v1) - run * (gm1 * vin - gm2 * V(v2));

        // second integrator: gm4 in, gm3 damping
        I(v2) <+ c2_code * ddt(V(v2)) + g2 * V(v2) - run * (gm4 * V(v1) - gm3 * V(v2));

        // reset switches hold both nodes at vcm in power-down
        I(v1) <+ (1 - run) * g_hold * V(v1);
        I(v2) <+ (1 - run) * g_hold * V(v2);

        // outputs about vcm
        V(outp, vcm) <+  0.5 * V(v2);
        V(outn, vcm) <+ -0.5 * V(v2);
    end
endmodule
