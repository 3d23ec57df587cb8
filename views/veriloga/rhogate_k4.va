// rhogate_k4: Verilog-A model, a conductance between VDD and VVDD chosen by the gates
// Generated file, do not edit: written by
// make table-views (python3 -m rhogate.views.behavioural) from signoff run signoff/rhogate.toml in bash .ci/run of 2026-12-20 on commit d98c7d1:
// the cond bench at tt (g_c00_ms .. g_c15_ms) and the leak bench at tt, 27 C (i_off_na = 3.78765 nA).
// Valid at tt, 1.2 V, 27 C only. Each G(c) is a linear conductance taken at a 1 mA DC load,
// a drop of 24.8 to 30.8 mV over the codes; the legs are not linear resistors far from
// that drop. Not for ss or ff, another supply or temperature. G_off = i_off / vdd with VVDD at 0 V,
// the full 1.2 V across every leg. No decap, no gate capacitance: DC and slow steps only.
//
// Pins as the block's: VDD VVDD VSS G0 G1 G2 G3 GB. I(VDD, VVDD) = G V(VDD, VVDD), and no
// current in VSS or any gate. Gate Gi counts as on (its leg on, code bit i = 1) when V(Gi, VSS)
// is below half of V(VDD, VSS), GB likewise; each switches smoothly over a few vswitch about
// that point. The states are those of views/verilog/rhogate_k4.v, in mS:
//   GB on (at VSS, normal use)          G = G(c), the table
//   GB off and c = 0 (every gate at VDD) G = G_off, the off state
//   GB off and c > 0 (bias leg off)     G = G(c) - G(0)
// Between them G is the weighted sum of the states, with weights that are products of the
// gates' smooth on-levels, so it is continuous in every gate voltage for the solver.
// Compile: openvaf rhogate_k4.va (make veriloga writes build/veriloga/rhogate_k4.osdi).

`include "disciplines.vams"

module rhogate_k4(VDD, VVDD, VSS, G0, G1, G2, G3, GB);
    inout VDD, VVDD, VSS;
    input G0, G1, G2, G3, GB;
    electrical VDD, VVDD, VSS, G0, G1, G2, G3, GB;

    // width of each gate's switching about half of V(VDD, VSS), in V: a gate 19.1 vswitch
    // (0.19 V by default) or more from that point is exactly on or off
    parameter real vswitch = 0.01 from (0:inf);

    real half, on0, on1, on2, on3, on_b, g_bias_on_ms, g_bias_off_ms, g_ms;
    real w00, w01, w02, w03, w04, w05, w06, w07, w08, w09, w10, w11, w12, w13, w14, w15;

    analog begin
        half = V(VDD, VSS) / 2;
        // on-level of each gate: 1 with the gate low (leg on), 0 with it high
        on0 = 0.5 * (1 + tanh((half - V(G0, VSS)) / vswitch));
        on1 = 0.5 * (1 + tanh((half - V(G1, VSS)) / vswitch));
        on2 = 0.5 * (1 + tanh((half - V(G2, VSS)) / vswitch));
        on3 = 0.5 * (1 + tanh((half - V(G3, VSS)) / vswitch));
        on_b = 0.5 * (1 + tanh((half - V(GB, VSS)) / vswitch));

        // weight of code c: 1 for the code the gates give, 0 for every other
        w00 = (1 - on3) * (1 - on2) * (1 - on1) * (1 - on0);
        w01 = (1 - on3) * (1 - on2) * (1 - on1) * on0;
        w02 = (1 - on3) * (1 - on2) * on1 * (1 - on0);
        w03 = (1 - on3) * (1 - on2) * on1 * on0;
        w04 = (1 - on3) * on2 * (1 - on1) * (1 - on0);
        w05 = (1 - on3) * on2 * (1 - on1) * on0;
        w06 = (1 - on3) * on2 * on1 * (1 - on0);
        w07 = (1 - on3) * on2 * on1 * on0;
        w08 = on3 * (1 - on2) * (1 - on1) * (1 - on0);
        w09 = on3 * (1 - on2) * (1 - on1) * on0;
        w10 = on3 * (1 - on2) * on1 * (1 - on0);
        w11 = on3 * (1 - on2) * on1 * on0;
        w12 = on3 * on2 * (1 - on1) * (1 - on0);
        w13 = on3 * on2 * (1 - on1) * on0;
        w14 = on3 * on2 * on1 * (1 - on0);
        w15 = on3 * on2 * on1 * on0;

        // G(c) in mS with the bias leg on
        g_bias_on_ms = w00 * 32.5146
            + w01 * 33.0329
            + w02 * 33.5506
            + w03 * 34.0679
            + w04 * 34.5848
            + w05 * 35.1028
            + w06 * 35.6204
            + w07 * 36.1375
            + w08 * 36.6525
            + w09 * 37.1697
            + w10 * 37.6864
            + w11 * 38.2026
            + w12 * 38.7183
            + w13 * 39.2353
            + w14 * 39.7518
            + w15 * 40.2679;

        // the bias leg off: the off state G_off at code 0, G(c) - G(0) at codes 1 .. 15
        g_bias_off_ms = w00 * 3.15637e-06
            + w01 * (33.0329 - 32.5146)
            + w02 * (33.5506 - 32.5146)
            + w03 * (34.0679 - 32.5146)
            + w04 * (34.5848 - 32.5146)
            + w05 * (35.1028 - 32.5146)
            + w06 * (35.6204 - 32.5146)
            + w07 * (36.1375 - 32.5146)
            + w08 * (36.6525 - 32.5146)
            + w09 * (37.1697 - 32.5146)
            + w10 * (37.6864 - 32.5146)
            + w11 * (38.2026 - 32.5146)
            + w12 * (38.7183 - 32.5146)
            + w13 * (39.2353 - 32.5146)
            + w14 * (39.7518 - 32.5146)
            + w15 * (40.2679 - 32.5146);

        g_ms = on_b * g_bias_on_ms + (1 - on_b) * g_bias_off_ms;
        I(VDD, VVDD) <+ 1e-3 * g_ms * V(VDD, VVDD);
    end
endmodule
