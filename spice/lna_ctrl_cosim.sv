// lna_ctrl for d_cosim

`timescale 1ns/1ps

// Pack the ports into one input and one output vector, the order in which the d_cosim
// instance of hasp_lna_top lists its digital nodes
module lna_ctrl_cosim (
    input  logic [4:0] inputs,
    output logic [4:0] outputs
);

    lna_ctrl control (
        .clk    (inputs[4]),
        .rst_n  (inputs[3]),
        .mode   (inputs[2:1]),
        .bias_ok(inputs[0]),
        .en     (outputs[4]),
        .det_en (outputs[3]),
        .tsw_en (outputs[2]),
        .gs_en  (outputs[1]),
        .ready  (outputs[0])
    );

endmodule
