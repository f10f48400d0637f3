// Ring oscillator of the loop model, as an excess phase over f0 on a node.
`include "disciplines.vams"
`include "constants.vams"

module vco(vprop, vcm, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0, out);
    input vprop, vcm, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0;
    output out;
    electrical vprop, vcm, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0, out;
    electrical excess;                      // cycles ahead of f0 * t

    parameter real f0 = 4.5e9;              // Hz at vprop = vcm and mid-scale code
    parameter real kvp = 3e9;               // Hz/V
    parameter real kint = 0.1e6;            // Hz per DAC step
    parameter real vdd = 0.7;
    parameter real phase0 = -0.25;          // cycles at t = 0, output low
    parameter real sharpness = 5;           // tanh gain on the sine
    parameter real width = 0.02;            // V, logic threshold smoothing
    parameter real capacitance = 1e-12;
    parameter real leak = 1e-15;

    real dac_code, freq, phase;

    analog function real high;
        input v, vdd, width;
        real v, vdd, width;
        high = 0.5 * (1 + tanh((v - vdd / 2) / width));
    endfunction

    analog begin
        // DAC CODE
        dac_code = 1024 * high(V(d10), vdd, width) + 512 * high(V(d9), vdd, width)
            + 256 * high(V(d8), vdd, width) + 128 * high(V(d7), vdd, width) + 64 * high(V(d6), vdd, width)
            + 32 * high(V(d5), vdd, width) + 16 * high(V(d4), vdd, width) + 8 * high(V(d3), vdd, width)
            + 4 * high(V(d2), vdd, width) + 2 * high(V(d1), vdd, width) + high(V(d0), vdd, width);

        // FREQUENCY AND PHASE
        freq = f0 + kvp * (V(vprop) - V(vcm)) + kint * (dac_code - 1024);

        // Only the excess phase over f0 * t is a state, so the node stays small over a long run and keeps its
        // precision. The leak gives the node a DC path and moves the frequency by 1 mHz per cycle of excess.
        I(excess) <+ capacitance * ddt(V(excess)) - capacitance * (freq - f0) + leak * V(excess);
        phase = f0 * $abstime + V(excess) + phase0;

        // OUTPUT
        V(out) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * phase)));
    end
endmodule
