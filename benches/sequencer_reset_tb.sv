// ----------------------------------------------------------------------
// sequencer_reset_tb.sv  unknown outputs of the sequencer after reset
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD    = 1000.0;
    localparam real HALF      = PERIOD / 2;
    localparam int  UNITS     = 48;
    localparam int  STEPS     = 40;
    localparam int  SEED      = 9157;
    localparam real RUN_TIME  = 60000.0;
    localparam int  REPORTS   = 20;

    logic [UNITS-1:0] clk, rst_n, en, bias_ok;
    logic [UNITS-1:0] bias_en, run, ready, clk_gated;

    logic [3:0] unknown [UNITS];
    logic       reset_seen [UNITS];
    int         reports = 0;

    // ======================================================================
    // Copies of the sequencer
    // ======================================================================
    // Every copy powers up with unknown flops and takes its own reset, with
    // levels, clock and timing set by its number. CLOCK_MODE 0 holds clk low
    // through the reset, 1 holds it high and 2 runs it. A late reset follows
    // 2.3 us of rst_n high.

    for (genvar i = 0; i < UNITS; i++) begin : unit
        localparam logic EN_LEVEL   = i % 2;
        localparam logic OK_LEVEL   = (i / 2) % 2;
        localparam int   CLOCK_MODE = (i / 4) % 3;
        localparam bit   LATE_RESET = (i / 12) % 2;
        localparam bit   LONG_RESET = (i / 24) % 2;

        logic       clock_on;
        logic [3:0] outputs;
        int         seed = SEED + i;
        int         tick = 0;

        sequencer dut (
            .clk       (clk[i]),
            .rst_n     (rst_n[i]),
            .en        (en[i]),
            .bias_ok   (bias_ok[i]),
            .bias_en   (bias_en[i]),
            .run       (run[i]),
            .ready     (ready[i]),
            .clk_gated (clk_gated[i])
        );

        function automatic int pick(int count);
            return $unsigned($random(seed)) % count;
        endfunction

        // Clock
        // Each copy has its own skew, kept half a nanosecond off the grid of
        // the stimulus, so no input changes on a clock edge.
        initial begin
            clk[i]   = CLOCK_MODE == 1;
            clock_on = CLOCK_MODE == 2;
            #(0.5 + 37 * i % 500);
            forever begin
                #(HALF);
                if (clock_on)
                    clk[i] = ~clk[i];
            end
        end

        // Reset and activity
        // Inputs are driven from 1 ns on, after every process has started,
        // so the first assertion is an event and not a race at time 0.
        initial begin
            unknown[i]     = 4'b0;
            reset_seen[i]  = 1'b0;
            rst_n[i]       = 1'bx;
            en[i]          = EN_LEVEL;
            bias_ok[i]     = OK_LEVEL;
            #1;
            if (LATE_RESET) begin
                rst_n[i] = 1'b1;
                #2299;
            end
            rst_n[i] = 1'b0;
            #(LONG_RESET ? 3700 : 200);
            rst_n[i] = 1'b1;
            #300 clock_on = 1'b1;
            en[i]      = 1'b1;
            bias_ok[i] = 1'b1;
            #6000;

            repeat (STEPS) begin
                #(1 + pick(1500));
                case (pick(8))
                    0, 1:    en[i] = !en[i];
                    2, 3:    bias_ok[i] = !bias_ok[i];
                    4:       begin rst_n[i] = 1'b0; #(1 + pick(700)); rst_n[i] = 1'b1; end
                    default: begin en[i] = 1'b1; bias_ok[i] = 1'b1; end
                endcase
            end
        end

        // Check
        // The outputs are gathered into a vector first, because Icarus finds a
        // concatenation of bit-selects unknown when none of them is.
        assign outputs = {bias_en[i], run[i], ready[i], clk_gated[i]};

        always @(clk[i] or rst_n[i] or en[i] or bias_ok[i]
                 or bias_en[i] or run[i] or ready[i] or clk_gated[i])
            tick <= #0.001 tick + 1;

        always @(tick) begin
            if (rst_n[i] === 1'b0)
                reset_seen[i] = 1'b1;
            if (reset_seen[i]) begin
                if ($isunknown(outputs) && reports < REPORTS) begin
                    $display("unknown output of copy %0d at %.3f ns: bias_en %b, run %b, ready %b, clk_gated %b",
                             i, $realtime, bias_en[i], run[i], ready[i], clk_gated[i]);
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
        int count, reset_units;

        #(RUN_TIME);
        count       = 0;
        reset_units = 0;
        for (int i = 0; i < UNITS; i++) begin
            count       += $countones(unknown[i]);
            reset_units += reset_seen[i];
        end

        // A copy that never saw its reset would pass unchecked.
        if (reset_units != UNITS)
            $fatal(1, "%0d of %0d copies saw rst_n low", reset_units, UNITS);

        $display("%0d copies, each enabled for 6 us after its reset", UNITS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
