// Pump code search and a behavioural TDC behind one input and one output vector for the d_cosim model.

module cal_cosim #(
    parameter int A_TARGET = 13007,           // UQ1.15
    parameter int WINDOW = 650,               // UQ1.15
    parameter int START_CYCLE = 40            // clk_ref cycles after reset before the search starts
) (
    input  logic [4:0]  din,
    output logic [24:0] dout
);

    logic clk_ref, clk_fb, rst_n, tdc_enable, stage;

    assign stage = din[4];
    assign clk_ref = din[3];
    assign clk_fb = din[2];
    assign rst_n = din[1];
    assign tdc_enable = din[0];

    // TDC
    // stage toggles once a stage delay, so the ring's position is the count of its edges since enable, and the
    // outputs change at each rising fb edge as the transistor TDC's do.
    localparam longint STAGES = 9;
    localparam longint SPAN = 2 * STAGES;

    longint     position;
    logic [8:0] tdc_state;
    logic [4:0] tdc_count_a;
    logic [4:0] tdc_count_b;

    always @(posedge stage or negedge stage or negedge tdc_enable) begin
        if (!tdc_enable) position <= 0;
        else position <= position + 1;
    end

    always @(posedge clk_fb or negedge tdc_enable) begin
        if (!tdc_enable) begin
            tdc_state <= '0;
            tdc_count_a <= '0;
            tdc_count_b <= '0;
        end else begin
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
        .a_target    (16'(A_TARGET)),
        .window      (16'(WINDOW)),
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
