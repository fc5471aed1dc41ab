// ----------------------------------------------------------------------
// sequencer_reset_tb.sv  unknown outputs of the sequencer after reset
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD    = 1000.0;
    localparam real HALF      = PERIOD / 2;
    localparam int  UNITS     = 96;
    localparam int  STEPS     = 40;
    localparam int  SEED      = 9157;
    localparam real RUN_TIME  = 60000.0;
    localparam int  REPORTS   = 20;

    logic [3:0] unknown [UNITS];
    logic       reset_seen [UNITS];
    logic       reached [UNITS];
    int         reports = 0;

    // ======================================================================
    // Copies of the sequencer
    // ======================================================================
    // Every copy powers up with unknown flops and takes its own reset, with
    // levels, clock and timing set by its number. CLOCK_MODE 0 holds clk low
    // through the reset, 1 holds it high and 2 runs it. A late reset follows
    // 2.3 us of rst_n high. The first half drives its inputs from x at time 0.
    // The second half sets them at declaration, rst_n high, so no input
    // changes at time 0 and rst_n falls onto levels of en and bias_ok that
    // have been settled since power-up.

    for (genvar i = 0; i < UNITS; i++) begin : unit
        localparam logic EN_LEVEL   = i % 2;
        localparam logic OK_LEVEL   = (i / 2) % 2;
        localparam int   CLOCK_MODE = (i / 4) % 3;
        localparam bit   LATE_RESET = (i / 12) % 2;
        localparam bit   LONG_RESET = (i / 24) % 2;
        localparam bit   SETTLED    = (i / 48) % 2;

        logic       clk     = SETTLED ? CLOCK_MODE == 1 : 1'bx;
        logic       rst_n   = SETTLED ? 1'b1 : 1'bx;
        logic       en      = SETTLED ? EN_LEVEL : 1'bx;
        logic       bias_ok = SETTLED ? OK_LEVEL : 1'bx;
        logic       bias_en, run, ready, clk_gated;
        logic       clock_on;
        logic [3:0] outputs;
        int         seed = SEED + i;
        int         tick = 0;

        sequencer dut (.*);

        function automatic int pick(int count);
            return $unsigned($random(seed)) % count;
        endfunction

        // Clock
        // Each copy has its own skew, kept half a nanosecond off the grid of
        // the stimulus, so no input changes on a clock edge.
        initial begin
            if (!SETTLED)
                clk = CLOCK_MODE == 1;
            clock_on = CLOCK_MODE == 2;
            #(0.5 + 37 * i % 500);
            forever begin
                #(HALF);
                if (clock_on)
                    clk = ~clk;
            end
        end

        // Reset and activity
        // Inputs are driven from 1 ns on, after every process has started,
        // so the first assertion is an event and not a race at time 0.
        initial begin
            unknown[i]    = 4'b0;
            reset_seen[i] = 1'b0;
            if (!SETTLED) begin
                en      = EN_LEVEL;
                bias_ok = OK_LEVEL;
            end
            #1;
            if (LATE_RESET) begin
                rst_n = 1'b1;
                #2299;
            end

            // A settled copy must still hold its power-up x when rst_n falls,
            // unless its clock has already run.
            reached[i] = !SETTLED || (LATE_RESET && CLOCK_MODE == 2) || $isunknown({run, ready});
            rst_n = 1'b0;
            #(LONG_RESET ? 3700 : 200);
            rst_n = 1'b1;
            #300 clock_on = 1'b1;
            en      = 1'b1;
            bias_ok = 1'b1;
            #6000;

            repeat (STEPS) begin
                #(1 + pick(1500));
                case (pick(8))
                    0, 1:    en = !en;
                    2, 3:    bias_ok = !bias_ok;
                    4:       begin rst_n = 1'b0; #(1 + pick(700)); rst_n = 1'b1; end
                    default: begin en = 1'b1; bias_ok = 1'b1; end
                endcase
            end
        end

        // Check
        // The outputs are gathered into a vector first, because Icarus finds a
        // concatenation of bit-selects unknown when none of them is.
        assign outputs = {bias_en, run, ready, clk_gated};

        always @(clk or rst_n or en or bias_ok or bias_en or run or ready or clk_gated)
            tick <= #0.001 tick + 1;

        always @(tick) begin
            if (rst_n === 1'b0)
                reset_seen[i] = 1'b1;
            if (reset_seen[i]) begin
                if ($isunknown(outputs) && reports < REPORTS) begin
                    $display("unknown output of copy %0d at %.3f ns: bias_en %b, run %b, ready %b, clk_gated %b",
                             i, $realtime, bias_en, run, ready, clk_gated);
                    reports++;
                end
                for (int k = 0; k < 4; k++)
                    unknown[i][k] = unknown[i][k] | $isunknown(outputs[k]);
            end
        end
    end

    // ======================================================================
    // Result
    // ======================================================================

    initial begin
        int count, reset_units, reached_units;

        #(RUN_TIME);
        count         = 0;
        reset_units   = 0;
        reached_units = 0;
        for (int i = 0; i < UNITS; i++) begin
            count         += $countones(unknown[i]);
            reset_units   += reset_seen[i];
            reached_units += reached[i];
        end

        // A copy that never saw its reset would pass unchecked.
        if (reset_units != UNITS)
            $fatal(1, "%0d of %0d copies saw rst_n low", reset_units, UNITS);
        if (reached_units != UNITS)
            $fatal(1, "%0d settled copies had known outputs before their reset", UNITS - reached_units);

        $display("%0d copies, each enabled for 6 us after its reset", UNITS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
