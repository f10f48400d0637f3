// Reset test of pll_ctrl that counts outputs left unknown.
`timescale 1ps / 1ps

module reset_tb;

    `include "pll_ctrl_dut.svh"

    // The two clocks are unrelated in phase, and stopped for the first part of reset.
    logic clocks_on = 1'b0;

    always #2000 if (clocks_on) clk_ref = !clk_ref;
    always #1900 if (clocks_on) clk_fb = !clk_fb;

    int unknown_outputs = 0;
    int unknown_reads = 0;

    task automatic check(input string name, input logic [15:0] value, input int width);
        for (int bit_index = 0; bit_index < width; bit_index++) begin
            if ($isunknown(value[bit_index])) begin
                $display("%0t ps: %s is unknown", $time, name);
                unknown_outputs++;
                return;
            end
        end
    endtask

    task automatic check_outputs;
        check("reg_rdata", reg_rdata, 16);
        check("band", 16'(band), 5);
        check("dac_code", 16'(dac_code), 11);
        check("pump_code", 16'(pump_code), 5);
        check("swallow", 16'(swallow), 2);
        check("mod", 16'(mod), 1);
        check("tdc_en", 16'(tdc_en), 1);
        check("vco_en", 16'(vco_en), 1);
        check("locked", 16'(locked), 1);
        check("cal_done", 16'(cal_done), 1);
        check("cal_fail", 16'(cal_fail), 1);
    endtask

    initial begin
        // IN RESET WITHOUT CLOCKS
        #1 rst_n = 1'b0;
        #10000;
        check_outputs();
        if (dac_code !== 11'd1024 || pump_code !== 5'd18 || swallow !== 2'd2 || band !== 5'd16)
            $fatal(1, "reset values: dac_code %0d pump_code %0d swallow %0d band %0d",
                   dac_code, pump_code, swallow, band);

        // IN RESET WITH CLOCKS
        clocks_on = 1'b1;
        #10000;
        check_outputs();

        // RELEASED
        rst_n = 1'b1;
        #40000;
        check_outputs();

        // EVERY ADDRESS
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            if ($isunknown(reg_rdata)) begin
                $display("register %0d reads unknown", address);
                unknown_reads++;
            end
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("unknown_reads = %0d", unknown_reads);
        if (unknown_outputs + unknown_reads != 0) $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
