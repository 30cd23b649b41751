// one half of a source-follower-coupled cell of jorf, in increments about its operating point

`include "disciplines.vams"

module jorf_half(inp, x, out, y);
    inout inp, x, out, y;
    electrical inp, x, out, y;
    electrical bank1, bank2, bank3;

    // followers: m1 from inp to out with its drain on x, m2 from y to out, m3 from x to y;
    // m1's vsd follows the output, so its output conductance carries curvature too
    parameter real gm1 = 0.5e-3 from (0:inf);
    parameter real g2_1 = 0.0;
    parameter real g3_1 = 0.0;
    parameter real gds1 = 5e-6 from [0:inf);
    parameter real gd2_1 = 0.0;
    parameter real gd3_1 = 0.0;
    parameter real gm2 = 0.5e-3 from (0:inf);
    parameter real g2_2 = 0.0;
    parameter real g3_2 = 0.0;
    parameter real gds2 = 5e-6 from [0:inf);
    parameter real gm3 = 0.5e-3 from (0:inf);
    parameter real g2_3 = 0.0;
    parameter real g3_3 = 0.0;

    // current sources: ib1 sinks x, ib2 feeds y; gy holds m3's gds with ib2's
    parameter real go1 = 1e-7 from [0:inf);
    parameter real gy = 1e-6 from [0:inf);

    // bias currents and the operating point's vds and vdss
    parameter real i1 = 60e-6 from (0:inf);
    parameter real i3 = 150e-6 from (0:inf);
    parameter real vsd1 = 0.5 from (0:inf);
    parameter real vdss1 = 0.2 from (0:inf);
    parameter real vsd2 = 0.5 from (0:inf);
    parameter real vdss2 = 0.2 from (0:inf);
    parameter real vsd3 = 1.0 from (0:inf);
    parameter real vdss3 = 0.2 from (0:inf);
    parameter real vds_b1 = 0.5 from (0:inf);
    parameter real vdss_b1 = 0.2 from (0:inf);
    parameter real vsd_b2 = 0.5 from (0:inf);
    parameter real vdss_b2 = 0.2 from (0:inf);

    // capacitances: c_ab is row a's share of the pair, so the gate and channel sides of a
    // device may differ; c_a is a's capacitance to ground
    parameter real c_inp_x = 0.0;
    parameter real c_x_inp = 0.0;
    parameter real c_inp_out = 0.0;
    parameter real c_out_inp = 0.0;
    parameter real c_inp_y = 0.0;
    parameter real c_y_inp = 0.0;
    parameter real c_x_out = 0.0;
    parameter real c_out_x = 0.0;
    parameter real c_x_y = 0.0;
    parameter real c_y_x = 0.0;
    parameter real c_out_y = 0.0;
    parameter real c_y_out = 0.0;
    parameter real c_inp = 0.0;
    parameter real c_x = 0.0;
    parameter real c_out = 0.0;
    parameter real c_y = 0.0;

    // switched part of each bank at the code, through its switches' on-resistance: bank 1
    // from x to out, bank 2 from out to ground, bank 3 from y to ground
    parameter real cb1 = 0.0 from [0:inf);
    parameter real rb1 = 1.0 from (0:inf);
    parameter real cb2 = 0.0 from [0:inf);
    parameter real rb2 = 1.0 from (0:inf);
    parameter real cb3 = 0.0 from [0:inf);
    parameter real rb3 = 1.0 from (0:inf);

    // sharpness of the cut-off knee, in units of the bias current
    parameter real knee = 20.0 from (0:inf);

    // bias current scaled by 1 + drive, held above zero: a follower cannot pull back more than it carries
    analog function real cutoff;
        input drive, knee;
        real drive, knee, u;
        begin
            u = knee * (1.0 + drive);
            if (u > 0.0)
                cutoff = (u + ln(1.0 + exp(-u))) / knee;
            else
                cutoff = ln(1.0 + exp(u)) / knee;
        end
    endfunction

    // share of the saturation current left at vds, square law below vdss
    analog function real triode;
        input vds, vdss;
        real vds, vdss, ratio;
        begin
            ratio = vds / vdss;
            if (ratio >= 1.0)
                triode = 1.0;
            else if (ratio > 0.0)
                triode = ratio * (2.0 - ratio);
            else
                triode = 2.0 * ratio;
        end
    endfunction

    real vsg1, vsg2, vsg3, vsd1_signal, drive1, drive2, drive3;
    real i_m1, i_m2, i_m3, i_b1, i_b2;

    analog begin
        // follower drives
        vsg1 = V(out) - V(inp);
        vsg2 = -V(y);
        vsg3 = V(y) - V(x);
        vsd1_signal = V(out) - V(x);
        drive1 = gm1 * vsg1 + g2_1 * vsg1 * vsg1 + g3_1 * vsg1 * vsg1 * vsg1;
        drive2 = gm2 * vsg2 + g2_2 * vsg2 * vsg2 + g3_2 * vsg2 * vsg2 * vsg2;
        drive3 = gm3 * vsg3 + g2_3 * vsg3 * vsg3 + g3_3 * vsg3 * vsg3 * vsg3;

        // signal currents: m1 out to x, m2 into out, m3 y to ground, ib1 x to ground, ib2 into y
        i_m1 = i1 * (cutoff(drive1 / i1, knee) * triode(vsd1 + vsd1_signal, vdss1)
                     / (cutoff(0.0, knee) * triode(vsd1, vdss1)) - 1.0)
               + gds1 * vsd1_signal + gd2_1 * vsd1_signal * vsd1_signal
               + gd3_1 * vsd1_signal * vsd1_signal * vsd1_signal;
        i_m2 = i1 * (cutoff(drive2 / i1, knee) * triode(vsd2 - V(out), vdss2)
                     / (cutoff(0.0, knee) * triode(vsd2, vdss2)) - 1.0) - gds2 * V(out);
        i_m3 = i3 * (cutoff(drive3 / i3, knee) * triode(vsd3 + V(y), vdss3)
                     / (cutoff(0.0, knee) * triode(vsd3, vdss3)) - 1.0);
        i_b1 = i1 * (triode(vds_b1 + V(x), vdss_b1) / triode(vds_b1, vdss_b1) - 1.0) + go1 * V(x);
        i_b2 = i3 * (triode(vsd_b2 - V(y), vdss_b2) / triode(vsd_b2, vdss_b2) - 1.0) - gy * V(y);

        I(out, x) <+ i_m1;
        I(out) <+ -i_m2;
        I(y) <+ i_m3 - i_b2;
        I(x) <+ i_b1;

        // floating and grounded capacitances
        I(inp) <+ ddt(c_inp_x * (V(inp) - V(x)) + c_inp_out * (V(inp) - V(out))
                      + c_inp_y * (V(inp) - V(y)) + c_inp * V(inp));
        I(x) <+ ddt(c_x_inp * (V(x) - V(inp)) + c_x_out * (V(x) - V(out))
                    + c_x_y * (V(x) - V(y)) + c_x * V(x));
        I(out) <+ ddt(c_out_inp * (V(out) - V(inp)) + c_out_x * (V(out) - V(x))
                      + c_out_y * (V(out) - V(y)) + c_out * V(out));
        I(y) <+ ddt(c_y_inp * (V(y) - V(inp)) + c_y_x * (V(y) - V(x))
                    + c_y_out * (V(y) - V(out)) + c_y * V(y));

        // banks
        I(x, bank1) <+ ddt(cb1 * V(x, bank1));
        I(bank1, out) <+ V(bank1, out) / rb1;
        I(out, bank2) <+ ddt(cb2 * V(out, bank2));
        I(bank2) <+ V(bank2) / rb2;
        I(y, bank3) <+ ddt(cb3 * V(y, bank3));
        I(bank3) <+ V(bank3) / rb3;
    end
endmodule
