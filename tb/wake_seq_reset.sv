`timescale 1ns / 1ps

module wake_seq_reset;

    logic       clk;
    logic       reset_n;
    logic       en_req;
    logic [3:0] hold_cycles;
    logic       en, hold, drive, ready;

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

    int unsigned samples = 0;
    logic [3:0]  unknown = '0;

    task automatic sample(input string when);
        logic [3:0] outputs;
        outputs = {ready, drive, hold, en};
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                if (!unknown[bit_index])
                    $display("reset_test: %s: %s is %b", when,
                             bit_index == 0 ? "en" : bit_index == 1 ? "hold" : bit_index == 2 ? "drive" : "ready",
                             outputs[bit_index]);
                unknown[bit_index] = 1'b1;
            end
        end
    endtask

    task automatic cycle(input string when);
        #62.5 clk = 1'b1;
        #1 sample(when);
        #61.5 clk = 1'b0;
        sample(when);
    endtask

    // every input but reset stays unknown until reset is asserted, which no clock edge helps
    initial begin
        #10 reset_n = 1'b0;
        #1 sample("reset asserted, no clock");

        clk = 1'b0;
        repeat (2) cycle("in reset, inputs unknown");

        en_req = 1'b0;
        hold_cycles = 4'd0;
        #20 reset_n = 1'b1;
        repeat (3) cycle("released, asleep");

        for (int count = 0; count < 16; count++) begin
            hold_cycles = 4'(count);
            #5 en_req = 1'b1;
            repeat (24) cycle($sformatf("wake with %0d hold cycles", count));
            #5 en_req = 1'b0;
            repeat (2) cycle($sformatf("asleep after %0d hold cycles", count));
        end

        $display("reset_test: samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
