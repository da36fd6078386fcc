// lna_ctrl reference model

`timescale 1ns/1ps

module lna_ctrl_model (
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

    typedef enum int {OFF, RECEIVE, SWITCH_WAIT, SWITCH_CLOSED, SWITCH_OPENING} state_t;

    state_t     state;
    int         edges_since_release;
    logic [1:0] mode_samples [0:2];
    logic [1:0] bias_samples;
    logic [1:0] taken;
    int         switch_wait;
    int         bias_cycles;

    function automatic logic powered(input logic [1:0] value);
        return value != 2'b00;
    endfunction

    function automatic logic gain_test(input logic [1:0] value);
        return value == 2'b10;
    endfunction

    function automatic logic low_gain(input logic [1:0] value);
        return value == 2'b11;
    endfunction

    function automatic state_t resting(input logic [1:0] value);
        if (powered(value))
            return RECEIVE;
        return OFF;
    endfunction

    // Clear everything on reset
    task automatic clear();
        state = OFF;
        edges_since_release = 0;
        mode_samples[0] = 2'b00;
        mode_samples[1] = 2'b00;
        mode_samples[2] = 2'b00;
        bias_samples = 2'b00;
        taken = 2'b00;
        switch_wait = 0;
        bias_cycles = 0;
        en = 0;
        det_en = 0;
        tsw_en = 0;
        gs_en = 0;
        ready = 0;
    endtask

    always @(negedge rst_n) clear();

    initial clear();

    always @(posedge clk) begin
        logic [1:0] taken_next;
        logic       en_new;
        logic       det_new;
        logic       tsw_new;
        logic       gs_new;
        state_t     state_new;

        if (rst_n !== 1'b1) begin
            clear();
        end else if (edges_since_release < 2) begin
            // Wait for the reset synchroniser
            edges_since_release++;
        end else begin
            // Take a mode only when two synchronised samples agree
            taken_next = (mode_samples[1] == mode_samples[2]) ? mode_samples[1] : taken;

            // Step the detector and switch sequence
            en_new = en;
            det_new = det_en;
            tsw_new = tsw_en;
            gs_new = 0;
            state_new = state;
            case (state)
                OFF, RECEIVE: begin
                    if (gain_test(taken)) begin
                        state_new = SWITCH_WAIT;
                        switch_wait = 0;
                        {en_new, det_new, tsw_new} = 3'b110;
                    end else begin
                        state_new = resting(taken);
                        {en_new, det_new, tsw_new} = {powered(taken), 2'b00};
                        gs_new = low_gain(taken);
                    end
                end
                SWITCH_WAIT: begin
                    if (!gain_test(taken)) begin
                        state_new = resting(taken);
                        {en_new, det_new, tsw_new} = {powered(taken), 2'b00};
                        gs_new = low_gain(taken);
                    end else begin
                        switch_wait++;
                        if (switch_wait == 8) begin
                            state_new = SWITCH_CLOSED;
                            tsw_new = 1;
                        end
                    end
                end
                SWITCH_CLOSED: begin
                    // Open the switch with gs_en still low
                    if (!gain_test(taken)) begin
                        state_new = SWITCH_OPENING;
                        {en_new, det_new, tsw_new} = 3'b110;
                    end
                end
                SWITCH_OPENING: begin
                    if (gain_test(taken)) begin
                        state_new = SWITCH_WAIT;
                        switch_wait = 0;
                        {en_new, det_new, tsw_new} = 3'b110;
                    end else begin
                        state_new = resting(taken);
                        {en_new, det_new, tsw_new} = {powered(taken), 2'b00};
                        gs_new = low_gain(taken);
                    end
                end
            endcase

            // Count cycles with the bias good and powered
            bias_cycles = (en && bias_samples[1]) ? bias_cycles + 1 : 0;
            ready = en_new && bias_samples[0] && bias_cycles >= 64;

            // Shift the input samples
            mode_samples[2] = mode_samples[1];
            mode_samples[1] = mode_samples[0];
            mode_samples[0] = mode;
            bias_samples = {bias_samples[0], bias_ok};

            taken = taken_next;
            state = state_new;
            en = en_new;
            det_en = det_new;
            tsw_en = tsw_new;
            gs_en = gs_new;
        end
    end

endmodule
