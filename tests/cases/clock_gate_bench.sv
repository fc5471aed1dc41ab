// ----------------------------------------------------------------------
// clock_gate_bench.sv  trace of the sequencer under random inputs
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module clock_gate_bench;

    localparam int CYCLES = 4000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b1;
    logic bias_ok = 1'b1;
    logic bias_en, run, ready, clk_gated;
    logic [3:0] outputs, last;
    integer seed = 7;

    sequencer dut (.*);

    // Clock of 20 ns
    always #10 clk = ~clk;

    // Reset, then inputs that move between clock edges only, so that no
    // edge races the clock. rst_n also falls and rises inside a high phase.
    initial begin
        #2 rst_n = 1'b0;
        #30;
        repeat (CYCLES * 20) begin
            #1;
            if ($time % 10 != 0) begin
                if ($unsigned($random(seed)) % 40 == 0) en      = ~en;
                if ($unsigned($random(seed)) % 60 == 0) bias_ok = ~bias_ok;
                if ($unsigned($random(seed)) % (rst_n ? 90 : 4) == 0) rst_n = ~rst_n;
            end
        end
        $finish;
    end

    // Trace
    // Outputs are sampled in the middle of every nanosecond, after all events.
    initial begin
        last = 4'bxxxx;
        #0.5;
        forever begin
            outputs = {bias_en, run, ready, clk_gated};
            if (outputs !== last) $display("%0t %b", $time, outputs);
            last = outputs;
            #1;
        end
    end

endmodule
