// Proportional charge pump of the loop model, with the current of each code bit as measured.
`include "disciplines.vams"

module pump(up, dn, c4, c3, c2, c1, c0, out, vss);
    input up, dn, c4, c3, c2, c1, c0;
    inout out, vss;
    electrical up, dn, c4, c3, c2, c1, c0, out, vss;

    parameter real up0 = 5e-6;              // A, up current of code bit 0
    parameter real up1 = 10e-6;
    parameter real up2 = 20e-6;
    parameter real up3 = 40e-6;
    parameter real up4 = 80e-6;
    parameter real dn0 = 5e-6;              // A, down current of code bit 0
    parameter real dn1 = 10e-6;
    parameter real dn2 = 20e-6;
    parameter real dn3 = 40e-6;
    parameter real dn4 = 80e-6;
    parameter real vdd = 0.7;
    parameter real width = 0.02;            // V, logic threshold smoothing

    real b0, b1, b2, b3, b4, source, sink;

    analog function real high;
        input v, vdd, width;
        real v, vdd, width;
        high = 0.5 * (1 + tanh((v - vdd / 2) / width));
    endfunction

    analog begin
        b0 = high(V(c0), vdd, width);
        b1 = high(V(c1), vdd, width);
        b2 = high(V(c2), vdd, width);
        b3 = high(V(c3), vdd, width);
        b4 = high(V(c4), vdd, width);
        source = up0 * b0 + up1 * b1 + up2 * b2 + up3 * b3 + up4 * b4;
        sink = dn0 * b0 + dn1 * b1 + dn2 * b2 + dn3 * b3 + dn4 * b4;
        I(vss, out) <+ source * high(V(up), vdd, width) - sink * high(V(dn), vdd, width);
    end
endmodule
