// rufvga behavioural model

`include "constants.vams"
`include "disciplines.vams"

module rufvga(vdd, vss, inp, inn, outp, outn, vcm, iref, clk,
              sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7,
              trim0, trim1, trim2, trim3, trim4, trim5, half, cmp_en, cmp);

    inout vdd, vss, inp, inn, outp, outn, vcm, iref, clk;
    inout sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7;
    inout trim0, trim1, trim2, trim3, trim4, trim5, half, cmp_en, cmp;
    electrical vdd, vss, inp, inn, outp, outn, vcm, iref, clk;
    electrical sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7;
    electrical trim0, trim1, trim2, trim3, trim4, trim5, half, cmp_en, cmp;

    // output pole pair states, in volts
    electrical y, w;

    // gain at 1 MHz per code (V/V)
    parameter real gain_c0 = 1.0 from (0:inf);
    parameter real gain_c1 = 2.0 from (0:inf);
    parameter real gain_c2 = 3.0 from (0:inf);
    parameter real gain_c3 = 4.0 from (0:inf);
    parameter real gain_c4 = 5.0 from (0:inf);
    parameter real gain_c5 = 6.0 from (0:inf);
    parameter real gain_c6 = 7.0 from (0:inf);
    parameter real gain_c7 = 8.0 from (0:inf);

    // natural frequency (Hz) and quality factor of the output pole pair per code
    parameter real f0_c0 = 500e6 from (0:inf);
    parameter real f0_c1 = 500e6 from (0:inf);
    parameter real f0_c2 = 500e6 from (0:inf);
    parameter real f0_c3 = 500e6 from (0:inf);
    parameter real f0_c4 = 500e6 from (0:inf);
    parameter real f0_c5 = 500e6 from (0:inf);
    parameter real f0_c6 = 500e6 from (0:inf);
    parameter real f0_c7 = 500e6 from (0:inf);
    parameter real q_c0 = 0.6 from (0:inf);
    parameter real q_c1 = 0.6 from (0:inf);
    parameter real q_c2 = 0.6 from (0:inf);
    parameter real q_c3 = 0.6 from (0:inf);
    parameter real q_c4 = 0.6 from (0:inf);
    parameter real q_c5 = 0.6 from (0:inf);
    parameter real q_c6 = 0.6 from (0:inf);
    parameter real q_c7 = 0.6 from (0:inf);

    // third-order coefficient at code 7, vout = a1 vin + a3 vin^3 (V/V^3)
    parameter real a3 = 0.0;

    // output offset, trim step and output common mode
    parameter real vos_out = 0.0;
    parameter real trim_step = 5e-3 from (0:inf);
    parameter real vocm_shift = 0.0;
    parameter real rout = 2e3 from (0:inf);

    // comparator input offset and transition width
    parameter real cmp_offset = 0.0;
    parameter real cmp_width = 0.1e-3 from (0:inf);

    // frequency that scales the pole pair's equations (rad/s)
    localparam real wref = `M_TWO_PI * 1e9;

    // supply current, and the iref input as a resistor at its bias point
    parameter real idd = 0.0 from [0:inf);
    parameter real riref = 60e3 from (0:inf);

    real vth, active, gain, f0, q, wn, scale, a1_top, ylin, ysat, yin;
    real code, ftrim, itrim, vd, enable;

    analog begin
        vth = V(vdd, vss) / 2;

        // count the select lines that are high
        active = (V(sel0, vss) > vth) + (V(sel1, vss) > vth) + (V(sel2, vss) > vth)
              + (V(sel3, vss) > vth) + (V(sel4, vss) > vth) + (V(sel5, vss) > vth)
              + (V(sel6, vss) > vth) + (V(sel7, vss) > vth);

        // pick the gain and pole pair of the code
        gain = 0.0;
        f0 = f0_c0;
        q = q_c0;
        if (active > 7.5) begin
            gain = gain_c7; f0 = f0_c7; q = q_c7;
        end else if (active > 6.5) begin
            gain = gain_c6; f0 = f0_c6; q = q_c6;
        end else if (active > 5.5) begin
            gain = gain_c5; f0 = f0_c5; q = q_c5;
        end else if (active > 4.5) begin
            gain = gain_c4; f0 = f0_c4; q = q_c4;
        end else if (active > 3.5) begin
            gain = gain_c3; f0 = f0_c3; q = q_c3;
        end else if (active > 2.5) begin
            gain = gain_c2; f0 = f0_c2; q = q_c2;
        end else if (active > 1.5) begin
            gain = gain_c1; f0 = f0_c1; q = q_c1;
        end else if (active > 0.5) begin
            gain = gain_c0; f0 = f0_c0; q = q_c0;
        end
        wn = `M_TWO_PI * f0;

        // compress the output as a3 does at code 7
        // A negative a3 becomes a tanh limit with the same cubic term, so large inputs saturate
        // instead of folding back.
        ylin = gain * V(inp, inn);
        a1_top = gain_c7;
        if (a3 < 0) begin
            ysat = sqrt(a1_top * a1_top * a1_top / (-3 * a3));
            yin = ysat * tanh(ylin / ysat);
        end else begin
            yin = ylin + a3 / (a1_top * a1_top * a1_top) * ylin * ylin * ylin;
        end

        // trim word, balanced at 32 with half on
        code = 32 * (V(trim5, vss) > vth) + 16 * (V(trim4, vss) > vth) + 8 * (V(trim3, vss) > vth)
             + 4 * (V(trim2, vss) > vth) + 2 * (V(trim1, vss) > vth) + (V(trim0, vss) > vth);
        ftrim = code - 31.5 - 0.5 * (V(half, vss) > vth);

        // output pole pair: y + ddt(y)/(wn q) + ddt(ddt(y))/wn^2 = yin + vos_out
        // Each line is scaled by wn/wref, so ddt() keeps a constant factor. With wn inside it, OpenVAF made
        // implicit equations that stalled the transient when the select lines change wn.
        scale = wn / wref;
        I(w) <+ scale * V(w) - ddt(V(y)) / wref;
        I(y) <+ scale * (V(y) + V(w) / q - yin - vos_out) + ddt(V(w)) / wref;

        // outputs behind rout, trim current sunk from outn for a positive ftrim
        itrim = trim_step * ftrim / (2 * rout);
        I(outp, vss) <+ (V(outp, vss) - V(vcm, vss) - vocm_shift - V(y) / 2) / rout - itrim;
        I(outn, vss) <+ (V(outn, vss) - V(vcm, vss) - vocm_shift + V(y) / 2) / rout + itrim;

        // comparator: high when outp is above outn, while enabled
        vd = V(outp, outn) + cmp_offset;
        enable = V(cmp_en, vss) > vth;
        V(cmp, vss) <+ enable * V(vdd, vss) * 0.5 * (1 + tanh(vd / cmp_width));

        // supply
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / riref;
    end
endmodule
