`timescale 1ns / 1ps

module wake_seq_checker (
    input logic       clk,
    input logic       reset_n,
    input logic       en_req,
    input logic [3:0] hold_cycles,
    input logic       finish,
    input logic       en,
    input logic       hold,
    input logic       drive,
    input logic       ready
);

    localparam int DRIVE_CYCLES = 5;
    localparam int READY_CYCLES = 15;
    localparam int SETTLE_CYCLES = 7;
    localparam int REPORT_LIMIT = 20;

    // reference model: edges since the wake began, and the count taken at that edge
    logic       awake;
    logic [5:0] cycle;
    logic [3:0] count;

    logic expected_en, expected_hold, expected_drive, expected_ready;

    assign expected_en    = awake;
    assign expected_hold  = !awake || (cycle < 6'(count));
    assign expected_drive = awake && (cycle >= 6'(DRIVE_CYCLES) || cycle >= 6'(count));
    assign expected_ready = awake && cycle >= 6'(READY_CYCLES) && cycle >= 6'(count) + 6'(SETTLE_CYCLES);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            awake <= 1'b0;
            cycle <= '0;
            count <= '0;
        end else if (!en_req) begin
            awake <= 1'b0;
            cycle <= '0;
        end else if (!awake) begin
            awake <= 1'b1;
            cycle <= '0;
            count <= hold_cycles;
        end else if (cycle != 6'd63) begin
            cycle <= cycle + 6'd1;
        end
    end

    // scoreboard
    int unsigned edges;
    int unsigned checks;
    int unsigned failures;
    int unsigned drops;
    int unsigned interrupted;
    logic [15:0] completed;
    logic        primed;
    logic        reported;
    logic        previous_hold, previous_drive, previous_ready;
    int unsigned hold_fell_at;
    int unsigned at, length;

    assign at = 32'(cycle);
    assign length = 32'(count);

    initial begin
        edges = 0;
        checks = 0;
        failures = 0;
        drops = 0;
        interrupted = 0;
        completed = '0;
        primed = 1'b0;
        reported = 1'b0;
        previous_hold = 1'b1;
        previous_drive = 1'b0;
        previous_ready = 1'b0;
        hold_fell_at = 0;
    end

    task automatic check(input string name, input logic expected, input logic actual);
        checks++;
        if (expected !== actual) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("seq_check: edge %0d cycle %0d count %0d: %s is %b, expected %b",
                         edges, cycle, count, name, actual, expected);
        end
    endtask

    task automatic check_event(input string name, input int unsigned at, input int unsigned expected_at);
        checks++;
        if (at != expected_at) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("seq_check: edge %0d count %0d: %s at cycle %0d, expected %0d",
                         edges, count, name, at, expected_at);
        end
    endtask

    // outputs are compared before the edge takes effect, so both sides hold the previous edge's state
    always_ff @(posedge clk) begin
        edges <= edges + 1;
        primed <= primed || !reset_n;

        if (primed) begin
            check("en", expected_en, en);
            check("hold", expected_hold, hold);
            check("drive", expected_drive, drive);
            check("ready", expected_ready, ready);

            if (awake) begin
                if (previous_hold && !hold) begin
                    hold_fell_at <= at;
                    check_event("hold length", at, length);
                end
                if (!previous_drive && drive)
                    check_event("drive rise", at, length < DRIVE_CYCLES ? length : DRIVE_CYCLES);
                if (!previous_ready && ready) begin
                    check_event("ready rise", at, length + SETTLE_CYCLES > READY_CYCLES ?
                                length + SETTLE_CYCLES : READY_CYCLES);
                    checks++;
                    if (at < hold_fell_at + SETTLE_CYCLES) begin
                        failures++;
                        $display("seq_check: edge %0d: ready %0d cycles after hold fell", edges,
                                 at - hold_fell_at);
                    end
                end
                if (expected_ready)
                    completed[count] <= 1'b1;
            end

            if (awake && reset_n && !en_req && cycle < 6'(count))
                drops <= drops + 1;
        end

        previous_hold <= hold;
        previous_drive <= drive;
        previous_ready <= ready;

        if (finish && !reported) begin
            reported <= 1'b1;
            $display("seq_check: edges = %0d", edges);
            $display("seq_check: checks = %0d", checks);
            $display("seq_check: failures = %0d", failures);
            $display("seq_check: completed = %04h", completed);
            $display("seq_check: drops_in_hold = %0d", drops);
            $display("seq_check: resets_in_wake = %0d", interrupted);
            $fflush();
        end
    end

    always_ff @(negedge reset_n) begin
        if (awake)
            interrupted <= interrupted + 1;
    end

endmodule
