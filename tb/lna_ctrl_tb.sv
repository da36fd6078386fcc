// lna_ctrl self-checking testbench

`timescale 1ns/1ps

module lna_ctrl_tb;

    localparam real PERIOD = 31.25;
    localparam int  MAX_CYCLES = 400000;
    localparam int  RANDOM_STEPS = 3000;

    logic       clk = 0;
    logic       rst_n = 1;
    logic [1:0] mode = 2'b00;
    logic       bias_ok = 0;

    logic en, det_en, tsw_en, gs_en, ready;
    logic model_en, model_det_en, model_tsw_en, model_gs_en, model_ready;

    int seed = 1357;
    int failures = 0;
    int checks = 0;
    int cycle = 0;

    // Analog bias stand-in, used outside the bias_ok sequences
    logic bias_follows_en = 1;
    int   bias_rise_cycles = 32;
    int   bias_fall_cycles = 3;
    int   en_high_cycles = 0;
    int   en_low_cycles = 0;

    // Transition guards of the directed sequences
    logic hold_en = 0;
    logic hold_ready = 0;
    logic hold_det_off = 0;

    lna_ctrl dut (
        .clk, .rst_n, .mode, .bias_ok,
        .en, .det_en, .tsw_en, .gs_en, .ready
    );

    lna_ctrl_model model (
        .clk, .rst_n, .mode, .bias_ok,
        .en(model_en), .det_en(model_det_en), .tsw_en(model_tsw_en), .gs_en(model_gs_en),
        .ready(model_ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Icarus reads $isunknown of a concatenation as unknown, so reduce with XOR instead
    function automatic logic has_unknown(input logic [4:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns, cycle %0d: %s (mode %b, bias_ok %b, rst_n %b; en %b det_en %b tsw_en %b gs_en %b ready %b)",
                 $realtime, cycle, what, mode, bias_ok, rst_n, en, det_en, tsw_en, gs_en, ready);
    endtask

    // Watch the cycle count
    always @(posedge clk) begin
        cycle++;
        if (cycle > MAX_CYCLES) begin
            $display("lna_ctrl_tb: stopped after %0d cycles without finishing", cycle);
            $fatal(1);
        end
    end

    // Drive bias_ok from en like the bias generator
    always @(posedge clk) begin
        en_high_cycles = en ? en_high_cycles + 1 : 0;
        en_low_cycles  = en ? 0 : en_low_cycles + 1;
        if (bias_follows_en) begin
            #7;
            if (en_high_cycles >= bias_rise_cycles)
                bias_ok = 1;
            else if (en_low_cycles >= bias_fall_cycles)
                bias_ok = 0;
        end
    end

    // Compare with the model every cycle
    always @(negedge clk) begin
        checks++;
        if (has_unknown({en, det_en, tsw_en, gs_en, ready}))
            fail("unknown output");
        else if ({en, det_en, tsw_en, gs_en, ready}
                     !== {model_en, model_det_en, model_tsw_en, model_gs_en, model_ready})
            fail($sformatf("differs from the model (model en %b det_en %b tsw_en %b gs_en %b ready %b)",
                           model_en, model_det_en, model_tsw_en, model_gs_en, model_ready));
    end

    // Properties checked on the outputs alone
    logic mode_was_off = 0;
    int   off_request_age = 1000;
    logic reset_seen = 0;
    logic prev_en = 0, prev_det_en = 0, prev_tsw_en = 0, prev_gs_en = 0, prev_ready = 0;
    logic switch_fell = 0;
    int   det_high_cycles = 0;
    int   bias_high_cycles = 0;

    // Events the run must reach
    int seen_switch_closed = 0;
    int seen_switch_opened = 0;
    int seen_ready = 0;
    int seen_low_gain = 0;
    int seen_low_gain_after_switch = 0;
    int seen_reset_switch_closed = 0;
    int seen_reset_low_gain = 0;
    int seen_reset_ready = 0;

    always @(negedge rst_n) begin
        reset_seen = 1;
        if (prev_tsw_en)
            seen_reset_switch_closed++;
        if (prev_gs_en)
            seen_reset_low_gain++;
        if (prev_ready)
            seen_reset_ready++;
    end

    // Age of the last off request (00 in two successive samples)
    always @(posedge clk) begin
        if (mode == 2'b00 && mode_was_off)
            off_request_age = 0;
        else
            off_request_age++;
        mode_was_off = mode == 2'b00;
    end

    always @(negedge clk) begin
        logic reset_in_cycle;
        reset_in_cycle = reset_seen || rst_n !== 1'b1;
        reset_seen = 0;

        if (reset_in_cycle) begin
            det_high_cycles = 0;
            bias_high_cycles = 0;
        end else begin
            det_high_cycles  = det_en ? det_high_cycles + 1 : 0;
            bias_high_cycles = (dut.bias_sync && en) ? bias_high_cycles + 1 : 0;

            // en falls only on an off request
            if (prev_en && !en && off_request_age > 6)
                fail($sformatf("en fell %0d cycles after the last off request", off_request_age));

            // Switch and detector order
            if (tsw_en && !det_en)
                fail("tsw_en high with det_en low");
            if (prev_det_en && !det_en && prev_tsw_en)
                fail("det_en fell in the cycle after tsw_en was high");

            // Switch and gain step order
            if (!prev_gs_en && gs_en && prev_tsw_en)
                fail("gs_en rose in the cycle after tsw_en was high");

            // Count reached events
            if (!prev_tsw_en && tsw_en)
                seen_switch_closed++;
            if (prev_tsw_en && !tsw_en && det_en)
                seen_switch_opened++;
            if (!prev_ready && ready)
                seen_ready++;
            if (!prev_gs_en && gs_en)
                seen_low_gain++;
            if (!prev_gs_en && gs_en && switch_fell)
                seen_low_gain_after_switch++;

            // Switch delay
            if (!prev_tsw_en && tsw_en && det_high_cycles != 9)
                fail($sformatf("tsw_en rose %0d cycles after det_en", det_high_cycles - 1));

            // Ready delay and fall
            if (!prev_ready && ready && bias_high_cycles != 65)
                fail($sformatf("ready rose %0d cycles after synchronised bias_ok and en", bias_high_cycles - 1));
            if (ready && !(dut.bias_sync && en))
                fail("ready high with synchronised bias_ok or en low");
        end

        // Never close the switch in low gain, whatever the reset or the inputs do
        if (gs_en === 1'b1 && tsw_en === 1'b1)
            fail("gs_en and tsw_en high together");

        // Guards of the directed transitions
        if (hold_en && !en)
            fail("en low between two powered modes");
        if (hold_ready && !ready)
            fail("ready low between two powered modes with bias_ok steady");
        if (hold_det_off && det_en)
            fail("det_en rose between two modes without the gain test");

        switch_fell = prev_tsw_en && !tsw_en;
        prev_en = en;
        prev_det_en = det_en;
        prev_tsw_en = tsw_en;
        prev_gs_en = gs_en;
        prev_ready = ready;
    end

    function automatic logic powered(input logic [1:0] value);
        return value != 2'b00;
    endfunction

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Change mode at the falling edge, both bits at once (order 0) or a clock apart
    // with bit 0 first (order 1) or bit 1 first (order 2)
    task automatic change_mode(input logic [1:0] target, input int order);
        @(negedge clk);
        case (order)
            0: mode = target;
            1: begin
                mode[0] = target[0];
                @(negedge clk);
                mode[1] = target[1];
            end
            default: begin
                mode[1] = target[1];
                @(negedge clk);
                mode[0] = target[0];
            end
        endcase
    endtask

    // Check the settled outputs against the mode table
    task automatic expect_table(input logic [1:0] value, input logic expect_ready);
        logic [3:0] expected;
        case (value)
            2'b00: expected = 4'b0000;
            2'b01: expected = 4'b1000;
            2'b10: expected = 4'b1110;
            default: expected = 4'b1001;
        endcase
        @(negedge clk);
        checks++;
        if ({en, det_en, tsw_en, gs_en} !== expected)
            fail($sformatf("mode %b settled to en det_en tsw_en gs_en %b, expected %b",
                           value, {en, det_en, tsw_en, gs_en}, expected));
        if (ready !== expect_ready)
            fail($sformatf("mode %b settled with ready %b, expected %b", value, ready, expect_ready));
    endtask

    // Assert reset at a given delay after the rising edge and check the outputs at once
    task automatic pulse_reset(input real offset, input int low_cycles, input string where);
        @(posedge clk);
        #(offset);
        rst_n = 0;
        #0.5;
        checks++;
        if ({en, det_en, tsw_en, gs_en, ready} !== 5'b00000)
            fail($sformatf("outputs not cleared 0.5 ns after reset %s", where));
        wait_cycles(low_cycles);
        #(offset);
        rst_n = 1;
    endtask

    int order_count;
    int gain_test_stays [6] = '{1, 3, 6, 9, 11, 40};
    logic [1:0] from_mode, to_mode;
    real offset;

    initial begin
        $display("lna_ctrl_tb: start, seed %0d", seed);

        // Reset from power-up
        #3 rst_n = 0;
        wait_cycles(4);
        #5 rst_n = 1;
        wait_cycles(8);

        // Every ordered pair of modes, with skewed bits where both bits change
        $display("lna_ctrl_tb: mode pairs");
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                if (from == to)
                    continue;
                from_mode = from[1:0];
                to_mode = to[1:0];
                order_count = ((from_mode ^ to_mode) == 2'b11) ? 3 : 1;
                for (int order = 0; order < order_count; order++) begin
                    change_mode(from_mode, 0);
                    wait_cycles(120);
                    expect_table(from_mode, powered(from_mode));
                    hold_en = powered(from_mode) && powered(to_mode);
                    hold_ready = hold_en;
                    hold_det_off = from_mode != 2'b10 && to_mode != 2'b10;
                    change_mode(to_mode, order);
                    wait_cycles(120);
                    expect_table(to_mode, powered(to_mode));
                    hold_en = 0;
                    hold_ready = 0;
                    hold_det_off = 0;
                end
            end
        end

        // Short stays in the gain test between spells of low gain, the switch waiting or closed
        $display("lna_ctrl_tb: gain test between spells of low gain");
        change_mode(2'b11, 0);
        wait_cycles(120);
        expect_table(2'b11, 1);
        foreach (gain_test_stays[index]) begin
            hold_en = 1;
            hold_ready = 1;
            change_mode(2'b10, 0);
            wait_cycles(gain_test_stays[index]);
            change_mode(2'b11, 0);
            wait_cycles(20);
            expect_table(2'b11, 1);
            hold_en = 0;
            hold_ready = 0;
        end

        // bias_ok falling and rising in each mode
        $display("lna_ctrl_tb: bias_ok in each mode");
        bias_follows_en = 0;
        for (int value = 0; value < 4; value++) begin
            change_mode(value[1:0], 0);
            wait_cycles(20);
            bias_ok = 1;
            wait_cycles(100);
            expect_table(value[1:0], powered(value[1:0]));

            // Fall and rise
            #3 bias_ok = 0;
            wait_cycles(10);
            expect_table(value[1:0], 0);
            #11 bias_ok = 1;
            wait_cycles(30);

            // One-cycle drop in the middle of the count
            #5 bias_ok = 0;
            #(PERIOD) bias_ok = 1;
            wait_cycles(40);
            #17 bias_ok = 0;
            #4 bias_ok = 1;
            wait_cycles(100);
            expect_table(value[1:0], powered(value[1:0]));

            // Drop for one cycle once ready is up
            @(negedge clk) bias_ok = 0;
            @(negedge clk) bias_ok = 1;
            wait_cycles(100);
            expect_table(value[1:0], powered(value[1:0]));
        end

        // Reset in each state
        $display("lna_ctrl_tb: reset in each state");
        change_mode(2'b00, 0);
        wait_cycles(20);
        pulse_reset(3.0, 3, "in off");
        wait_cycles(10);

        change_mode(2'b01, 0);
        bias_ok = 0;
        wait_cycles(10);
        bias_ok = 1;
        wait_cycles(30);
        pulse_reset(9.5, 2, "mid-count of ready");
        wait_cycles(100);
        expect_table(2'b01, 1);
        pulse_reset(21.0, 4, "in receive with ready high");
        wait_cycles(100);

        change_mode(2'b10, 0);
        wait(det_en === 1'b1);
        wait_cycles(3);
        pulse_reset(13.0, 1, "mid-delay of tsw_en");
        wait_cycles(100);
        expect_table(2'b10, 1);
        pulse_reset(27.5, 3, "in gain test with tsw_en high");
        wait_cycles(100);

        change_mode(2'b01, 0);
        wait(tsw_en === 1'b0);
        #1;
        pulse_reset(0.2, 2, "while the switch opens");
        wait_cycles(60);

        change_mode(2'b11, 0);
        wait_cycles(100);
        pulse_reset(30.0, 0, "for less than a cycle in mode 11");
        wait_cycles(100);
        expect_table(2'b11, 1);
        pulse_reset(12.5, 3, "in low gain with gs_en high");
        wait_cycles(100);
        expect_table(2'b11, 1);

        change_mode(2'b10, 0);
        wait_cycles(4);
        pulse_reset(6.0, 5, "while mode is taken");
        wait_cycles(100);
        expect_table(2'b10, 1);

        // Random sequences from a fixed seed
        $display("lna_ctrl_tb: %0d random steps", RANDOM_STEPS);
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            int action;
            action = $unsigned($random(seed)) % 100;
            bias_follows_en = ($unsigned($random(seed)) % 4) != 0;
            if (action < 55) begin
                @(posedge clk);
                offset = 1.0 + ($unsigned($random(seed)) % 2900) / 100.0;
                #(offset);
                to_mode = $random(seed);
                case ($unsigned($random(seed)) % 3)
                    0: mode = to_mode;
                    1: begin
                        mode[0] = to_mode[0];
                        #(PERIOD) mode[1] = to_mode[1];
                    end
                    default: begin
                        mode[1] = to_mode[1];
                        #(PERIOD) mode[0] = to_mode[0];
                    end
                endcase
            end else if (action < 90) begin
                if (!bias_follows_en) begin
                    @(posedge clk);
                    #(1.0 + ($unsigned($random(seed)) % 2900) / 100.0);
                    bias_ok = $random(seed);
                end
            end else if (action < 93) begin
                pulse_reset(1.0 + ($unsigned($random(seed)) % 2900) / 100.0,
                            $unsigned($random(seed)) % 4, "at random");
            end
            wait_cycles(1 + $unsigned($random(seed)) % (action < 70 ? 12 : 90));
        end
        wait_cycles(200);

        // Check that every event was reached
        $display("lna_ctrl_tb: tsw_en rose %0d times, fell ahead of det_en %0d times, ready rose %0d times",
                 seen_switch_closed, seen_switch_opened, seen_ready);
        $display("lna_ctrl_tb: gs_en rose %0d times, %0d of them a cycle after tsw_en fell",
                 seen_low_gain, seen_low_gain_after_switch);
        $display("lna_ctrl_tb: reset with tsw_en high %0d times, with gs_en high %0d times, with ready high %0d times",
                 seen_reset_switch_closed, seen_reset_low_gain, seen_reset_ready);
        checks++;
        if (seen_switch_closed == 0 || seen_switch_opened == 0 || seen_ready == 0
                || seen_low_gain == 0 || seen_low_gain_after_switch == 0
                || seen_reset_switch_closed == 0 || seen_reset_low_gain == 0 || seen_reset_ready == 0)
            fail("an event of the run was never reached");

        $display("lna_ctrl_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
