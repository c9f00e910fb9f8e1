`timescale 1ns/1ps

// Channel controller

module channel_ctrl #(
    parameter RESET_CYCLES = 500,
    parameter S1_CYCLES = 25,
    parameter S3_CYCLES = 25,
    parameter S2_CYCLES = 50,
    parameter S4_CYCLES = 150,
    parameter S5_CYCLES = 10,
    parameter BLANK_CYCLES = 10,
    parameter LOW_CYCLES = 2,
    parameter WATCHDOG_CYCLES = 100000,
    parameter CHECK_CYCLES = 1000
) (
    input  wire        clk,
    input  wire        reset,
    input  wire        out,
    output reg         open1,
    output reg         open3,
    output reg         open4,
    output reg         open5,
    output reg         close2,
    output reg         sel_hi,
    output reg         sel_lo,
    output reg  [15:0] code,
    output reg         ready,
    output reg         valid,
    output reg         overflow,
    output reg         timeout,
    output reg         overrange
);

    function integer larger;
        input integer first;
        input integer second;
        larger = first > second ? first : second;
    endfunction

    // Bits of a counter from 0 to count
    function integer bits_for;
        input integer count;
        bits_for = count > 1 ? $clog2(count + 1) : 1;
    endfunction

    // Counter widths
    localparam LONGEST_STEP = larger(larger(larger(RESET_CYCLES, S1_CYCLES), larger(S3_CYCLES, S2_CYCLES)),
                                     larger(larger(S4_CYCLES, S5_CYCLES), CHECK_CYCLES));
    localparam STEP_BITS = bits_for(LONGEST_STEP);
    localparam WATCHDOG_BITS = bits_for(WATCHDOG_CYCLES);
    localparam LOW_BITS = bits_for(LOW_CYCLES);

    // Last cycle of each step. Every value fits its counter, but Verilator
    // sizes the subtractions at 32 bits and warns.
    /* verilator lint_off WIDTHTRUNC */
    localparam [STEP_BITS-1:0] RESET_LAST = RESET_CYCLES - 1;
    localparam [STEP_BITS-1:0] S1_LAST = S1_CYCLES - 1;
    localparam [STEP_BITS-1:0] S3_LAST = S3_CYCLES - 1;
    localparam [STEP_BITS-1:0] S2_LAST = S2_CYCLES - 1;
    localparam [STEP_BITS-1:0] S4_LAST = S4_CYCLES - 1;
    localparam [STEP_BITS-1:0] S5_LAST = S5_CYCLES - 1;
    localparam [STEP_BITS-1:0] CHECK_LAST = CHECK_CYCLES - 1;
    localparam [STEP_BITS-1:0] CHECK_BLANK = BLANK_CYCLES;
    localparam [WATCHDOG_BITS-1:0] WATCHDOG_LAST = WATCHDOG_CYCLES - 1;
    localparam [WATCHDOG_BITS-1:0] ARMED_BLANK = BLANK_CYCLES;
    localparam [LOW_BITS-1:0] LOW_LAST = LOW_CYCLES - 1;
    /* verilator lint_on WIDTHTRUNC */
    localparam [15:0] FULL_CODE = 16'hFFFF;

    // Steps
    localparam [3:0] STEP_RESET = 4'd0;
    localparam [3:0] STEP_OPEN1 = 4'd1;
    localparam [3:0] STEP_OPEN3 = 4'd2;
    localparam [3:0] STEP_CLOSE2 = 4'd3;
    localparam [3:0] STEP_OPEN4 = 4'd4;
    localparam [3:0] STEP_OPEN5 = 4'd5;
    localparam [3:0] STEP_ARMED = 4'd6;
    localparam [3:0] STEP_COUNT = 4'd7;
    localparam [3:0] STEP_CHECK = 4'd9;

    // Outcomes
    localparam [1:0] VALID = 2'd0;
    localparam [1:0] OVERFLOW = 2'd1;
    localparam [1:0] TIMEOUT = 2'd2;
    localparam [1:0] OVERRANGE = 2'd3;

    reg [1:0] sample;
    reg previous;
    reg [3:0] step;
    reg [STEP_BITS-1:0] timer;
    reg [WATCHDOG_BITS-1:0] watchdog;
    reg [LOW_BITS-1:0] low_run;
    reg seen_low;
    reg [15:0] count;
    reg check;
    reg saturated;

    wire level = sample[1];
    wire rising = level & ~previous;

    // Reject lengths that leave a step or a window empty
    task at_least;
        input [8*16:1] name;
        input integer value;
        input integer least;
        if (value < least) begin
            $display("channel_ctrl: %0s must be at least %0d, not %0d", name, least, value);
            $finish(0);
        end
    endtask

    initial begin
        at_least("RESET_CYCLES", RESET_CYCLES, 1);
        at_least("S1_CYCLES", S1_CYCLES, 1);
        at_least("S3_CYCLES", S3_CYCLES, 1);
        at_least("S2_CYCLES", S2_CYCLES, 1);
        at_least("S4_CYCLES", S4_CYCLES, 1);
        at_least("S5_CYCLES", S5_CYCLES, 1);
        at_least("BLANK_CYCLES", BLANK_CYCLES, 0);
        at_least("LOW_CYCLES", LOW_CYCLES, 1);
        if (WATCHDOG_CYCLES <= BLANK_CYCLES + LOW_CYCLES) begin
            $display("channel_ctrl: WATCHDOG_CYCLES must exceed BLANK_CYCLES + LOW_CYCLES (%0d), not %0d", BLANK_CYCLES + LOW_CYCLES, WATCHDOG_CYCLES);
            $finish(0);
        end
        if (CHECK_CYCLES <= BLANK_CYCLES + LOW_CYCLES) begin
            $display("channel_ctrl: CHECK_CYCLES must exceed BLANK_CYCLES + LOW_CYCLES (%0d), not %0d", BLANK_CYCLES + LOW_CYCLES, CHECK_CYCLES);
            $finish(0);
        end
    end

    // Start in the reset state
    initial begin
        {open1, open3, open4, open5, close2, sel_hi, sel_lo} = 7'd0;
        code = 16'd0;
        {ready, valid, overflow, timeout, overrange} = 5'd0;
        sample = 2'd0;
        previous = 1'b0;
        step = STEP_RESET;
        timer = {STEP_BITS{1'b0}};
        watchdog = {WATCHDOG_BITS{1'b0}};
        low_run = {LOW_BITS{1'b0}};
        seen_low = 1'b0;
        count = 16'd0;
        check = 1'b0;
        saturated = 1'b0;
    end

    // Step 0 with every control 0, then the check when asked
    task restart;
        input next_check;
        begin
            {open1, open3, open4, open5, close2, sel_hi, sel_lo} <= 7'd0;
            step <= STEP_RESET;
            timer <= {STEP_BITS{1'b0}};
            check <= next_check;
        end
    endtask

    // End the cycle with ready and one outcome flag
    task end_cycle;
        input [1:0] outcome;
        input [15:0] result;
        begin
            restart(1'b0);
            saturated <= 1'b0;
            ready <= 1'b1;
            code <= result;
            valid <= outcome == VALID;
            overflow <= outcome == OVERFLOW;
            timeout <= outcome == TIMEOUT;
            overrange <= outcome == OVERRANGE;
        end
    endtask

    // Move to the next step
    task advance;
        input [3:0] next;
        begin
            step <= next;
            timer <= {STEP_BITS{1'b0}};
        end
    endtask

    // Look for the low samples after the blanking
    task watch_low;
        begin
            if (level) begin
                low_run <= {LOW_BITS{1'b0}};
            end else if (low_run == LOW_LAST) begin
                seen_low <= 1'b1;
            end else begin
                low_run <= low_run + 1'b1;
            end
        end
    endtask

    always @(posedge clk) begin
        sample <= {sample[0], out};
        previous <= level;
        ready <= 1'b0;

        if (reset) begin
            restart(1'b0);
            sample <= 2'd0;
            previous <= 1'b0;
            code <= 16'd0;
            {valid, overflow, timeout, overrange} <= 4'd0;
            watchdog <= {WATCHDOG_BITS{1'b0}};
            low_run <= {LOW_BITS{1'b0}};
            seen_low <= 1'b0;
            count <= 16'd0;
            saturated <= 1'b0;
        end else begin
            case (step)
                STEP_RESET:
                    if (timer == RESET_LAST) begin
                        open1 <= 1'b1;
                        advance(STEP_OPEN1);
                    end else begin
                        timer <= timer + 1'b1;
                    end

                STEP_OPEN1:
                    if (timer == S1_LAST) begin
                        open3 <= 1'b1;
                        advance(STEP_OPEN3);
                    end else begin
                        timer <= timer + 1'b1;
                    end

                STEP_OPEN3:
                    if (timer == S3_LAST) begin
                        close2 <= 1'b1;
                        advance(STEP_CLOSE2);
                    end else begin
                        timer <= timer + 1'b1;
                    end

                // The check switches S4, S5 and V_P on one edge, because V_P one clock late trips a zero input
                STEP_CLOSE2:
                    if (timer == S2_LAST) begin
                        open4 <= 1'b1;
                        low_run <= {LOW_BITS{1'b0}};
                        seen_low <= 1'b0;
                        if (check) begin
                            open5 <= 1'b1;
                            sel_lo <= 1'b1;
                            advance(STEP_CHECK);
                        end else begin
                            advance(STEP_OPEN4);
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end

                STEP_OPEN4:
                    if (timer == S4_LAST) begin
                        open5 <= 1'b1;
                        advance(STEP_OPEN5);
                    end else begin
                        timer <= timer + 1'b1;
                    end

                STEP_OPEN5:
                    if (timer == S5_LAST) begin
                        sel_hi <= 1'b1;
                        watchdog <= {WATCHDOG_BITS{1'b0}};
                        advance(STEP_ARMED);
                    end else begin
                        timer <= timer + 1'b1;
                    end

                // Armed, waiting for the first edge
                STEP_ARMED: begin
                    watchdog <= watchdog + 1'b1;
                    if (watchdog == WATCHDOG_LAST) begin
                        if (seen_low)
                            restart(1'b1);
                        else
                            end_cycle(OVERRANGE, 16'd0);
                    end else if (watchdog >= ARMED_BLANK) begin
                        if (seen_low && rising) begin
                            sel_hi <= 1'b0;
                            sel_lo <= 1'b1;
                            count <= 16'd1;
                            step <= STEP_COUNT;
                        end else begin
                            watch_low;
                        end
                    end
                end

                // Counting to the second edge
                STEP_COUNT: begin
                    watchdog <= watchdog + 1'b1;
                    if (rising) begin
                        end_cycle(VALID, count);
                    end else if (count == FULL_CODE) begin
                        saturated <= 1'b1;
                        restart(1'b1);
                    end else if (watchdog == WATCHDOG_LAST) begin
                        restart(1'b1);
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Railed-chain check
                STEP_CHECK: begin
                    timer <= timer + 1'b1;
                    if ((timer >= CHECK_BLANK && seen_low && rising) || (timer == CHECK_LAST && level)) begin
                        end_cycle(OVERRANGE, saturated ? FULL_CODE : 16'd0);
                    end else if (timer == CHECK_LAST) begin
                        end_cycle(saturated ? OVERFLOW : TIMEOUT, saturated ? FULL_CODE : 16'd0);
                    end else if (timer >= CHECK_BLANK) begin
                        watch_low;
                    end
                end

                default:
                    restart(1'b0);
            endcase
        end
    end

endmodule
