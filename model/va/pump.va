// Proportional charge pump of the loop model, a current set by the pump code.
`include "disciplines.vams"

module pump(up, dn, out, vss);
    input up, dn;
    inout out, vss;
    electrical up, dn, out, vss;

    parameter integer code = 18;
    parameter real unit = 5e-6;             // A per code step
    parameter real vdd = 0.7;
    parameter real width = 0.02;            // V, logic threshold smoothing

    real icp;

    analog function real high;
        input v, vdd, width;
        real v, vdd, width;
        high = 0.5 * (1 + tanh((v - vdd / 2) / width));
    endfunction

    analog begin
        icp = code * unit * (high(V(up), vdd, width) - high(V(dn), vdd, width));
        I(vss, out) <+ icp;                 // from vss into out
    end
endmodule
