// Ring oscillator and divide-by-18 chain as one phase state, with fb taken straight from the divided phase.
`include "disciplines.vams"
`include "constants.vams"

module ring_divider(vprop, vcm, sense, fb);
    input vprop, vcm, sense;
    output fb;
    electrical vprop, vcm, sense, fb;
    electrical excess;                      // oscillator cycles ahead of f0 * t

    parameter real f0 = 4.5e9;              // Hz at vprop = vcm and the preset DAC current
    parameter real kvp = 3e9;               // Hz/V at vcm
    parameter real kvp2 = 0;                // Hz/V^2
    parameter real swing = 0.02;            // V either side of vcm over which the quadratic was fitted
    parameter real hz_per_amp = 1e13;       // Hz per A of DAC current
    parameter real current0 = 15e-6;        // A, DAC current at the preset code
    parameter real ohms = 1e4;              // V/A of the sense source
    parameter real divide = 18;
    parameter real delay = 0;               // s from an oscillator edge to its fb edge
    parameter real phase0 = 0;              // oscillator cycles at t = 0
    parameter real vdd = 0.7;
    parameter real rise = 20e-12;           // s, fb 10 to 90% rise
    parameter real capacitance = 1e-12;
    parameter real leak = 1e-15;

    real x, corner, proportional, freq, running, phase, divided, sharpness, gate;

    analog begin
        // PORT
        x = V(vprop, vcm);

        // Beyond the fitted swing the quadratic is carried on by its end slope, so that a large excursion in
        // acquisition does not reach the quadratic's turning point.
        if (x > swing) begin
            corner = swing;
            proportional = kvp * corner + kvp2 * corner * corner + (kvp + 2 * kvp2 * corner) * (x - corner);
        end else if (x < -swing) begin
            corner = -swing;
            proportional = kvp * corner + kvp2 * corner * corner + (kvp + 2 * kvp2 * corner) * (x - corner);
        end else begin
            proportional = kvp * x + kvp2 * x * x;
        end

        // FREQUENCY AND PHASE
        freq = f0 + proportional + hz_per_amp * (V(sense) / ohms - current0);

        // Only the excess phase over f0 * t is a state, so the node stays small over a long run and keeps its
        // precision. The leak gives the node a DC path. The drive is off at the operating point: there the node
        // would sit at the frequency offset times capacitance over leak, and tie vprop and the DAC current into
        // a solution that failed to converge at ff.
        running = ($abstime > 0) ? 1 : 0;
        I(excess) <+ capacitance * ddt(V(excess)) - running * capacitance * (freq - f0) + leak * V(excess);
        phase = phase0 + f0 * $abstime + V(excess);

        // FEEDBACK CLOCK
        // tanh(1.0986) = 0.8, so the sine's slope at its zero crossing sets the 10 to 90% edge. The gate holds fb
        // low for the divided cycles before the first edge, while the sine is low anyway.
        divided = (phase - f0 * delay) / divide;
        sharpness = 2 * 1.0986 / (2 * `M_PI * f0 / divide * rise);
        gate = 0.5 * (1 + tanh(40 * (divided + 0.25)));
        V(fb) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * divided))) * gate;
    end
endmodule
