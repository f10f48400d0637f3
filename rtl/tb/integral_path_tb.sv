// Self-checking test of the integral path's rates, rails and hold.
`timescale 1ps / 1ps

module integral_path_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        early = 1'b0;
    logic        acquire = 1'b1;
    logic        hold = 1'b0;
    logic [10:0] preset = 11'd1024;
    logic [10:0] dac_code;

    integral_path dut (.*);

    always #2000 clk_ref = !clk_ref;

    int failures = 0;

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
        #100;
    endtask

    task automatic restart(input logic [10:0] value);
        rst_n = 1'b0;
        preset = value;
        #100;
        if (dac_code != value) begin
            $display("reset loads %0d, expected %0d", dac_code, value);
            failures++;
        end
        @(negedge clk_ref);
        #500 rst_n = 1'b1;
    endtask

    task automatic expect_code(input string name, input int expected);
        $display("%s = %0d", name, dac_code);
        if (dac_code != 11'(expected)) begin
            $display("%s: expected %0d", name, expected);
            failures++;
        end
    endtask

    initial begin
        // RATES
        // The decision flop resets to a slow vote, so the first cycle after reset always counts up.
        acquire = 1'b1;
        early = 1'b0;
        restart(11'd1024);
        cycles(41);
        expect_code("code_after_41_acquire_cycles", 1044);
        acquire = 1'b0;
        cycles(160);
        expect_code("code_after_160_track_cycles", 1054);

        // DIRECTION
        acquire = 1'b0;
        early = 1'b1;
        restart(11'd1024);
        cycles(161);
        expect_code("code_after_161_early_cycles", 1015);

        // ALTERNATING DECISIONS
        restart(11'd1024);
        acquire = 1'b1;
        for (int cycle = 0; cycle < 100; cycle++) begin
            early = cycle[0];
            cycles(1);
        end
        expect_code("code_after_alternating", 1024);

        // RAILS
        acquire = 1'b1;
        early = 1'b0;
        restart(11'd2044);
        cycles(40);
        expect_code("code_at_top", 2047);
        early = 1'b1;
        restart(11'd3);
        cycles(40);
        expect_code("code_at_bottom", 0);

        // HOLD
        // Fifteen votes are gathered, then hold must clear them so that the next step needs sixteen more.
        acquire = 1'b0;
        early = 1'b0;
        restart(11'd1024);
        cycles(15);
        hold = 1'b1;
        cycles(100);
        expect_code("code_in_hold", 1024);
        hold = 1'b0;
        cycles(15);
        expect_code("code_15_cycles_after_hold", 1024);
        cycles(1);
        expect_code("code_16_cycles_after_hold", 1025);

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "integral path failed");
        $finish;
    end

endmodule
