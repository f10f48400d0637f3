// Reference clock and model-scheduled feedback edges around pll_ctrl for the cocotb bench.
`timescale 1ps / 1ps

module logic_bench_top;

    `include "pll_ctrl_dut.svh"

    localparam int APERTURE = 60;       // ps of an unresolved Gray bit after each fb edge

    initial forever #2000 clk_ref = !clk_ref;

    // EDGES OF ONE REFERENCE CYCLE
    // The model writes up to three feedback edges at each falling edge of clk_ref, with their delays from
    // that edge, and toggles schedule.
    int          edges = 0;
    int          delay0 = 0;
    int          delay1 = 0;
    int          delay2 = 0;
    logic [8:0]  state0 = '0;
    logic [8:0]  state1 = '0;
    logic [8:0]  state2 = '0;
    logic [4:0]  count_a0 = '0;
    logic [4:0]  count_a1 = '0;
    logic [4:0]  count_a2 = '0;
    logic [4:0]  count_b0 = '0;
    logic [4:0]  count_b1 = '0;
    logic [4:0]  count_b2 = '0;
    logic [3:0]  gray0 = '0;
    logic [3:0]  gray1 = '0;
    logic [3:0]  gray2 = '0;
    int          high_time = 1000;
    logic        early_next = 1'b0;
    int          early_delay = 2100;
    logic        aperture = 1'b0;
    logic        schedule = 1'b0;

    logic [3:0]  gray_last = '0;

    // With aperture set, the Gray bit that changes is unknown for a while after the edge, as a flop
    // sampling it there would be.
    task automatic feedback_edge(input int delay, input logic [8:0] state, input logic [4:0] count_a,
                                 input logic [4:0] count_b, input logic [3:0] gray);
        logic [3:0] unstable;
        for (int k = 0; k < 4; k++) unstable[k] = gray[k] == gray_last[k] ? gray[k] : 1'bx;
        clk_fb <= #(delay) 1'b1;
        clk_fb <= #(delay + high_time) 1'b0;
        tdc_state <= #(delay) state;
        tdc_count_a <= #(delay) count_a;
        tdc_count_b <= #(delay) count_b;
        if (aperture) begin
            fb_count <= #(delay) unstable;
            fb_count <= #(delay + APERTURE) gray;
        end else begin
            fb_count <= #(delay) gray;
        end
        gray_last = gray;
    endtask

    always @(schedule) begin
        if (edges > 0) feedback_edge(delay0, state0, count_a0, count_b0, gray0);
        if (edges > 1) feedback_edge(delay1, state1, count_a1, count_b1, gray1);
        if (edges > 2) feedback_edge(delay2, state2, count_a2, count_b2, gray2);
        early <= #(early_delay) early_next;
    end

endmodule
