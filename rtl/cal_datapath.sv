// Bandwidth metric from the TDC's feedback periods under divider modulation.
module cal_datapath #(
    parameter int MEAN_LOG2 = 6,          // 64 unmodulated periods, also the fraction bits of the mean
    parameter int AVERAGE_LOG2 = 5,       // 32 values of |A|, 16 modulation periods
    parameter int DISCARD = 2,            // first values of A dropped while the loop settles
    parameter int HALF_PERIOD = 32,       // feedback cycles between mod toggles
    parameter int HYSTERESIS = 4,         // stages
    parameter int CYCLE_LIMIT = 2048,     // feedback cycles allowed for the measurement
    parameter int ACCUMULATOR_WIDTH = 24
) (
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        start,
    input  logic [8:0]  tdc_state,
    input  logic [4:0]  tdc_count_a,
    input  logic [4:0]  tdc_count_b,
    output logic        mod,
    output logic        done,
    output logic        timeout,
    output logic [15:0] metric,           // UQ1.15, mean |A| over the mean period
    output logic [15:0] mean_period,      // UQ10.6 stages
    output logic [7:0]  extrema
);

    localparam int STAGES = 9;
    localparam int SPAN = 2 * STAGES;
    localparam int WRAP = SPAN * 32;
    localparam int W = ACCUMULATOR_WIDTH;
    localparam int SUM_WIDTH = W + AVERAGE_LOG2;
    localparam int SHIFT = 14 - AVERAGE_LOG2;
    localparam int NUMERATOR_WIDTH = SUM_WIDTH + SHIFT;
    localparam int DIVIDE_STEPS = NUMERATOR_WIDTH;
    localparam logic [W-1:0] THRESHOLD = W'(HYSTERESIS) << MEAN_LOG2;

    typedef enum logic [2:0] {IDLE, PRIME, MEAN, MEASURE, DIVIDE, DONE} phase_t;
    phase_t phase;

    // CAPTURE
    // The TDC updates its outputs on the rising edge of fb, so they are taken on the falling edge.
    logic [8:0] state_captured;
    logic [4:0] count_a_captured;
    logic [4:0] count_b_captured;

    always_ff @(negedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            state_captured <= '0;
            count_a_captured <= '0;
            count_b_captured <= '0;
        end else begin
            state_captured <= tdc_state;
            count_a_captured <= tdc_count_a;
            count_b_captured <= tdc_count_b;
        end
    end

    // POSITION DECODE
    logic [3:0] ones;
    logic [4:0] fine;
    logic [4:0] coarse;
    logic [9:0] position;

    always_comb begin
        ones = '0;
        for (int k = 0; k < STAGES; k++) ones = ones + 4'(state_captured[k]);
    end

    assign fine = state_captured[0] ? 5'(ones) : (ones == 0 ? 5'd0 : 5'(SPAN) - 5'(ones));

    // The counter that is not switching near this fine position is read.
    always_comb begin
        if (fine >= 5'(STAGES / 2) && fine < 5'(STAGES / 2 + STAGES)) coarse = count_a_captured;
        else if (fine >= 5'(STAGES)) coarse = count_b_captured - 5'd1;
        else coarse = count_b_captured;
    end

    assign position = 10'(coarse) * 10'(SPAN) + 10'(fine);

    // PERIOD
    logic [9:0]  last_position;
    logic [10:0] difference;
    logic [9:0]  period;

    assign difference = {1'b0, position} - {1'b0, last_position};
    assign period = difference[10] ? 10'(difference + 11'(WRAP)) : difference[9:0];

    // DC CANCELLING AND DELTA-PHASE ACCUMULATOR
    logic [MEAN_LOG2+9:0] mean_sum;
    logic [MEAN_LOG2:0]   mean_count;
    logic [W-1:0]         deviation;
    logic [W-1:0]         accumulator;

    assign deviation = W'({period, MEAN_LOG2'(0)}) - W'(mean_sum);

    // EXTREMUM DETECTOR
    // The detector of Design of a Bandwidth Calibration Unit for a PLL, section 4.2.4. Differences are
    // compared instead of values, so the accumulator can wrap without a false turn.
    logic         search_maximum;
    logic [W-1:0] extreme;
    logic [W-1:0] change;
    logic         rising;
    logic         falling;
    logic         turn;

    assign change = accumulator - extreme;
    assign rising = !change[W-1] && change != '0;
    assign falling = change[W-1];
    assign turn = search_maximum ? falling && (extreme - accumulator) > THRESHOLD
                                 : rising && change > THRESHOLD;

    // METRIC A
    // The slope-corrected metric of the same thesis, section 4.2.5. 2A = y3 + y1 - 2 y2 is formed exactly,
    // in the accumulator's units of 1/64 stage.
    logic [W-1:0]         y1, y2, y3;
    logic [W-1:0]         twice_a;
    logic [W-1:0]         magnitude;
    logic                 add_pending;
    logic [SUM_WIDTH-1:0] magnitude_sum;
    logic [AVERAGE_LOG2:0] averaged;

    assign twice_a = y3 + y1 - (y2 << 1);
    assign magnitude = twice_a[W-1] ? -twice_a : twice_a;

    // MODULATION AND LIMIT
    logic [$clog2(HALF_PERIOD)-1:0] half_count;
    logic [$clog2(CYCLE_LIMIT)-1:0] cycle_count;

    // DIVIDER
    // Restoring division, one numerator bit a cycle, with the quotient saturated at 16 bits.
    logic [NUMERATOR_WIDTH-1:0] numerator;
    logic [MEAN_LOG2+9:0]       remainder;
    logic [MEAN_LOG2+10:0]      trial;
    logic [15:0]                quotient;
    logic                       overflow;
    logic [$clog2(DIVIDE_STEPS+1)-1:0] divide_count;

    assign trial = {remainder, numerator[NUMERATOR_WIDTH-1]};

    // SEQUENCE
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            last_position <= '0;
            mean_sum <= '0;
            mean_count <= '0;
            accumulator <= '0;
            search_maximum <= 1'b1;
            extreme <= '0;
            y1 <= '0;
            y2 <= '0;
            y3 <= '0;
            add_pending <= 1'b0;
            magnitude_sum <= '0;
            averaged <= '0;
            extrema <= '0;
            half_count <= '0;
            cycle_count <= '0;
            mod <= 1'b0;
            numerator <= '0;
            remainder <= '0;
            quotient <= '0;
            overflow <= 1'b0;
            divide_count <= '0;
            done <= 1'b0;
            timeout <= 1'b0;
            metric <= '0;
        end else if (!start) begin
            phase <= IDLE;
            mod <= 1'b0;
            done <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    mean_sum <= '0;
                    mean_count <= '0;
                    timeout <= 1'b0;
                    metric <= '0;
                    phase <= PRIME;
                end

                PRIME: begin
                    last_position <= position;
                    phase <= MEAN;
                end

                MEAN: begin
                    last_position <= position;
                    mean_sum <= mean_sum + (MEAN_LOG2+10)'(period);
                    mean_count <= mean_count + 1'b1;
                    if (mean_count == (MEAN_LOG2+1)'((1 << MEAN_LOG2) - 1)) begin
                        accumulator <= '0;
                        search_maximum <= 1'b1;
                        extreme <= '0;
                        y1 <= '0;
                        y2 <= '0;
                        y3 <= '0;
                        add_pending <= 1'b0;
                        magnitude_sum <= '0;
                        averaged <= '0;
                        extrema <= '0;
                        half_count <= '0;
                        cycle_count <= '0;
                        mod <= 1'b1;
                        phase <= MEASURE;
                    end
                end

                MEASURE: begin
                    last_position <= position;
                    accumulator <= accumulator + deviation;
                    cycle_count <= cycle_count + 1'b1;

                    half_count <= half_count + 1'b1;
                    if (half_count == ($clog2(HALF_PERIOD))'(HALF_PERIOD - 1)) begin
                        half_count <= '0;
                        mod <= !mod;
                    end

                    if (search_maximum ? rising : falling) extreme <= accumulator;
                    if (turn) begin
                        search_maximum <= !search_maximum;
                        extreme <= accumulator;
                        y1 <= y2;
                        y2 <= y3;
                        y3 <= extreme;
                        if (extrema != '1) extrema <= extrema + 1'b1;
                    end
                    add_pending <= turn && extrema >= 8'(2 + DISCARD);

                    if (add_pending) begin
                        magnitude_sum <= magnitude_sum + SUM_WIDTH'(magnitude);
                        averaged <= averaged + 1'b1;
                    end

                    if (averaged == (AVERAGE_LOG2+1)'(1 << AVERAGE_LOG2)) begin
                        numerator <= NUMERATOR_WIDTH'(magnitude_sum) << SHIFT;
                        remainder <= '0;
                        quotient <= '0;
                        overflow <= 1'b0;
                        divide_count <= '0;
                        mod <= 1'b0;
                        phase <= DIVIDE;
                    end else if (cycle_count == ($clog2(CYCLE_LIMIT))'(CYCLE_LIMIT - 1)) begin
                        timeout <= 1'b1;
                        mod <= 1'b0;
                        phase <= DONE;
                    end
                end

                DIVIDE: begin
                    numerator <= numerator << 1;
                    divide_count <= divide_count + 1'b1;
                    overflow <= overflow || quotient[15];
                    if (trial >= (MEAN_LOG2+11)'(mean_sum)) begin
                        remainder <= (MEAN_LOG2+10)'(trial - (MEAN_LOG2+11)'(mean_sum));
                        quotient <= {quotient[14:0], 1'b1};
                    end else begin
                        remainder <= (MEAN_LOG2+10)'(trial);
                        quotient <= {quotient[14:0], 1'b0};
                    end
                    if (divide_count == ($clog2(DIVIDE_STEPS+1))'(DIVIDE_STEPS - 1)) phase <= DONE;
                end

                DONE: begin
                    if (!timeout && !done) metric <= overflow ? '1 : quotient;
                    done <= 1'b1;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign mean_period = 16'(mean_sum);

endmodule
