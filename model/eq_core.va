`include "constants.vams"
`include "disciplines.vams"

module eq_core_model(inp, inn, code1, code2, code3, code4, code5, code6, code7, outp, outn, vdd, vss);
    inout inp, inn, code1, code2, code3, code4, code5, code6, code7, outp, outn, vdd, vss;
    electrical inp, inn, code1, code2, code3, code4, code5, code6, code7, outp, outn, vdd, vss;
    electrical x1, x2, y;   // biquad states and pole output, in volts

    // PER-CODE RESPONSE
    // a0 in V/V, fz, f0 and fp in Hz, index = number of code pins high
    parameter real a0_0 = 1.0 from (0:inf);
    parameter real a0_1 = 1.0 from (0:inf);
    parameter real a0_2 = 1.0 from (0:inf);
    parameter real a0_3 = 1.0 from (0:inf);
    parameter real a0_4 = 1.0 from (0:inf);
    parameter real a0_5 = 1.0 from (0:inf);
    parameter real a0_6 = 1.0 from (0:inf);
    parameter real a0_7 = 1.0 from (0:inf);
    parameter real fz_0 = 1e9 from (0:inf);
    parameter real fz_1 = 1e9 from (0:inf);
    parameter real fz_2 = 1e9 from (0:inf);
    parameter real fz_3 = 1e9 from (0:inf);
    parameter real fz_4 = 1e9 from (0:inf);
    parameter real fz_5 = 1e9 from (0:inf);
    parameter real fz_6 = 1e9 from (0:inf);
    parameter real fz_7 = 1e9 from (0:inf);
    parameter real f0_0 = 3e9 from (0:inf);
    parameter real f0_1 = 3e9 from (0:inf);
    parameter real f0_2 = 3e9 from (0:inf);
    parameter real f0_3 = 3e9 from (0:inf);
    parameter real f0_4 = 3e9 from (0:inf);
    parameter real f0_5 = 3e9 from (0:inf);
    parameter real f0_6 = 3e9 from (0:inf);
    parameter real f0_7 = 3e9 from (0:inf);
    parameter real q_0 = 0.7 from (0:inf);
    parameter real q_1 = 0.7 from (0:inf);
    parameter real q_2 = 0.7 from (0:inf);
    parameter real q_3 = 0.7 from (0:inf);
    parameter real q_4 = 0.7 from (0:inf);
    parameter real q_5 = 0.7 from (0:inf);
    parameter real q_6 = 0.7 from (0:inf);
    parameter real q_7 = 0.7 from (0:inf);
    parameter real fp_0 = 5e9 from (0:inf);
    parameter real fp_1 = 5e9 from (0:inf);
    parameter real fp_2 = 5e9 from (0:inf);
    parameter real fp_3 = 5e9 from (0:inf);
    parameter real fp_4 = 5e9 from (0:inf);
    parameter real fp_5 = 5e9 from (0:inf);
    parameter real fp_6 = 5e9 from (0:inf);
    parameter real fp_7 = 5e9 from (0:inf);

    // TERMINALS
    parameter real vlim = 0.5 from (0:inf);     // differential output limit, V
    parameter real cin = 0.0 from [0:inf);      // each input to vss, F
    parameter real vcm = 0.9;                   // output common mode above vss, V
    parameter real rout = 10.0 from (0:inf);    // each output, ohm
    parameter real vstep = 0.02 from (0:inf);   // width of each code pin's step, V

    localparam real tau = 1.0 / (`M_TWO_PI * 1e9);    // equation scale, s

    real half, count;
    real weight0, weight1, weight2, weight3, weight4, weight5, weight6, weight7;
    real a0, wz, w0, q, wp, vin, vout;

    analog begin
        // CODE COUNT
        // Each pin adds a smooth step centred on half the supply.
        half = 0.5 * V(vdd, vss);
        count = 0.5 * (7.0
            + tanh((V(code1, vss) - half) / (2.0 * vstep))
            + tanh((V(code2, vss) - half) / (2.0 * vstep))
            + tanh((V(code3, vss) - half) / (2.0 * vstep))
            + tanh((V(code4, vss) - half) / (2.0 * vstep))
            + tanh((V(code5, vss) - half) / (2.0 * vstep))
            + tanh((V(code6, vss) - half) / (2.0 * vstep))
            + tanh((V(code7, vss) - half) / (2.0 * vstep)));

        // INTERPOLATION WEIGHTS
        // Linear between the two neighbouring codes, so a code change in a transient is continuous.
        weight0 = max(0.0, 1.0 - abs(count - 0.0));
        weight1 = max(0.0, 1.0 - abs(count - 1.0));
        weight2 = max(0.0, 1.0 - abs(count - 2.0));
        weight3 = max(0.0, 1.0 - abs(count - 3.0));
        weight4 = max(0.0, 1.0 - abs(count - 4.0));
        weight5 = max(0.0, 1.0 - abs(count - 5.0));
        weight6 = max(0.0, 1.0 - abs(count - 6.0));
        weight7 = max(0.0, 1.0 - abs(count - 7.0));

        a0 = a0_0 * weight0 + a0_1 * weight1 + a0_2 * weight2 + a0_3 * weight3
            + a0_4 * weight4 + a0_5 * weight5 + a0_6 * weight6 + a0_7 * weight7;
        wz = `M_TWO_PI * (fz_0 * weight0 + fz_1 * weight1 + fz_2 * weight2 + fz_3 * weight3
            + fz_4 * weight4 + fz_5 * weight5 + fz_6 * weight6 + fz_7 * weight7);
        w0 = `M_TWO_PI * (f0_0 * weight0 + f0_1 * weight1 + f0_2 * weight2 + f0_3 * weight3
            + f0_4 * weight4 + f0_5 * weight5 + f0_6 * weight6 + f0_7 * weight7);
        q = q_0 * weight0 + q_1 * weight1 + q_2 * weight2 + q_3 * weight3
            + q_4 * weight4 + q_5 * weight5 + q_6 * weight6 + q_7 * weight7;
        wp = `M_TWO_PI * (fp_0 * weight0 + fp_1 * weight1 + fp_2 * weight2 + fp_3 * weight3
            + fp_4 * weight4 + fp_5 * weight5 + fp_6 * weight6 + fp_7 * weight7);

        // TRANSFER
        // H(s) = a0 (1 + s/wz) / ((1 + s/(q w0) + s^2/w0^2) (1 + s/wp))
        // x2 is the derivative of x1 over w0, so x1, x2 and y all stay in volts. Each state
        // equation is multiplied by the constant tau: a code-dependent factor on ddt makes
        // OpenVAF add an implicit equation that stalls the time step when the code moves.
        vin = V(inp, inn);
        I(x1) <+ tau * (ddt(V(x1)) - w0 * V(x2));
        I(x2) <+ tau * (ddt(V(x2)) - w0 * (vin - V(x1) - V(x2) / q));
        I(y) <+ tau * (ddt(V(y)) - wp * (a0 * (V(x1) + V(x2) * w0 / wz) - V(y)));

        // OUTPUT LIMIT
        vout = vlim * tanh(V(y) / vlim);

        // TERMINALS
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(outp, vss) <+ (V(outp, vss) - vcm - 0.5 * vout) / rout;
        I(outn, vss) <+ (V(outn, vss) - vcm + 0.5 * vout) / rout;
    end
endmodule
