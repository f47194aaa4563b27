// ============================================================================
// thesk.va                       Thesk biquad as its state equations
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module thesk(inp, inn, outp, outn, vcm, pd, t0, t1, t2, t3, auto, vss);
    inout inp, inn, outp, outn, vcm, pd, t0, t1, t2, t3, auto, vss;
    electrical inp, inn, outp, outn, vcm, pd, t0, t1, t2, t3, auto, vss;
    electrical v1, v2, noise_in;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // Gm is twice the current out of one output per volt of differential
    // input. C and G are per side, so the differential states obey
    // C dV/dt = ... - G V.

    // transconductances (S)
    parameter real gm1 = 12.57e-6 from (0:inf);
    parameter real gm2 = 12.57e-6 from (0:inf);
    parameter real gm3 = 17.60e-6 from (0:inf);
    parameter real gm4 = 12.57e-6 from (0:inf);

    // node capacitance at code 0 and per code (F), output conductance (S)
    parameter real c1_fixed = 13.80e-12 from (0:inf);
    parameter real c1_unit  = 1.019e-12 from (0:inf);
    parameter real c2_fixed = 16.65e-12 from (0:inf);
    parameter real c2_unit  = 1.019e-12 from (0:inf);
    parameter real g1       = 0         from [0:inf);
    parameter real g2       = 0         from [0:inf);

    // input offset (V): nominal part, mismatch sigma, and a draw in sigmas
    parameter real offset       = 0;
    parameter real offset_sigma = 2.8e-3 from [0:inf);
    parameter real offset_draw  = 0;

    // input-referred white density (V2/Hz) and flicker density at 1 Hz
    parameter real white   = 0 from [0:inf);
    parameter real flicker = 0 from [0:inf);

    // differential output limit (V) and the sharpness of its knee
    parameter real limit     = 0.58 from (0:inf);
    parameter real sharpness = 7.4  from [1:64];

    // automatic tuning: clock, relative sigma of the tuned cutoff, a draw.
    // The sigma's default is the replica offset's share alone, 2.5 mV
    // against the 200 mV reference.
    parameter real fclk       = 2e6    from (0:inf);
    parameter real auto_sigma = 0.0125 from [0:inf);
    parameter real auto_draw  = 0;

    // logic threshold of PD, TRIM and AUTO against vss, and the reset hold
    parameter real logic_threshold = 0.9;
    parameter real logic_width     = 0.02 from (0:inf);
    parameter real g_hold          = 1e-3 from (0:inf);

    real run;
    real auto_on;
    real trim;
    real c_target;
    real tuned;
    real code;
    real c1_code;
    real c2_code;
    real vin;
    real out;

    analog begin
        run     = 0.5 * (1 - tanh((V(pd, vss) - logic_threshold) / logic_width));
        auto_on = 0.5 * (1 + tanh((V(auto, vss) - logic_threshold) / logic_width));

        // trim code, one unit of the bank a step
        trim = 0.5 * (1 + tanh((V(t0, vss) - logic_threshold) / logic_width))
             + 1.0 * (1 + tanh((V(t1, vss) - logic_threshold) / logic_width))
             + 2.0 * (1 + tanh((V(t2, vss) - logic_threshold) / logic_width))
             + 4.0 * (1 + tanh((V(t3, vss) - logic_threshold) / logic_width));

        // The code AUTO tunes to. The replica is half a unit lighter than V1,
        // so its decision flips where V1 lies midway between two codes and
        // the code rounds to the nearest capacitance. A draw moves the
        // target by auto_sigma each.
        c_target = gm1 / (2 * `M_PI * fclk / 20 * (1 + auto_draw * auto_sigma));
        tuned    = min(max(floor((c_target - c1_fixed) / c1_unit + 0.5), 0), 15);

        code    = auto_on * tuned + (1 - auto_on) * trim;
        c1_code = c1_fixed + code * c1_unit;
        c2_code = c2_fixed + code * c2_unit;

        // input-referred noise, a voltage across a unit conductance
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(white, "white");
        I(noise_in) <+ flicker_noise(flicker, 1, "flicker");

        vin = V(inp, inn) + offset + offset_draw * offset_sigma + V(noise_in);

        // first integrator: gm1 in, gm2 closing the loop
        I(v1) <+ c1_code * ddt(V(v1)) + g1 * V(v1) - run * (gm1 * vin - gm2 * V(v2));

        // second integrator: gm4 in, gm3 damping
        I(v2) <+ c2_code * ddt(V(v2)) + g2 * V(v2) - run * (gm4 * V(v1) - gm3 * V(v2));

        // reset switches hold both nodes at vcm in power-down
        I(v1) <+ (1 - run) * g_hold * V(v1);
        I(v2) <+ (1 - run) * g_hold * V(v2);

        // outputs about vcm, limited
        out = V(v2) / pow(1 + pow(abs(V(v2)) / limit, sharpness), 1 / sharpness);
        V(outp, vcm) <+  0.5 * out;
        V(outn, vcm) <+ -0.5 * out;
    end
endmodule
