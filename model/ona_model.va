// -----------------------------------------------------------------------------
// ona_model.va  DAC and four-segment sink of the Onastim channel
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// logic line as a smooth 0 to 1 level
`define LEVEL(v) (0.5 + 0.5*tanh(((v) - vth)/vw))

module ona_model(code0, code1, code2, code3, code4, code5,
                 wake, seg0, seg1, seg2, seg3, cath, anod, sink, vss);
    input code0, code1, code2, code3, code4, code5;
    input wake, seg0, seg1, seg2, seg3, cath, anod;
    inout sink, vss;
    electrical code0, code1, code2, code3, code4, code5;
    electrical wake, seg0, seg1, seg2, seg3, cath, anod, sink, vss;

    // phase levels delayed by tedge
    electrical cath_late, anod_late;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // logic threshold and the width of its smooth step
    parameter real vth = 0.9;
    parameter real vw  = 0.05;

    // DAC bit currents and the current at code 0
    parameter real ibit0 = 0.1e-6;
    parameter real ibit1 = 0.2e-6;
    parameter real ibit2 = 0.4e-6;
    parameter real ibit3 = 0.8e-6;
    parameter real ibit4 = 1.6e-6;
    parameter real ibit5 = 3.2e-6;
    parameter real izero = 0;

    // SINK levels of the gain tables: v0 + i*dv, i = 0 to 8
    parameter real v0 = 0.5;
    parameter real dv = 0.5;

    // gain of each segment alone (SINK current over IDAC) at the table levels
    parameter real a0_0 = 6, a0_1 = 6, a0_2 = 6, a0_3 = 6, a0_4 = 6, a0_5 = 6, a0_6 = 6, a0_7 = 6, a0_8 = 6;
    parameter real a1_0 = 6, a1_1 = 6, a1_2 = 6, a1_3 = 6, a1_4 = 6, a1_5 = 6, a1_6 = 6, a1_7 = 6, a1_8 = 6;
    parameter real a2_0 = 6, a2_1 = 6, a2_2 = 6, a2_3 = 6, a2_4 = 6, a2_5 = 6, a2_6 = 6, a2_7 = 6, a2_8 = 6;
    parameter real a3_0 = 6, a3_1 = 6, a3_2 = 6, a3_3 = 6, a3_4 = 6, a3_5 = 6, a3_6 = 6, a3_7 = 6, a3_8 = 6;

    // four segments together over the sum of the four alone
    parameter real r_0 = 1, r_1 = 1, r_2 = 1, r_3 = 1, r_4 = 1, r_5 = 1, r_6 = 1, r_7 = 1, r_8 = 1;

    // charge of the SINK capacitance from the first level, one and four segments on
    parameter real q1_0 = 0, q1_1 = 0, q1_2 = 0, q1_3 = 0, q1_4 = 0, q1_5 = 0, q1_6 = 0, q1_7 = 0, q1_8 = 0;
    parameter real q4_0 = 0, q4_1 = 0, q4_2 = 0, q4_3 = 0, q4_4 = 0, q4_5 = 0, q4_6 = 0, q4_7 = 0, q4_8 = 0;

    // bridge charge of each phase, given at its start over tedge
    parameter real q_cath = 0;
    parameter real q_anod = 0;
    parameter real tedge  = 50e-9;

    // -------------------------------------------------------------------------
    // Table of nine levels, each step rounded over a tenth of its interval
    // -------------------------------------------------------------------------

    // ln(1 + exp(x)), kept finite for the wild voltages of Newton steps
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30)
                softplus = x;
            else if (x < -30)
                softplus = exp(x);
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real ramp;
        input u;
        real u;
        begin
            ramp = 0.1*(softplus(u/0.1) - softplus((u - 1)/0.1));
        end
    endfunction

    analog function real table9;
        input v, start, step, y0, y1, y2, y3, y4, y5, y6, y7, y8;
        real v, start, step, y0, y1, y2, y3, y4, y5, y6, y7, y8;
        real x;
        begin
            x = (v - start)/step;
            table9 = y0 + (y1 - y0)*ramp(x) + (y2 - y1)*ramp(x - 1)
                        + (y3 - y2)*ramp(x - 2) + (y4 - y3)*ramp(x - 3)
                        + (y5 - y4)*ramp(x - 4) + (y6 - y5)*ramp(x - 5)
                        + (y7 - y6)*ramp(x - 6) + (y8 - y7)*ramp(x - 7);
        end
    endfunction

    real idac, vs, on, e0, e1, e2, e3, four, ratio, q_one, q_four, isink;
    real g0, g1, g2, g3, sc, sa, rise_c, rise_a, iedge;

    analog begin

        // DAC: sum of the bit currents of the code
        idac = izero + ibit0*`LEVEL(V(code0)) + ibit1*`LEVEL(V(code1))
                     + ibit2*`LEVEL(V(code2)) + ibit3*`LEVEL(V(code3))
                     + ibit4*`LEVEL(V(code4)) + ibit5*`LEVEL(V(code5));

        // segment enables, awake only
        on = `LEVEL(V(wake));
        e0 = on*`LEVEL(V(seg0));
        e1 = on*`LEVEL(V(seg1));
        e2 = on*`LEVEL(V(seg2));
        e3 = on*`LEVEL(V(seg3));
        four = e0*e1*e2*e3;

        // gains at the SINK voltage, scaled by the four-on ratio when all conduct
        vs = V(sink, vss);
        g0 = table9(vs, v0, dv, a0_0, a0_1, a0_2, a0_3, a0_4, a0_5, a0_6, a0_7, a0_8);
        g1 = table9(vs, v0, dv, a1_0, a1_1, a1_2, a1_3, a1_4, a1_5, a1_6, a1_7, a1_8);
        g2 = table9(vs, v0, dv, a2_0, a2_1, a2_2, a2_3, a2_4, a2_5, a2_6, a2_7, a2_8);
        g3 = table9(vs, v0, dv, a3_0, a3_1, a3_2, a3_3, a3_4, a3_5, a3_6, a3_7, a3_8);
        ratio = 1 + four*(table9(vs, v0, dv, r_0, r_1, r_2, r_3, r_4, r_5, r_6, r_7, r_8) - 1);

        // below the table the mirrors leave saturation, smoothly to zero at 0 V
        isink = idac*ratio*(e0*g0 + e1*g1 + e2*g2 + e3*g3)*tanh(0.6*softplus(vs/0.03));

        // SINK charge between its one-on and four-on tables
        q_one  = table9(vs, v0, dv, q1_0, q1_1, q1_2, q1_3, q1_4, q1_5, q1_6, q1_7, q1_8);
        q_four = table9(vs, v0, dv, q4_0, q4_1, q4_2, q4_3, q4_4, q4_5, q4_6, q4_7, q4_8);

        // bridge charge at each phase start: the phase level less its delayed
        // copy, rising edges only, carries one charge over tedge
        sc = `LEVEL(V(cath));
        sa = `LEVEL(V(anod));
        I(cath_late) <+ V(cath_late) - sc + tedge*ddt(V(cath_late));
        I(anod_late) <+ V(anod_late) - sa + tedge*ddt(V(anod_late));
        rise_c = sc - V(cath_late);
        rise_a = sa - V(anod_late);
        iedge = q_cath*(rise_c + sqrt(rise_c*rise_c + 1e-6) - 1e-3)/(2*tedge)
              + q_anod*(rise_a + sqrt(rise_a*rise_a + 1e-6) - 1e-3)/(2*tedge);

        I(sink, vss) <+ isink + iedge + ddt(q_one + four*(q_four - q_one));
    end

endmodule
