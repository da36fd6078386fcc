// hasp-lna control logic

`timescale 1ns/1ps

module lna_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       bias_ok,
    output logic       en,
    output logic       det_en,
    output logic       tsw_en,
    output logic       gs_en,
    output logic       ready
);

    localparam logic [1:0] MODE_OFF  = 2'b00;
    localparam logic [1:0] MODE_GAIN = 2'b10;
    localparam logic [1:0] MODE_LOW  = 2'b11;
    localparam int SWITCH_DELAY = 8;
    localparam int READY_DELAY  = 64;

    logic [1:0] reset_stage;
    logic       reset_n;

    logic [1:0] mode_stage;
    logic [1:0] mode_sync;
    logic [1:0] mode_last;
    logic [1:0] mode_taken;

    logic       bias_stage;
    logic       bias_sync;

    logic [2:0] switch_count;
    logic [5:0] ready_count;

    logic       gain;
    logic       low_gain;
    logic       powered;
    logic       counting;
    logic       en_next;
    logic       det_next;
    logic       switch_next;
    logic       step_next;
    logic       ready_next;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_stage <= 2'b00;
        else
            reset_stage <= {reset_stage[0], 1'b1};

    assign reset_n = reset_stage[1];

    // Decode the taken mode
    assign gain     = mode_taken == MODE_GAIN;
    assign low_gain = mode_taken == MODE_LOW;
    assign powered  = mode_taken != MODE_OFF;
    assign counting = en && bias_sync;

    // The switch must open before the detector and the bias go down, so det_en and en
    // stay up for the cycle in which tsw_en falls.
    assign switch_next = gain && det_en && switch_count == 3'(SWITCH_DELAY - 1);
    assign det_next    = gain || tsw_en;
    assign en_next     = powered || tsw_en;

    // On a change from the gain test to low gain, gs_en waits for the cycle after tsw_en has
    // fallen and rises with det_en's fall, so the switch is open before the cascode steers.
    // Everywhere else gs_en follows the taken mode on the same edge as en.
    assign step_next = low_gain && !tsw_en;

    // ready is taken from the same stage as bias_sync and en, so it falls on the edge that
    // drops either of them.
    assign ready_next = en_next && bias_stage && counting && ready_count == 6'(READY_DELAY - 1);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode_stage   <= MODE_OFF;
            mode_sync    <= MODE_OFF;
            mode_last    <= MODE_OFF;
            mode_taken   <= MODE_OFF;
            bias_stage   <= 1'b0;
            bias_sync    <= 1'b0;
            switch_count <= '0;
            ready_count  <= '0;
            en           <= 1'b0;
            det_en       <= 1'b0;
            tsw_en       <= 1'b0;
            gs_en        <= 1'b0;
            ready        <= 1'b0;
        end else begin
            // Synchronise mode and bias_ok
            mode_stage <= mode;
            mode_sync  <= mode_stage;
            mode_last  <= mode_sync;
            bias_stage <= bias_ok;
            bias_sync  <= bias_stage;

            // Take a mode seen in two successive samples
            if (mode_sync == mode_last)
                mode_taken <= mode_sync;

            // Count the switch delay
            if (!(gain && det_en))
                switch_count <= '0;
            else if (switch_count != 3'(SWITCH_DELAY - 1))
                switch_count <= switch_count + 3'd1;

            // Count the ready delay
            if (!counting)
                ready_count <= '0;
            else if (ready_count != 6'(READY_DELAY - 1))
                ready_count <= ready_count + 6'd1;

            // Register the outputs
            en     <= en_next;
            det_en <= det_next;
            tsw_en <= switch_next;
            gs_en  <= step_next;
            ready  <= ready_next;
        end

endmodule
