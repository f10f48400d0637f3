// Calibration datapath driven by a recorded stream of TDC outputs at each feedback edge.
`timescale 1ps / 1ps

module cal_stream_tb;

    localparam longint HIGH_TIME = 2000;
    localparam int START_LINE = 3;      // start rises at this line's falling edge
    localparam int FLUSH_CYCLES = 100;  // edges after the stream for the divider

    logic        clk_fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [8:0]  tdc_state = '0;
    logic [4:0]  tdc_count_a = '0;
    logic [4:0]  tdc_count_b = '0;
    logic        mod;
    logic        done;
    logic        timeout;
    logic [15:0] metric;
    logic [15:0] mean_period;
    logic [7:0]  extrema;

    cal_datapath dut (.*);

    string  path;
    int     file;
    int     fields;
    int     line;
    longint edge_time;
    longint last_time;
    logic [31:0] state_read;
    int     count_a_read;
    int     count_b_read;

    // POSITION TRACE
    // With +positions the decoded position of the previous edge is printed at each edge, and the
    // stream ends without a metric.
    logic trace;

    initial trace = $test$plusargs("positions");

    always @(posedge clk_fb) if (trace) $display("position = %0d", dut.position);

    task automatic feedback_edge(input longint at);
        #(at - $time);
        clk_fb = 1'b1;
        #(HIGH_TIME);
        clk_fb = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("stream=%s", path)) $fatal(1, "no +stream=PATH given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        line = 0;
        last_time = 0;

        // STREAM
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %b %d %d\n", edge_time, state_read, count_a_read, count_b_read);
            if (fields == -1) break;
            if (fields != 4 || $isunknown(state_read))
                $fatal(1, "line %0d of %s is not a stream record", line + 1, path);
            if (edge_time <= $time || line > 0 && edge_time <= last_time + HIGH_TIME)
                $fatal(1, "line %0d of %s is not after the previous edge", line + 1, path);
            if (state_read > 511 || count_a_read > 31 || count_b_read > 31)
                $fatal(1, "line %0d of %s is out of range", line + 1, path);

            #(edge_time - $time);
            tdc_state = 9'(state_read);
            tdc_count_a = 5'(count_a_read);
            tdc_count_b = 5'(count_b_read);
            clk_fb = 1'b1;
            #(HIGH_TIME);
            clk_fb = 1'b0;
            if (line == START_LINE) start = 1'b1;
            last_time = edge_time;
            line++;
        end
        $fclose(file);
        if (trace) $finish;

        // FLUSH
        // Edges after the stream repeat the last outputs, which only a finished measurement can ignore.
        if (dut.phase != dut.DIVIDE && dut.phase != dut.DONE)
            $fatal(1, "stream of %0d edges ended before the measurement did, extrema = %0d", line, extrema);
        for (int cycle = 0; cycle < FLUSH_CYCLES && !done; cycle++) feedback_edge(last_time + 4000 * (cycle + 1));

        $display("edges = %0d", line);
        $display("done = %0d", done);
        $display("timeout = %0d", timeout);
        $display("extrema = %0d", extrema);
        $display("mean_period = %.6f", mean_period / 64.0);
        $display("metric = %.6f", metric / 32768.0);
        if (!done || timeout) $fatal(1, "no metric");
        $finish;
    end

endmodule
