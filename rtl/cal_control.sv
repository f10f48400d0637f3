// Pump code search on the bandwidth metric, with the metric's crossing from clk_fb to clk_ref.
module cal_control #(
    parameter int WATCHDOG_CYCLES = 4096      // clk_ref cycles allowed for one measurement
) (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  default_code,
    input  logic [15:0] a_target,
    input  logic [15:0] window,
    input  logic [8:0]  tdc_state,
    input  logic [4:0]  tdc_count_a,
    input  logic [4:0]  tdc_count_b,
    output logic        mod,
    output logic [4:0]  code,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [15:0] metric
);

    localparam logic [4:0] CODE_LOW = 5'd10;
    localparam logic [4:0] CODE_HIGH = 5'd31;
    localparam int WATCHDOG_WIDTH = $clog2(WATCHDOG_CYCLES + 1);

    // RESET SYNCHRONIZERS
    logic [1:0] reset_ref_chain;
    logic [1:0] reset_fb_chain;
    logic       reset_ref_n;
    logic       reset_fb_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) reset_ref_chain <= '0;
        else reset_ref_chain <= {reset_ref_chain[0], 1'b1};
    end

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) reset_fb_chain <= '0;
        else reset_fb_chain <= {reset_fb_chain[0], 1'b1};
    end

    assign reset_ref_n = reset_ref_chain[1];
    assign reset_fb_n = reset_fb_chain[1];

    // MEASUREMENT REQUEST
    // Each request is a step of a 2-bit Gray sequence, so a restart shorter than a clk_fb cycle is never
    // lost, and a late answer to an abandoned request never matches the current one.
    logic [1:0]  request;
    logic [1:0]  request_meta;
    logic [1:0]  request_fb;
    logic [1:0]  serving;
    logic [1:0]  answer;
    logic [1:0]  answer_meta;
    logic [1:0]  answer_ref;
    logic        armed;
    logic        running;
    logic [16:0] result_held;

    logic        measure_done;
    logic        measure_timeout;
    logic [15:0] measure_metric;
    logic [15:0] measure_mean;
    logic [7:0]  measure_extrema;
    logic [23:0] unused_fb;

    assign unused_fb = {measure_mean, measure_extrema};

    // FEEDBACK DOMAIN
    always_ff @(posedge clk_fb or negedge reset_fb_n) begin
        if (!reset_fb_n) begin
            request_meta <= '0;
            request_fb <= '0;
            serving <= '0;
            answer <= '0;
            armed <= 1'b0;
            running <= 1'b0;
            result_held <= '0;
        end else begin
            request_meta <= request;
            request_fb <= request_meta;
            if (request_fb != serving) begin
                serving <= request_fb;
                running <= 1'b0;
                armed <= 1'b1;
            end else if (armed) begin
                running <= 1'b1;
                armed <= 1'b0;
            end else if (running && measure_done) begin
                result_held <= {measure_timeout, measure_metric};
                answer <= serving;
                running <= 1'b0;
            end
        end
    end

    cal_datapath calibration (
        .clk_fb     (clk_fb),
        .rst_n      (reset_fb_n),
        .start      (running),
        .tdc_state  (tdc_state),
        .tdc_count_a(tdc_count_a),
        .tdc_count_b(tdc_count_b),
        .mod        (mod),
        .done       (measure_done),
        .timeout    (measure_timeout),
        .metric     (measure_metric),
        .mean_period(measure_mean),
        .extrema    (measure_extrema)
    );

    // SEARCH
    typedef enum logic [1:0] {IDLE, MEASURE, EVALUATE} step_t;
    step_t step;

    logic [WATCHDOG_WIDTH-1:0] watchdog;
    logic [4:0]  default_clamped;
    logic [4:0]  best_code;
    logic [15:0] best_error;
    logic        stepping_up;
    logic        first;
    logic        above;
    logic [15:0] error;
    logic [4:0]  next_code;
    logic        next_in_range;
    logic        improved;
    logic        crossed;
    logic [4:0]  final_code;
    logic [15:0] final_error;

    assign default_clamped = default_code < CODE_LOW ? CODE_LOW : default_code;

    assign above = metric > a_target;
    assign error = above ? metric - a_target : a_target - metric;
    assign next_code = (first ? above : stepping_up) ? code + 5'd1 : code - 5'd1;
    assign next_in_range = (first ? above : stepping_up) ? code != CODE_HIGH : code != CODE_LOW;
    assign improved = error < best_error;
    assign crossed = !first && above != stepping_up;

    // The search ends on the target's far side, at a code no better than the last, or at the end of the
    // range. Of the codes on either side of a crossing the nearer is kept.
    always_comb begin
        if (crossed || !improved) begin
            final_code = improved ? code : best_code;
            final_error = improved ? error : best_error;
        end else begin
            final_code = code;
            final_error = error;
        end
    end

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            step <= IDLE;
            request <= '0;
            answer_meta <= '0;
            answer_ref <= '0;
            watchdog <= '0;
            code <= 5'd18;
            best_code <= 5'd18;
            best_error <= '1;
            stepping_up <= 1'b0;
            first <= 1'b1;
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            metric <= '0;
        end else begin
            answer_meta <= answer;
            answer_ref <= answer_meta;

            if (start) begin
                step <= MEASURE;
                request <= {request[0], !request[1]};
                watchdog <= '0;
                code <= default_clamped;
                best_error <= '1;
                first <= 1'b1;
                busy <= 1'b1;
                done <= 1'b0;
                fail <= 1'b0;
            end else begin
                case (step)
                    IDLE: if (!done || fail) code <= default_clamped;

                    MEASURE: begin
                        watchdog <= watchdog + 1'b1;
                        if (answer_ref == request) begin
                            metric <= result_held[15:0];
                            step <= step_t'(result_held[16] ? IDLE : EVALUATE);
                            if (result_held[16]) begin
                                code <= default_clamped;
                                busy <= 1'b0;
                                done <= 1'b1;
                                fail <= 1'b1;
                            end
                        end else if (watchdog == WATCHDOG_WIDTH'(WATCHDOG_CYCLES)) begin
                            step <= IDLE;
                            code <= default_clamped;
                            busy <= 1'b0;
                            done <= 1'b1;
                            fail <= 1'b1;
                        end
                    end

                    EVALUATE: begin
                        first <= 1'b0;
                        if (first) stepping_up <= above;
                        if (improved) begin
                            best_code <= code;
                            best_error <= error;
                        end
                        if (!crossed && improved && error != '0 && next_in_range) begin
                            code <= next_code;
                            request <= {request[0], !request[1]};
                            watchdog <= '0;
                            step <= MEASURE;
                        end else begin
                            step <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                            if ((final_code == CODE_LOW || final_code == CODE_HIGH) && final_error > window) begin
                                code <= default_clamped;
                                fail <= 1'b1;
                            end else begin
                                code <= final_code;
                            end
                        end
                    end

                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
