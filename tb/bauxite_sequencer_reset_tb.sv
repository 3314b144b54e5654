`timescale 1ns/1ps

// Reset test of the sequencer: no output may be X or Z once reset is applied.
module bauxite_sequencer_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic [1:0] fast = 2'b10;
    logic [1:0] tail_fast;
    logic [1:0] comp_fast;
    logic [1:0] ready;
    logic [1:0] settled_fast;
    logic [1:0] swap_req = 2'b10;
    logic [1:0] swap;
    logic [1:0] settled_swap;
    int unknown_outputs = 0;

    // one sequencer with both pins low, one with both high
    for (genvar k = 0; k < 2; k++) begin : pin_level
        bauxite_sequencer dut (
            .clk(clk), .rst_n(rst_n), .fast(fast[k]),
            .tail_fast(tail_fast[k]), .comp_fast(comp_fast[k]), .ready(ready[k]),
            .settled_fast(settled_fast[k]),
            .swap_req(swap_req[k]), .swap(swap[k]), .settled_swap(settled_swap[k])
        );
    end

    always #10 clk = ~clk;

    task automatic count_unknown(string when);
        for (int k = 0; k < 2; k++) begin
            if ($isunknown(tail_fast[k])) begin unknown_outputs++; $display("unknown tail_fast, pin %0d, %s", fast[k], when); end
            if ($isunknown(comp_fast[k])) begin unknown_outputs++; $display("unknown comp_fast, pin %0d, %s", fast[k], when); end
            if ($isunknown(ready[k])) begin unknown_outputs++; $display("unknown ready, pin %0d, %s", fast[k], when); end
            if ($isunknown(settled_fast[k])) begin unknown_outputs++; $display("unknown settled_fast, pin %0d, %s", fast[k], when); end
            if ($isunknown(swap[k])) begin unknown_outputs++; $display("unknown swap, pin %0d, %s", fast[k], when); end
            if ($isunknown(settled_swap[k])) begin unknown_outputs++; $display("unknown settled_swap, pin %0d, %s", fast[k], when); end
        end
    endtask

    initial begin
        // reset from power-up, before the first clock edge
        #1 rst_n = 1'b0;
        #2 count_unknown("in reset before any clock edge");

        repeat (4) @(posedge clk);
        #3 count_unknown("in reset after four clocks");

        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #3 count_unknown("eight clocks after release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
