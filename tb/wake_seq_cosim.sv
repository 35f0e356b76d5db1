`timescale 1ns / 1ps

// d_cosim wants one input vector and one output vector
module wake_seq_cosim (
    input  logic [6:0] inputs,
    output logic [3:0] outputs
);

    wake_seq sequencer (
        .clk        (inputs[0]),
        .reset_n    (inputs[1]),
        .en_req     (inputs[2]),
        .hold_cycles(inputs[6:3]),
        .en         (outputs[0]),
        .hold       (outputs[1]),
        .drive      (outputs[2]),
        .ready      (outputs[3])
    );

endmodule
