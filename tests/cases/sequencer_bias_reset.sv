// ----------------------------------------------------------------------
// sequencer_bias_reset.sv  sequencer with bias_en cleared by rst_n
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

    logic enable_clear_n;
    logic run_clear_n;
    logic en_meta;
    logic en_sync;
    logic ok_meta;
    logic gate_open;

    // Clears
    assign enable_clear_n = rst_n & en;
    assign run_clear_n    = rst_n & en & bias_ok;

    // Bias enable
    assign bias_en = en & rst_n;

    // en synchroniser
    always_ff @(posedge clk or negedge enable_clear_n)
        if (!enable_clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end

    // bias_ok synchroniser, run and ready
    always_ff @(posedge clk or negedge run_clear_n)
        if (!run_clear_n) begin
            ok_meta <= 1'b0;
            run     <= 1'b0;
            ready   <= 1'b0;
        end else begin
            ok_meta <= bias_ok;
            run     <= en_sync & ok_meta;
            ready   <= run;
        end

    // Clock gate
    always_latch
        if (!rst_n)
            gate_open = 1'b0;
        else if (!clk)
            gate_open = en_meta;

    assign clk_gated = clk & gate_open;

endmodule
