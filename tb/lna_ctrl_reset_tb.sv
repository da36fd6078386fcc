// lna_ctrl reset test

`timescale 1ns/1ps

module lna_ctrl_reset_tb;

    localparam real PERIOD = 31.25;

    logic       clk = 1'bx;
    logic       clock_running = 0;
    logic       rst_n = 1'bx;
    logic [1:0] mode = 2'bxx;
    logic       bias_ok = 1'bx;

    logic en, det_en, tsw_en, gs_en, ready;

    logic checking = 0;
    int   checks = 0;
    int   unknown_outputs = 0;
    int   wrong_in_reset = 0;
    logic [4:0] outputs;

    function automatic string output_name(input int bit_index);
        case (bit_index)
            4: return "en";
            3: return "det_en";
            2: return "tsw_en";
            1: return "gs_en";
            default: return "ready";
        endcase
    endfunction

    lna_ctrl dut (
        .clk, .rst_n, .mode, .bias_ok,
        .en, .det_en, .tsw_en, .gs_en, .ready
    );

    // Start the clock from an unknown level
    always begin
        wait (clock_running);
        clk = 0;
        while (clock_running)
            #(PERIOD / 2) clk = ~clk;
    end

    // Check the outputs every nanosecond once reset was first asserted
    always #1 if (checking) begin
        outputs = {en, det_en, tsw_en, gs_en, ready};
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            checks++;
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN at %0.3f ns: %s is %b (rst_n %b, mode %b, bias_ok %b)",
                         $realtime, output_name(bit_index), outputs[bit_index], rst_n, mode, bias_ok);
            end
        end
        if (rst_n === 1'b0 && outputs !== 5'b00000) begin
            wrong_in_reset++;
            $display("NOT CLEARED at %0.3f ns: en %b det_en %b tsw_en %b gs_en %b ready %b in reset",
                     $realtime, en, det_en, tsw_en, gs_en, ready);
        end
    end

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Assert reset a given time after the rising edge
    task automatic assert_reset(input real offset);
        @(posedge clk);
        #(offset) rst_n = 0;
    endtask

    task automatic release_reset(input real offset);
        @(posedge clk);
        #(offset) rst_n = 1;
    endtask

    initial begin
        $display("lna_ctrl_reset_tb: reset with the clock and inputs unknown");
        #5.3 rst_n = 0;
        checking = 1;
        #20 clock_running = 1;
        wait_cycles(8);

        $display("lna_ctrl_reset_tb: inputs floating in reset");
        mode = 2'bzz;
        bias_ok = 1'bz;
        wait_cycles(4);

        $display("lna_ctrl_reset_tb: release with inputs known, gain test");
        mode = 2'b10;
        bias_ok = 1;
        wait_cycles(3);
        release_reset(11.0);
        wait_cycles(150);

        $display("lna_ctrl_reset_tb: reset mid-cycle as the inputs turn unknown");
        assert_reset(20.0);
        mode = 2'bxx;
        bias_ok = 1'bx;
        wait_cycles(6);

        $display("lna_ctrl_reset_tb: release with inputs known, receive");
        mode = 2'b01;
        bias_ok = 1;
        release_reset(3.0);
        wait_cycles(100);

        $display("lna_ctrl_reset_tb: inputs unknown for a while in reset");
        assert_reset(7.0);
        wait_cycles(2);
        mode = 2'bx1;
        bias_ok = 1'bx;
        wait_cycles(3);
        mode = 2'b10;
        bias_ok = 0;
        wait_cycles(2);
        release_reset(29.0);
        wait_cycles(40);
        bias_ok = 1;
        wait_cycles(100);

        $display("lna_ctrl_reset_tb: reset shorter than a cycle");
        assert_reset(5.0);
        #10 rst_n = 1;
        wait_cycles(20);

        $display("lna_ctrl_reset_tb: reset with the clock stopped");
        mode = 2'b00;
        wait_cycles(10);
        clock_running = 0;
        #40 rst_n = 0;
        mode = 2'bxx;
        bias_ok = 1'bx;
        #100;
        mode = 2'b11;
        bias_ok = 1;
        clock_running = 1;
        wait_cycles(4);
        release_reset(15.0);
        wait_cycles(100);

        $display("lna_ctrl_reset_tb: reset in low gain as the inputs turn unknown, gs_en %b", gs_en);
        assert_reset(17.0);
        mode = 2'bxx;
        bias_ok = 1'bx;
        wait_cycles(5);

        $display("lna_ctrl_reset_tb: release into low gain with bias_ok low");
        mode = 2'b11;
        bias_ok = 0;
        release_reset(24.0);
        wait_cycles(30);
        bias_ok = 1;
        wait_cycles(100);

        $display("lna_ctrl_reset_tb: reset shorter than a cycle in low gain");
        assert_reset(26.0);
        #3 rst_n = 1;
        wait_cycles(20);
        checking = 0;

        $display("lna_ctrl_reset_tb: %0d checks, %0d unknown outputs, %0d outputs not cleared in reset",
                 checks, unknown_outputs, wrong_in_reset);
        $finish;
    end

endmodule
