// Bang-bang integral accumulator that steps the integral DAC code.
module integral_path (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic        acquire,
    input  logic        hold,
    input  logic [10:0] preset,
    output logic [10:0] dac_code
);

    localparam int ACQUIRE_VOTES = 2;
    localparam int TRACK_VOTES = 16;
    localparam logic [10:0] CODE_MAX = 11'd2047;

    logic       early_sampled;
    logic [5:0] votes;          // signed, -16 to 16
    logic [5:0] votes_next;
    logic [5:0] threshold;
    logic       step_up;
    logic       step_down;

    // DECISION SAMPLE
    // The detector settles within 1 ns of the rising edge, so the decision is taken on the falling edge.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) early_sampled <= 1'b0;
        else early_sampled <= early;
    end

    // VOTE COUNTER
    assign threshold = acquire ? 6'(ACQUIRE_VOTES) : 6'(TRACK_VOTES);
    assign votes_next = early_sampled ? votes - 6'd1 : votes + 6'd1;
    assign step_up = !early_sampled && $signed(votes_next) >= $signed(threshold);
    assign step_down = early_sampled && $signed(votes_next) <= -$signed(threshold);

    // The reset loads the preset input, so reset and preset load share one path and the code is
    // known from the first instant of reset.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            votes <= '0;
            dac_code <= preset;
        end else if (hold) begin
            votes <= '0;
        end else if (step_up || step_down) begin
            votes <= '0;
            if (step_up && dac_code != CODE_MAX) dac_code <= dac_code + 11'd1;
            if (step_down && dac_code != '0) dac_code <= dac_code - 11'd1;
        end else begin
            votes <= votes_next;
        end
    end

endmodule
