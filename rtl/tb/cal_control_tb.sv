// Code search of cal_control around a first-order loop whose gain follows the pump code.
`timescale 1ps / 1ps

module cal_control_tb;

    localparam real PERIOD = 4000.0;        // ps
    localparam real STAGE_DELAY = 10.6;     // ps
    localparam real GAIN_PER_CODE = 0.009;  // loop gain a cycle for one pump code, 0.162 at code 18
    localparam real FEEDBACK_OFFSET = 700.0;
    localparam int STAGES = 9;
    localparam int SPAN = 2 * STAGES;

    logic        clk_ref = 1'b0;
    logic        clk_fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [4:0]  default_code = 5'd18;
    logic [15:0] a_target = '0;
    logic [15:0] window = '0;
    logic [8:0]  tdc_state = '0;
    logic [4:0]  tdc_count_a = '0;
    logic [4:0]  tdc_count_b = '0;
    logic        mod;
    logic [4:0]  code;
    logic        busy;
    logic        done;
    logic        fail;
    logic [15:0] metric;

    cal_control dut (.*);

    always #2000 clk_ref = !clk_ref;

    // LOOP AND TDC
    // The feedback edge's lag follows e' = e + T (N / 18 - 1) - g e, with g set by the code under test.
    real    gain_scale = 1.0;
    real    lag = 0.0;
    real    edge_time;
    longint index = 1;
    logic   feedback_on = 1'b1;
    int     position;

    always begin
        edge_time = index * PERIOD + FEEDBACK_OFFSET + lag;
        #(edge_time - $realtime);
        if (feedback_on) begin
            clk_fb = 1'b1;
            position = int'($floor(edge_time / STAGE_DELAY));
            for (int k = 0; k < STAGES; k++)
                tdc_state[k] = position > k ? 1'(((position - k + STAGES - 1) / STAGES) % 2) : 1'b0;
            tdc_count_a = 5'((position / SPAN) % 32);
            tdc_count_b = 5'(((position + STAGES) / SPAN) % 32);
            lag = lag + PERIOD * ((18.0 - real'(mod)) / 18.0 - 1.0) - gain_scale * GAIN_PER_CODE * code * lag;
            #2000 clk_fb = 1'b0;
        end
        index++;
    end

    // Metric of this loop in steady modulation, UQ1.15.
    function automatic int expected_metric(input int test_code);
        real gain;
        real decay;
        gain = gain_scale * GAIN_PER_CODE * test_code;
        decay = (1.0 - gain) ** 32;
        return int'(32768.0 * (1.0 / 18.0) / gain * (1.0 - decay) / (1.0 + decay));
    endfunction

    int failures = 0;

    task automatic expect_value(input string name, input int value, input int expected);
        $display("%s = %0d", name, value);
        if (value != expected) begin
            $display("%s: expected %0d", name, expected);
            failures++;
        end
    endtask

    task automatic pulse_start;
        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
    endtask

    task automatic search(input string name, input int target_code, input int expected_code,
                          input int expected_fail, input int start_cycles = 1);
        int cycles;
        a_target = 16'(expected_metric(target_code));
        window = 16'(a_target / 20);
        @(negedge clk_ref) start = 1'b1;
        repeat (start_cycles) @(negedge clk_ref);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 40000) begin
            @(posedge clk_ref);
            cycles++;
        end
        $display("%s: target %0d, metric %0d at code %0d, %0d cycles", name, a_target, metric, code, cycles);
        expect_value({name, "_code"}, int'(code), expected_code);
        expect_value({name, "_fail"}, int'(fail), expected_fail);
    endtask

    always @(posedge clk_ref) if (dut.step == dut.EVALUATE)
        $display("  code %0d metric %0d expected %0d", code, metric, expected_metric(int'(code)));

    initial begin
        #1 rst_n = 1'b0;
        #10000 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        expect_value("code_after_reset", int'(code), 18);

        // SEARCHES
        search("up", 22, 22, 0);
        search("down", 14, 14, 0);
        search("at_default", 18, 18, 0);
        search("end_high", 31, 31, 0);
        search("end_low", 10, 10, 0);
        gain_scale = 0.5;
        search("beyond_high", 40, 18, 1);

        // ONE-CYCLE RESTART
        gain_scale = 1.0;
        a_target = 16'(expected_metric(20));
        pulse_start();
        repeat (300) @(posedge clk_ref);
        search("restart", 20, 20, 0);

        // STARTS ON SUCCESSIVE CYCLES
        // The request steps twice within one clk_fb period, so the feedback domain may see both bits move.
        search("double_start", 16, 16, 0, 2);

        // WATCHDOG
        feedback_on = 1'b0;
        search("no_feedback", 20, 18, 1);

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "cal_control failed");
        $finish;
    end

endmodule
