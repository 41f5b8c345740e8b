// Parameters per corner: models/lf4_filter_params.csv, written by tools/fit_model.py.

`include "constants.vams"
`include "disciplines.vams"

module lf4_filter(in, out, t0, t1, t2, t3, t4, vdd, vss);
    inout in, out, t0, t1, t2, t3, t4, vdd, vss;
    electrical in, out, t0, t1, t2, t3, t4, vdd, vss;
    electrical v1, v2, v3, x1, x2, x3, x4;

    // bias: tail current k (a + c) / (b - c), supply current idd0 + idd1 I
    parameter real k = 1e-7 from (0:inf);
    parameter real a = 62;
    parameter real b = 42;
    parameter real idd0 = 0;
    parameter real idd1 = 9;

    // OTA: each quantity's log a quadratic in ln(I / 1 uA)
    parameter real gm_0 = -10.4;
    parameter real gm_1 = 0.5;
    parameter real gm_2 = 0;
    parameter real tz_0 = -21;
    parameter real tz_1 = 0;
    parameter real tz_2 = 0;
    parameter real tp_0 = -21;
    parameter real tp_1 = 0;
    parameter real tp_2 = 0;
    parameter real a0_0 = 6.2;
    parameter real a0_1 = 0;
    parameter real a0_2 = 0;
    parameter real n_0 = 1.1;
    parameter real n_1 = 0;
    parameter real n_2 = 0;
    parameter real vl = 0.3 from (0:inf);
    parameter real offset = 0;

    // between each OTA's inputs, the current into one input per volt on the other (cpn into the
    // non-inverting input); each input's own capacitance is in the node totals
    parameter real cpn = 0;
    parameter real cnp = 0;

    // node totals without the output load
    parameter real c1 = 16e-12 from (0:inf);
    parameter real c2 = 16.5e-12 from (0:inf);
    parameter real c3 = 11.5e-12 from (0:inf);
    parameter real c4 = 3.8e-12 from (0:inf);

    real code, itail, lx, gm, tz, tp, go, n, mid;
    real d1, d2, d3, d4;

    analog begin
        mid = V(vdd, vss) / 2;
        code = (V(t0, vss) > mid ? 1 : 0) + (V(t1, vss) > mid ? 2 : 0) + (V(t2, vss) > mid ? 4 : 0)
             + (V(t3, vss) > mid ? 8 : 0) + (V(t4, vss) > mid ? 16 : 0);
        itail = k * (a + code) / (b - code);
        lx = ln(itail / 1e-6);
        gm = exp(gm_0 + gm_1 * lx + gm_2 * lx * lx);
        tz = exp(tz_0 + tz_1 * lx + tz_2 * lx * lx);
        tp = exp(tp_0 + tp_1 * lx + tp_2 * lx * lx);
        go = gm / exp(a0_0 + a0_1 * lx + a0_2 * lx * lx);
        n = exp(n_0 + n_1 * lx + n_2 * lx * lx);

        // differential inputs through the OTA's linear range; the offset is OTA1's
        d1 = vl * tanh((V(in, vss) - V(v2, vss) + offset) / vl);
        d2 = vl * tanh((V(v1, vss) - V(v3, vss)) / vl);
        d3 = vl * tanh((V(v2, vss) - V(out, vss)) / vl);
        d4 = vl * tanh((V(v3, vss) - V(out, vss)) / vl);

        // the pole of each OTA's Gm on a unit node: x = d / (1 + s tp)
        I(x1, vss) <+ V(x1, vss) - d1 + tp * ddt(V(x1, vss));
        I(x2, vss) <+ V(x2, vss) - d2 + tp * ddt(V(x2, vss));
        I(x3, vss) <+ V(x3, vss) - d3 + tp * ddt(V(x3, vss));
        I(x4, vss) <+ V(x4, vss) - d4 + tp * ddt(V(x4, vss));

        // output currents gm (1 + s tz) x into each node, the output conductance about mid-supply
        I(v1, vss) <+ -gm * (V(x1, vss) + tz * ddt(V(x1, vss))) + go * (V(v1, vss) - mid) + c1 * ddt(V(v1, vss));
        I(v2, vss) <+ -gm * (V(x2, vss) + tz * ddt(V(x2, vss))) + go * (V(v2, vss) - mid) + c2 * ddt(V(v2, vss));
        I(v3, vss) <+ -gm * (V(x3, vss) + tz * ddt(V(x3, vss))) + go * (V(v3, vss) - mid) + c3 * ddt(V(v3, vss));
        I(out, vss) <+ -gm * (V(x4, vss) + tz * ddt(V(x4, vss))) + go * (V(out, vss) - mid) + c4 * ddt(V(out, vss));

        // the couplings between the OTAs' inputs: OTA1 (in, v2), OTA2 (v1, v3), OTA3 (v2, out), OTA4 (v3, out)
        I(v2, vss) <+ -cnp * ddt(V(in, vss));
        I(v1, vss) <+ -cpn * ddt(V(v3, vss));
        I(v3, vss) <+ -cnp * ddt(V(v1, vss));
        I(v2, vss) <+ -cpn * ddt(V(out, vss));
        I(out, vss) <+ -cnp * ddt(V(v2, vss));
        I(v3, vss) <+ -cpn * ddt(V(out, vss));
        I(out, vss) <+ -cnp * ddt(V(v3, vss));

        // each OTA's output noise, white
        I(v1, vss) <+ white_noise(4 * `P_K * $temperature * n * gm, "ota1");
        I(v2, vss) <+ white_noise(4 * `P_K * $temperature * n * gm, "ota2");
        I(v3, vss) <+ white_noise(4 * `P_K * $temperature * n * gm, "ota3");
        I(out, vss) <+ white_noise(4 * `P_K * $temperature * n * gm, "ota4");

        // the block's supply current
        I(vdd, vss) <+ idd0 + idd1 * itail;
    end
endmodule
