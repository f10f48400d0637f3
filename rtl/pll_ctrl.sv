// Control logic of the sampling-clock PLL, with registers, integral path and calibration datapath.
module pll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_fb,
    input  logic        early,
    input  logic [3:0]  fb_count,     // Gray code
    input  logic [8:0]  tdc_state,
    input  logic [4:0]  tdc_count_a,
    input  logic [4:0]  tdc_count_b,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic [4:0]  band,
    output logic [10:0] dac_code,
    output logic [4:0]  pump_code,
    output logic [1:0]  swallow,
    output logic        mod,
    output logic        tdc_en,
    output logic        vco_en,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail
);

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] PUMP_CODE = 4'd2;
    localparam logic [3:0] SWALLOW = 4'd3;
    localparam logic [3:0] DAC_PRESET = 4'd4;
    localparam logic [3:0] DAC_CODE = 4'd5;
    localparam logic [3:0] METRIC = 4'd6;
    localparam logic [3:0] MEAN_PERIOD = 4'd7;
    localparam logic [3:0] STATUS = 4'd8;
    localparam logic [3:0] EXTREMA = 4'd9;

    // RESET SYNCHRONIZERS
    // Reset asserts at once in both domains and is released on each domain's own clock.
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

    // REGISTERS
    logic        hold;
    logic        acquire;
    logic        cal_start;
    logic [10:0] dac_preset;
    logic        preset_written;
    logic [4:0]  unused_wdata;

    // No register uses the top five bits of the 16-bit port.
    assign unused_wdata = reg_wdata[15:11];

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            vco_en <= 1'b0;
            tdc_en <= 1'b0;
            hold <= 1'b0;
            acquire <= 1'b1;
            cal_start <= 1'b0;
            locked <= 1'b0;
            cal_fail <= 1'b0;
            band <= 5'd16;
            pump_code <= 5'd18;
            swallow <= 2'd2;
            preset_written <= 1'b0;
        end else begin
            preset_written <= reg_write && reg_addr == DAC_PRESET;
            if (reg_write) begin
                case (reg_addr)
                    CONTROL: {cal_fail, locked, cal_start, acquire, hold, tdc_en, vco_en} <= reg_wdata[6:0];
                    BAND: band <= reg_wdata[4:0];
                    PUMP_CODE: pump_code <= reg_wdata[4:0];
                    SWALLOW: swallow <= reg_wdata[1:0];
                    default: ;
                endcase
            end
        end
    end

    // The preset is reset by the raw reset, so it has settled before the synchronized reset loads it
    // into the integral path, even when no clock runs during reset. Its release needs no synchronizer
    // because it holds its value until a write, and writes wait for the register port's release.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) dac_preset <= 11'd1024;
        else if (reg_write && reg_addr == DAC_PRESET) dac_preset <= reg_wdata[10:0];
    end

    // INTEGRAL PATH
    // A preset write reloads the code through the path's reset. The load is timed from the falling
    // edge so that its release sits half a cycle away from the path's rising edge.
    logic preset_load_n;
    logic integral_reset_n;

    always_ff @(negedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) preset_load_n <= 1'b1;
        else preset_load_n <= !preset_written;
    end

    assign integral_reset_n = reset_ref_n && preset_load_n;

    integral_path integral (
        .clk_ref (clk_ref),
        .rst_n   (integral_reset_n),
        .early   (early),
        .acquire (acquire),
        .hold    (hold),
        .preset  (dac_preset),
        .dac_code(dac_code)
    );

    // FEEDBACK COUNT
    logic [3:0] fb_gray_meta;
    logic [3:0] fb_gray;
    logic [3:0] fb_binary;

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            fb_gray_meta <= '0;
            fb_gray <= '0;
        end else begin
            fb_gray_meta <= fb_count;
            fb_gray <= fb_gray_meta;
        end
    end

    assign fb_binary = {fb_gray[3], ^fb_gray[3:2], ^fb_gray[3:1], ^fb_gray[3:0]};

    // CALIBRATION DATAPATH
    logic [1:0]  start_chain;
    logic        measure_done;
    logic        measure_timeout;
    logic [15:0] measure_metric;
    logic [15:0] measure_mean;
    logic [7:0]  measure_extrema;

    always_ff @(posedge clk_fb or negedge reset_fb_n) begin
        if (!reset_fb_n) start_chain <= '0;
        else start_chain <= {start_chain[0], cal_start};
    end

    cal_datapath calibration (
        .clk_fb     (clk_fb),
        .rst_n      (reset_fb_n),
        .start      (start_chain[1]),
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

    // METRIC CROSSING
    // The result is held in the feedback domain while request is high, and read in the reference
    // domain once the synchronized request arrives.
    logic        done_seen;
    logic        request;
    logic [1:0]  acknowledge_chain;
    logic [40:0] result_held;
    logic [1:0]  request_chain;
    logic        acknowledge;
    logic [15:0] metric;
    logic [15:0] mean_period;
    logic [7:0]  extrema;
    logic        measure_failed;

    always_ff @(posedge clk_fb or negedge reset_fb_n) begin
        if (!reset_fb_n) begin
            done_seen <= 1'b0;
            request <= 1'b0;
            acknowledge_chain <= '0;
            result_held <= '0;
        end else begin
            done_seen <= measure_done;
            acknowledge_chain <= {acknowledge_chain[0], acknowledge};
            if (measure_done && !done_seen && !request && !acknowledge_chain[1]) begin
                result_held <= {measure_timeout, measure_extrema, measure_mean, measure_metric};
                request <= 1'b1;
            end else if (acknowledge_chain[1]) begin
                request <= 1'b0;
            end
        end
    end

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            request_chain <= '0;
            acknowledge <= 1'b0;
            metric <= '0;
            mean_period <= '0;
            extrema <= '0;
            measure_failed <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            request_chain <= {request_chain[0], request};
            acknowledge <= request_chain[1];
            if (request_chain[1] && !acknowledge) begin
                {measure_failed, extrema, mean_period, metric} <= result_held;
                cal_done <= 1'b1;
            end else if (!cal_start) begin
                cal_done <= 1'b0;
            end
        end
    end

    // READ BACK
    always_comb begin
        case (reg_addr)
            CONTROL: reg_rdata = {9'd0, cal_fail, locked, cal_start, acquire, hold, tdc_en, vco_en};
            BAND: reg_rdata = {11'd0, band};
            PUMP_CODE: reg_rdata = {11'd0, pump_code};
            SWALLOW: reg_rdata = {14'd0, swallow};
            DAC_PRESET: reg_rdata = {5'd0, dac_preset};
            DAC_CODE: reg_rdata = {5'd0, dac_code};
            METRIC: reg_rdata = metric;
            MEAN_PERIOD: reg_rdata = mean_period;
            STATUS: reg_rdata = {10'd0, fb_binary, measure_failed, cal_done};
            EXTREMA: reg_rdata = {8'd0, extrema};
            default: reg_rdata = '0;
        endcase
    end

endmodule
