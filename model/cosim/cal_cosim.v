// Pump code search and a behavioural TDC behind one input and one output vector for the d_cosim model.
`timescale 1fs / 1fs

module cal_cosim #(
    parameter int START_CYCLE = 40            // clk_ref cycles after reset before the search starts
) (
    input  logic [3:0]  din,
    input  logic [15:0] a_target,             // UQ1.15
    input  logic [15:0] window,               // UQ1.15
    input  logic [15:0] stage_delay,          // fs
    output logic [24:0] dout
);

    logic clk_ref, clk_fb, rst_n, tdc_enable;

    assign clk_ref = din[3];
    assign clk_fb = din[2];
    assign rst_n = din[1];
    assign tdc_enable = din[0];

    // TDC
    // The ring starts at enable and moves on a stage each stage delay, so its position at a rising fb edge is
    // the simulation time since enable over the stage delay, which d_cosim passes in. The outputs change at each
    // rising fb edge as the transistor TDC's do. A ring of edge events in the deck would force a SPICE step
    // every stage delay.
    localparam longint STAGES = 9;
    localparam longint SPAN = 2 * STAGES;

    longint     enabled_at;
    longint     position;
    logic [8:0] tdc_state;
    logic [4:0] tdc_count_a;
    logic [4:0] tdc_count_b;

    always @(posedge tdc_enable) enabled_at = longint'($time);

    always @(posedge clk_fb or negedge tdc_enable) begin
        if (!tdc_enable) begin
            tdc_state <= '0;
            tdc_count_a <= '0;
            tdc_count_b <= '0;
        end else begin
            position = (longint'($time) - enabled_at) / longint'(stage_delay);
            for (int k = 0; k < int'(STAGES); k++)
                tdc_state[k] <= position > longint'(k) ? 1'(((position - longint'(k) + STAGES - 1) / STAGES) % 2)
                                                       : 1'b0;
            tdc_count_a <= 5'((position / SPAN) % 32);
            tdc_count_b <= 5'(((position + STAGES) / SPAN) % 32);
        end
    end

    // START
    logic [7:0] ref_count;
    logic       start;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ref_count <= '0;
            start <= 1'b0;
        end else begin
            if (ref_count != 8'hff) ref_count <= ref_count + 1'b1;
            start <= ref_count == 8'(START_CYCLE);
        end
    end

    // SEARCH
    logic        mod, busy, done, fail;
    logic [4:0]  code;
    logic [15:0] metric;

    cal_control control (
        .clk_ref     (clk_ref),
        .clk_fb      (clk_fb),
        .rst_n       (rst_n),
        .start       (start),
        .default_code(5'd18),
        .a_target    (a_target),
        .window      (window),
        .tdc_state   (tdc_state),
        .tdc_count_a (tdc_count_a),
        .tdc_count_b (tdc_count_b),
        .mod         (mod),
        .code        (code),
        .busy        (busy),
        .done        (done),
        .fail        (fail),
        .metric      (metric)
    );

    assign dout = {mod, code, busy, done, fail, metric};

endmodule
