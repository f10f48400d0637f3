// Ring oscillator of the loop model, as an excess phase over f0 on a node.
`include "disciplines.vams"
`include "constants.vams"

module vco(vprop, vcm, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0, out);
    input vprop, vcm, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0;
    output out;
    electrical vprop, vcm, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0, out;
    electrical excess;                      // cycles ahead of f0 * t
    electrical port;                        // vprop - vcm behind the port's pole

    parameter real f0 = 4.5e9;              // Hz at vprop = vcm and the preset code
    parameter real kvp = 3e9;               // Hz/V at vcm
    parameter real kvp2 = 0;                // Hz/V^2
    parameter real kvp3 = 0;                // Hz/V^3
    parameter real swing = 0.08;            // V either side of vcm over which the cubic was fitted
    parameter real tau = 1e-12;             // s, port pole
    parameter real kint = 0.1e6;            // Hz per DAC step
    parameter real preset = 1024;           // DAC code at which the ring runs at f0
    parameter real vdd = 0.7;
    parameter real phase0 = -0.25;          // cycles at t = 0, output low
    parameter real sharpness = 5;           // tanh gain on the sine
    parameter real width = 0.02;            // V, logic threshold smoothing
    parameter real capacitance = 1e-12;
    parameter real leak = 1e-15;

    real dac_code, x, corner, proportional, freq, phase;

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

        // PORT
        I(port) <+ 1e-3 * (V(port) - V(vprop, vcm)) + 1e-3 * tau * ddt(V(port));
        x = V(port);

        // Beyond the fitted swing the cubic is carried on by its end slope, so that a large excursion in
        // acquisition does not reach the cubic's turning points.
        if (x > swing) begin
            corner = swing;
            proportional = kvp * corner + kvp2 * corner * corner + kvp3 * corner * corner * corner
                + (kvp + 2 * kvp2 * corner + 3 * kvp3 * corner * corner) * (x - corner);
        end else if (x < -swing) begin
            corner = -swing;
            proportional = kvp * corner + kvp2 * corner * corner + kvp3 * corner * corner * corner
                + (kvp + 2 * kvp2 * corner + 3 * kvp3 * corner * corner) * (x - corner);
        end else begin
            proportional = kvp * x + kvp2 * x * x + kvp3 * x * x * x;
        end

        // FREQUENCY AND PHASE
        freq = f0 + proportional + kint * (dac_code - preset);

        // Only the excess phase over f0 * t is a state, so the node stays small over a long run and keeps its
        // precision. The leak gives the node a DC path and moves the frequency by 1 mHz per cycle of excess.
        I(excess) <+ capacitance * ddt(V(excess)) - capacitance * (freq - f0) + leak * V(excess);
        phase = f0 * $abstime + V(excess) + phase0;

        // OUTPUT
        V(out) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * phase)));
    end
endmodule
