// ----------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench of the sequencer
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD       = 1000.0;
    localparam real HALF         = PERIOD / 2;
    localparam real EDGE_OFFSET  = 0.5;
    localparam real NEAR         = 0.01;
    localparam int  RANDOM_CASES = 400;
    localparam int  RANDOM_STEPS = 16;
    localparam int  SEED         = 4711;
    localparam int  REPORTS      = 20;

    logic clk      = 1'b0;
    logic rst_n    = 1'b0;
    logic en       = 1'b0;
    logic bias_ok  = 1'b0;
    logic clock_on = 1'b1;
    logic bias_en, run, ready, clk_gated;

    sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .bias_ok   (bias_ok),
        .bias_en   (bias_en),
        .run       (run),
        .ready     (ready),
        .clk_gated (clk_gated)
    );

    // ======================================================================
    // Clock
    // ======================================================================
    // Edges sit half a nanosecond off the whole-nanosecond grid of the
    // stimulus. A stopped clock keeps its level and resumes on the same grid.

    initial begin
        #(EDGE_OFFSET);
        forever begin
            #(HALF);
            if (clock_on)
                clk = ~clk;
        end
    end

    // ======================================================================
    // Reference model
    // ======================================================================
    // Edges are counted while the inputs that allow them stay high, and a
    // falling input clears its count at once. Run needs three edges of en and
    // two of the synchronised bias_ok, and ready one more edge of run. A gated
    // pulse starts at a rising edge once en has been sampled by an earlier
    // edge, and runs to the falling edge even if en falls in between. A reset
    // in the middle of a pulse may cut it or let it finish, because either
    // gate (latch and AND, or the kit's clock-gating cell) is accepted.

    int   enable_edges = 0;
    int   ok_edges     = 0;
    int   run_edges    = 0;
    logic clk_before   = 1'b0;
    logic expect_bias_en   = 1'b0;
    logic expect_run       = 1'b0;
    logic expect_ready     = 1'b0;
    logic expect_clk_gated = 1'b0;
    logic gate_either      = 1'b0;

    // Coverage of the model
    int ready_rises, drops_by_en, drops_by_ok, drops_by_reset;
    int pulses_past_en, pulses_in_reset, gated_pulses;

    always @(clk or en or rst_n or bias_ok) begin : model
        logic awake, ok, rising, falling, run_before, ready_before;

        awake        = en === 1'b1 && rst_n === 1'b1;
        ok           = awake && bias_ok === 1'b1;
        rising       = clk === 1'b1 && clk_before === 1'b0;
        falling      = clk === 1'b0 && clk_before === 1'b1;
        clk_before   = clk;
        run_before   = expect_run;
        ready_before = expect_ready;

        // Clears
        if (!awake)
            enable_edges = 0;
        if (!ok)
            ok_edges = 0;
        if (expect_clk_gated && en !== 1'b1 && rst_n === 1'b1)
            pulses_past_en++;
        if (expect_clk_gated && rst_n !== 1'b1) begin
            expect_clk_gated = 1'b0;
            gate_either      = 1'b1;
            pulses_in_reset++;
        end

        // Rising edge
        if (rising) begin
            expect_clk_gated = awake && enable_edges >= 1;
            gated_pulses    += expect_clk_gated;
            if (expect_run)
                run_edges++;
            if (awake)
                enable_edges++;
            if (ok)
                ok_edges++;
        end

        // Falling edge
        if (falling) begin
            expect_clk_gated = 1'b0;
            gate_either      = 1'b0;
        end

        // Outputs
        expect_bias_en = en;
        expect_run     = enable_edges >= 3 && ok_edges >= 2;
        if (!expect_run)
            run_edges = 0;
        expect_ready = run_edges >= 1;

        // Coverage
        if (expect_ready && !ready_before)
            ready_rises++;
        if (run_before && !expect_run) begin
            if (rst_n !== 1'b1)
                drops_by_reset++;
            else if (en !== 1'b1)
                drops_by_en++;
            else
                drops_by_ok++;
        end
    end

    // ======================================================================
    // Comparison
    // ======================================================================
    // Every change of an input or an output is compared 1 ps later, after the
    // design and the model have both settled.

    string case_name = "power-up";
    int    case_mismatches = 0;
    int    failures = 0;
    int    cases = 0;
    int    reports = 0;
    int    check_tick = 0;
    logic  checking = 1'b0;

    always @(clk or en or rst_n or bias_ok or bias_en or run or ready or clk_gated)
        check_tick <= #0.001 check_tick + 1;

    task automatic report(string signal, logic value, logic expected);
        case_mismatches++;
        if (reports < REPORTS)
            $display("mismatch: %s is %b, expected %b, at %.3f ns in case '%s'",
                     signal, value, expected, $realtime, case_name);
        reports++;
    endtask

    always @(check_tick)
        if (checking) begin
            if (bias_en !== expect_bias_en)
                report("bias_en", bias_en, expect_bias_en);
            if (run !== expect_run)
                report("run", run, expect_run);
            if (ready !== expect_ready)
                report("ready", ready, expect_ready);
            if (!gate_either && clk_gated !== expect_clk_gated)
                report("clk_gated", clk_gated, expect_clk_gated);
            if (gate_either && clk_gated !== 1'b0 && clk_gated !== clk)
                report("clk_gated", clk_gated, clk);
        end

    // ======================================================================
    // Stimulus
    // ======================================================================

    // A change on a clock edge would race the flops, so it stops the bench.
    task automatic guard();
        real offset;
        offset = $realtime - EDGE_OFFSET - HALF * $floor(($realtime - EDGE_OFFSET) / HALF);
        if (offset < 0.001 || offset > HALF - 0.001)
            $fatal(1, "stimulus on a clock edge at %.3f ns in case '%s'", $realtime, case_name);
    endtask

    task automatic drive_en(logic value);
        guard();
        en = value;
    endtask

    task automatic drive_bias_ok(logic value);
        guard();
        bias_ok = value;
    endtask

    task automatic drive_rst_n(logic value);
        guard();
        rst_n = value;
    endtask

    // count rising edges, then phase ns
    task automatic after_edges(int count, real phase);
        repeat (count) @(posedge clk);
        #(phase);
    endtask

    task automatic begin_case(string name);
        case_name       = name;
        case_mismatches = 0;
    endtask

    task automatic end_case();
        clock_on = 1'b1;
        after_edges(1, 250);
        drive_en(1'b0);
        drive_bias_ok(1'b0);
        drive_rst_n(1'b1);
        after_edges(2, 250);
        failures += case_mismatches > 0;
        cases++;
    endtask

    // Enable, with bias_ok early
    task automatic enable_early();
        after_edges(1, 200);
        drive_en(1'b1);
        #100 drive_bias_ok(1'b1);
    endtask

    // ======================================================================
    // Cases
    // ======================================================================
    // A step waits a number of rising edges, then a delay in ns. The drops of
    // en and bias_ok, the resets and the clock stops start from these states:
    //
    //   0  idle, en low
    //   1  en and bias_ok high, no edge yet
    //   2  one edge after en
    //   3  two edges after en
    //   4  run high, ready low
    //   5  run and ready high
    //   6  en synchronised, bias_ok low
    //   7  bias_ok synchronising, one edge after it rose
    //   8  idle, en rising while rst_n is low

    real sweep [44];
    real phases [6];
    real reset_phases [4];
    real drop_phases [4];
    int  seed = SEED;

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Rising edges from the lead-in to each state
    function automatic int state_edges(int state);
        case (state)
            1:       return 0;
            2:       return 1;
            3:       return 2;
            4:       return 3;
            5, 6:    return 5;
            default: return 1;
        endcase
    endfunction

    // Leads a case into a state, ready for a step of the given phase
    task automatic enter_state(int state, real phase);
        case (state)
            0, 8: after_edges(1, 200);
            6:    begin after_edges(1, 200); drive_en(1'b1); end
            7:    begin
                      after_edges(1, 200);
                      drive_en(1'b1);
                      after_edges(4, 300);
                      drive_bias_ok(1'b1);
                  end
            default: enable_early();
        endcase

        // Before the first edge, the step is placed between bias_ok and the edge.
        if (state == 1)
            #(phase < 300 ? phase : phase - 300);
        else
            after_edges(state_edges(state), phase);
    endtask

    initial begin
        // Phases
        // The tables are filled one element at a time, because Icarus 12
        // cannot assign a whole array.
        for (int i = 0; i < 40; i++)
            sweep[i] = 12.5 + 25.0 * i;
        sweep[40] = NEAR;
        sweep[41] = HALF - NEAR;
        sweep[42] = HALF + NEAR;
        sweep[43] = PERIOD - NEAR;

        phases[0] = NEAR;
        phases[1] = 130.0;
        phases[2] = HALF - NEAR;
        phases[3] = HALF + NEAR;
        phases[4] = 770.0;
        phases[5] = PERIOD - NEAR;

        reset_phases[0] = 100.0;
        reset_phases[1] = 600.0;
        reset_phases[2] = NEAR;
        reset_phases[3] = PERIOD - NEAR;

        drop_phases[0] = 250.0;
        drop_phases[1] = 750.0;
        drop_phases[2] = NEAR;
        drop_phases[3] = PERIOD - NEAR;

        // Power-up reset
        after_edges(2, 250);
        drive_rst_n(1'b1);
        after_edges(2, 250);
        checking = 1'b1;

        // en rising and falling at every phase
        for (int i = 0; i < 44; i++) begin
            begin_case($sformatf("en rising %.2f ns after clk, falling %.2f ns after clk",
                                 sweep[i], sweep[(7 * i + 3) % 44]));
            after_edges(1, sweep[i]);
            drive_en(1'b1);
            #300 drive_bias_ok(1'b1);
            after_edges(6, sweep[(7 * i + 3) % 44]);
            drive_en(1'b0);
            end_case();
        end

        // bias_ok before en, early and late
        for (int k = -1; k <= 6; k++)
            foreach (phases[j]) begin
                begin_case($sformatf("bias_ok rising %0d edges after en, %.2f ns after clk", k, phases[j]));
                if (k < 0 || (k == 0 && phases[j] < 200)) begin
                    after_edges(1, phases[j]);
                    drive_bias_ok(1'b1);
                    after_edges(k < 0 ? 1 : 0, k < 0 ? 200 : 200 - phases[j]);
                    drive_en(1'b1);
                end else begin
                    after_edges(1, 200);
                    drive_en(1'b1);
                    if (k == 0)
                        #(phases[j] - 200);
                    else
                        after_edges(k, phases[j]);
                    drive_bias_ok(1'b1);
                end
                after_edges(6, 300);
                end_case();
            end

        // bias_ok falling before run, under run alone and under ready
        foreach (phases[j])
            for (int n = 1; n <= 5; n++) begin
                for (int length = 0; length < 3; length++) begin
                    begin_case($sformatf("bias_ok falling in state %0d, phase %.2f ns, low time %0d",
                                         n, phases[j], length));
                    enter_state(n, phases[j]);
                    drive_bias_ok(1'b0);
                    case (length)
                        0: #40;
                        1: after_edges(1, 300);
                        2: after_edges(3, 650);
                    endcase
                    drive_bias_ok(1'b1);
                    after_edges(6, 100);
                    end_case();
                end
            end

        // en falling and returning in every state
        foreach (drop_phases[j])
            for (int state = 1; state <= 7; state++)
                for (int length = 0; length < 2; length++) begin
                    begin_case($sformatf("en falling in state %0d, phase %.2f ns, low time %0d",
                                         state, drop_phases[j], length));
                    enter_state(state, drop_phases[j]);
                    drive_en(1'b0);
                    if (length == 0)
                        #150;
                    else
                        after_edges(2, 400);
                    drive_en(1'b1);
                    if (state >= 6)
                        #70 drive_bias_ok(1'b1);
                    after_edges(7, 300);
                    end_case();
                end

        // rst_n asserted in every state
        for (int state = 0; state < 9; state++)
            foreach (reset_phases[j])
                for (int release_at = 0; release_at < 3; release_at++) begin
                    begin_case($sformatf("rst_n in state %0d, phase %.2f ns, release %0d",
                                         state, reset_phases[j], release_at));
                    enter_state(state, reset_phases[j]);
                    drive_rst_n(1'b0);
                    if (state == 8)
                        #50 drive_en(1'b1);
                    case (release_at)
                        0: #150;
                        1: after_edges(2, NEAR);
                        2: after_edges(2, PERIOD - NEAR);
                    endcase
                    drive_rst_n(1'b1);
                    if (state == 0) begin
                        after_edges(1, 200);
                        drive_en(1'b1);
                    end
                    if (state == 0 || state == 6 || state == 8)
                        #100 drive_bias_ok(1'b1);
                    after_edges(7, 400);
                    end_case();
                end

        // Clock stopped high and low in every state
        for (int state = 0; state <= 5; state++)
            for (int level = 0; level < 2; level++)
                for (int event_kind = 0; event_kind < 4; event_kind++) begin
                    begin_case($sformatf("clock stopped %s in state %0d, event %0d",
                                         level ? "high" : "low", state, event_kind));
                    enter_state(state, level ? 100 : 600);
                    clock_on = 1'b0;
                    if (state == 0) begin
                        #500 drive_en(1'b1);
                        #100 drive_bias_ok(1'b1);
                        #400;
                    end else
                        #1000;
                    case (event_kind)
                        1: begin drive_en(1'b0);      #2000 drive_en(1'b1);      end
                        2: begin drive_bias_ok(1'b0); #2000 drive_bias_ok(1'b1); end
                        3: begin drive_rst_n(1'b0);   #2000 drive_rst_n(1'b1);   end
                        default: #2000;
                    endcase
                    #2000 clock_on = 1'b1;
                    after_edges(6, 300);
                    end_case();
                end

        // Random sequences, on the whole-nanosecond grid
        for (int i = 0; i < RANDOM_CASES; i++) begin
            begin_case($sformatf("random %0d", i));
            after_edges(1, 0.5);
            for (int step = 0; step < RANDOM_STEPS; step++) begin
                #(pick(4) == 0 ? 1 + pick(60) : 1 + pick(2500));
                case (pick(10))
                    0, 1, 2: drive_en(!en);
                    3, 4, 5: drive_bias_ok(!bias_ok);
                    6:       drive_rst_n(!rst_n);
                    7:       clock_on = !clock_on;
                    default: begin
                                 drive_en(1'b1);
                                 drive_rst_n(1'b1);
                             end
                endcase
            end
            end_case();
        end

        // A bench whose stimulus never reached a state checks nothing there.
        if (ready_rises < 100 || drops_by_en == 0 || drops_by_ok == 0 || drops_by_reset == 0
                || pulses_past_en == 0 || pulses_in_reset == 0 || gated_pulses == 0)
            $fatal(1, "stimulus left a state out: %0d ready rises, run dropped by en %0d, by bias_ok %0d, by rst_n %0d times, %0d pulses past en, %0d in reset",
                   ready_rises, drops_by_en, drops_by_ok, drops_by_reset, pulses_past_en, pulses_in_reset);

        $display("%0d cases, %0d ready rises, run dropped by en %0d, by bias_ok %0d, by rst_n %0d times, %0d gated pulses, %0d mismatches",
                 cases, ready_rises, drops_by_en, drops_by_ok, drops_by_reset, gated_pulses, reports);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
