`timescale 1ns / 1ps

module wake_seq #(
    parameter int DRIVE_DELAY = 5,
    parameter int READY_DELAY = 15,
    parameter int SETTLE_CYCLES = 7
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       en_req,
    input  logic [3:0] hold_cycles,
    output logic       en,
    output logic       hold,
    output logic       drive,
    output logic       ready
);

    // cycles since en rose, saturating well above every threshold
    logic [4:0] elapsed;
    logic [3:0] hold_length;
    logic [5:0] next_elapsed;

    assign next_elapsed = {1'b0, elapsed} + 6'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en          <= 1'b0;
            hold        <= 1'b1;
            drive       <= 1'b0;
            ready       <= 1'b0;
            elapsed     <= '0;
            hold_length <= '0;
        end else if (!en_req) begin
            en      <= 1'b0;
            hold    <= 1'b1;
            drive   <= 1'b0;
            ready   <= 1'b0;
            elapsed <= '0;
        end else if (!en) begin
            en          <= 1'b1;
            hold_length <= hold_cycles;
            hold        <= (hold_cycles != 4'd0);
            drive       <= (hold_cycles == 4'd0);
            ready       <= 1'b0;
            elapsed     <= '0;
        end else begin
            if (elapsed != 5'd31)
                elapsed <= next_elapsed[4:0];

            // ready waits for the output to settle after the hold, and never comes before the bias is up
            hold  <= (next_elapsed < {2'b0, hold_length});
            drive <= drive || (next_elapsed >= 6'(DRIVE_DELAY)) || (next_elapsed >= {2'b0, hold_length});
            ready <= (next_elapsed >= 6'(READY_DELAY))
                  && (next_elapsed >= {2'b0, hold_length} + 6'(SETTLE_CYCLES));
        end
    end

endmodule
