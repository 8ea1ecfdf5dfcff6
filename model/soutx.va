`include "disciplines.vams"
`include "constants.vams"

module soutx_va(inp, inn, out1, out2, en, t1_3, t1_2, t1_1, t1_0, t2_3, t2_2, t2_1, t2_0, iref,
                vbias1, vbias2, vdd12, vss);
inout inp, inn, out1, out2, en, t1_3, t1_2, t1_1, t1_0, t2_3, t2_2, t2_1, t2_0, iref, vbias1, vbias2, vdd12, vss;
electrical inp, inn, out1, out2, en, t1_3, t1_2, t1_1, t1_0, t2_3, t2_2, t2_1, t2_0, iref, vbias1, vbias2, vdd12, vss;
electrical ny, nw;

// INPUT PORT
parameter real rin = 50 from (0:inf);              // termination per side to VBIAS2, Ohm
parameter real cin = 0 from [0:inf);               // capacitance per side, F

// LIMITING GAIN
parameter real gm = 0.5 from (0:inf);              // small-signal transconductance, A/V
parameter real itail = 9m from (0:inf);            // limit of the differential output current, A
parameter real voff = 0 from (-0.1:0.1);           // input offset, V

// POLE PAIR
parameter real fn = 20G from (0:inf);              // natural frequency, Hz
parameter real q = 0.6 from (0:10);                // quality factor

// OUTPUT PORTS
parameter real rl1 = 50 from (0:inf);              // OUT1 load to VBIAS1, Ohm
parameter real rl2 = 50 from (0:inf);              // OUT2 load to VBIAS2, Ohm
parameter real cout1 = 0 from [0:inf);             // F
parameter real cout2 = 0 from [0:inf);             // F

// DACS
parameter real idac1 = 0;                          // OUT1 sink at code 0 besides the pair, A
parameter real lsb1 = 0.1m from [0:inf);           // A
parameter real idac2 = 0;                          // OUT2 sink at code 0 besides the pair, A
parameter real lsb2 = 0.4m from [0:inf);           // A

// RAILS
parameter real iq1 = 0 from [0:inf);               // VBIAS1 current besides the OUT1 load when enabled, A
parameter real iq2 = 0 from [0:inf);               // VBIAS2 current besides the OUT2 load when enabled, A
parameter real iq12 = 0 from [0:inf);              // VDD12 current when enabled, A
parameter real riref = 12k from (0:inf);           // IREF pin to VSS, Ohm
parameter real vwidth = 30m from (0:inf);          // width of the logic thresholds, V

real vlogic, enabled, code1, code2, x, wn, isink1, isink2;

analog function real high;
    input v, threshold, width;
    real v, threshold, width;
    high = 0.5 * (1 + tanh((v - threshold) / width));
endfunction

analog begin
    // LOGIC INPUTS
    vlogic = 0.5 * V(vdd12, vss);
    enabled = high(V(en, vss), vlogic, vwidth);
    code1 = 8 * high(V(t1_3, vss), vlogic, vwidth) + 4 * high(V(t1_2, vss), vlogic, vwidth)
          + 2 * high(V(t1_1, vss), vlogic, vwidth) + high(V(t1_0, vss), vlogic, vwidth);
    code2 = 8 * high(V(t2_3, vss), vlogic, vwidth) + 4 * high(V(t2_2, vss), vlogic, vwidth)
          + 2 * high(V(t2_1, vss), vlogic, vwidth) + high(V(t2_0, vss), vlogic, vwidth);

    // INPUT PORT
    I(inp, vbias2) <+ V(inp, vbias2) / rin + cin * ddt(V(inp, vbias2));
    I(inn, vbias2) <+ V(inn, vbias2) / rin + cin * ddt(V(inn, vbias2));

    // LIMITING GAIN
    x = tanh(gm * (V(inp, inn) - voff) / itail);

    // POLE PAIR
    // y'' + (wn / q) y' + wn^2 y = wn^2 x, with w = y' / wn as the second state
    wn = 2 * `M_PI * fn;
    I(ny) <+ ddt(V(ny)) / wn - V(nw);
    I(nw) <+ ddt(V(nw)) / wn - (x - V(ny) - V(nw) / q);

    // SWITCHED CURRENT AND DACS
    isink1 = enabled * (0.5 * itail * (1 - V(ny)) + idac1 + lsb1 * code1);
    isink2 = enabled * (0.5 * itail * (1 + V(ny)) + idac2 + lsb2 * code2);
    I(out1, vss) <+ isink1;
    I(out2, vss) <+ isink2;

    // LOADS ON UNEQUAL RAILS
    I(vbias1, out1) <+ V(vbias1, out1) / rl1;
    I(vbias2, out2) <+ V(vbias2, out2) / rl2;
    I(out1, vss) <+ cout1 * ddt(V(out1, vss));
    I(out2, vss) <+ cout2 * ddt(V(out2, vss));

    // RAILS
    I(vbias1, vss) <+ enabled * iq1;
    I(vbias2, vss) <+ enabled * iq2;
    I(vdd12, vss) <+ enabled * iq12;
    I(iref, vss) <+ V(iref, vss) / riref;
end

endmodule
