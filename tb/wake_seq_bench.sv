`timescale 1ns / 1ps

// vlnggen reorders ports, so the cosimulated top has one input vector and one output vector
module wake_seq_bench (
    input  logic [7:0] inputs,
    output logic [3:0] outputs
);

    logic       clk, reset_n, en_req, finish;
    logic [3:0] hold_cycles;
    logic       en, hold, drive, ready;

    assign clk         = inputs[0];
    assign reset_n     = inputs[1];
    assign en_req      = inputs[2];
    assign hold_cycles = inputs[6:3];
    assign finish      = inputs[7];
    assign outputs     = {ready, drive, hold, en};

    wake_seq sequencer (
        .clk        (clk),
        .reset_n    (reset_n),
        .en_req     (en_req),
        .hold_cycles(hold_cycles),
        .en         (en),
        .hold       (hold),
        .drive      (drive),
        .ready      (ready)
    );

    wake_seq_checker scoreboard (
        .clk        (clk),
        .reset_n    (reset_n),
        .en_req     (en_req),
        .hold_cycles(hold_cycles),
        .finish     (finish),
        .en         (en),
        .hold       (hold),
        .drive      (drive),
        .ready      (ready)
    );

endmodule
