// ----------------------------------------------------------------------
// sequencer.sv  enable, bias and ready sequencing on vcore
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic bias_ok,
    output logic bias_en,
    output logic run,
    output logic ready,
    output logic clk_gated
);

    logic run_enable;
    logic en_meta;
    logic en_sync;
    logic ok_meta;

    // Bias enable
    assign bias_en = en;

    // Clears
    // Each flop group takes rst_n in a branch of its own, so that a falling
    // rst_n clears it in simulation even while en or bias_ok already holds
    // the other clear low. Synthesis merges both into one asynchronous clear.
    assign run_enable = en & bias_ok;

    // en synchroniser
    always_ff @(posedge clk or negedge rst_n or negedge en)
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end

    // bias_ok synchroniser, run and ready
    // run is the second bias_ok synchroniser flop, so it rises on the same
    // edge as the synchronised bias_ok once en has been seen for two edges.
    always_ff @(posedge clk or negedge rst_n or negedge run_enable)
        if (!rst_n) begin
            ok_meta <= 1'b0;
            run     <= 1'b0;
            ready   <= 1'b0;
        end else if (!run_enable) begin
            ok_meta <= 1'b0;
            run     <= 1'b0;
            ready   <= 1'b0;
        end else begin
            ok_meta <= bias_ok;
            run     <= en_sync & ok_meta;
            ready   <= run;
        end

    // Clock gate
    // The latch is cleared by rst_n only. A falling en closes the gate at the
    // next low phase, so the last pulse is never cut short.
`ifdef SYNTHESIS
    // Synthesis takes the kit's clock gate, whose latch has no clear. Its
    // clock is held low in reset, so the latch passes en_meta, which the
    // reset clears, and holds the gate shut exactly as the clear would.
    // The Icarus model is built from this file alone and keeps the clearable
    // latch. A unit test holds the two to the same outputs.
    logic gate_clk;

    assign gate_clk = clk & rst_n;

    sg13g2_lgcp_1 clock_gate (
        .CLK  (gate_clk),
        .GATE (en_meta),
        .GCLK (clk_gated)
    );
`else
    logic gate_open;

    always_latch
        if (!rst_n)
            gate_open = 1'b0;
        else if (!clk)
            gate_open = en_meta;

    assign clk_gated = clk & gate_open;
`endif

endmodule
