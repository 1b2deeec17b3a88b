// Reset test of the wake-up sequencer: no unknown output once RST_N has fallen
`timescale 1ns / 1ps

module seq_reset_tb;
    localparam int READY_CYCLES = 9;
    localparam real PERIOD = 20.0;
    localparam real SAMPLE = 0.7;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic pd = 1'bx;
    logic en;
    logic ready;

    seq #(.READY_CYCLES(READY_CYCLES)) dut (.clk, .rst_n, .pd, .en, .ready);

    int unknown_outputs = 0;
    int samples = 0;
    int ready_seen = 0;
    bit sampling = 1'b0;

    // outputs sampled off the CLK grid
    initial begin
        wait (sampling);
        forever begin
            samples++;
            if ($isunknown(en) || $isunknown(ready)) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("unknown output at %0.3f ns: EN %b READY %b", $realtime, en, ready);
            end
            if (ready === 1'b1)
                ready_seen++;
            #(SAMPLE);
        end
    end

    task automatic run_clocks(input int count);
        repeat (2 * count) #(PERIOD / 2) clk = !clk;
    endtask

    initial begin
        // RST_N falls before CLK and PD are known, and must clear the outputs on its own
        #1;
        rst_n = 1'b0;
        #0.001;
        sampling = 1'b1;
        #5;
        pd = 1'b1;
        clk = 1'b0;
        run_clocks(3);

        // released with PD high, then PD falls
        #3;
        rst_n = 1'b1;
        run_clocks(4);
        pd = 1'b0;
        run_clocks(READY_CYCLES + 4);

        // reset with PD low and again with PD high
        rst_n = 1'b0;
        run_clocks(2);
        rst_n = 1'b1;
        run_clocks(READY_CYCLES + 4);
        pd = 1'b1;
        rst_n = 1'b0;
        run_clocks(2);
        rst_n = 1'b1;
        run_clocks(4);

        // The figure is printed only when READY was seen high, so a test that never woke the sequencer fails.
        $display("%0d samples, %0d with READY high", samples, ready_seen);
        if (ready_seen == 0)
            $display("error: READY never rose");
        else
            $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
