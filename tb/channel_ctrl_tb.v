`timescale 1ns/1ps

// Channel controller testbench

module channel_ctrl_tb;

    // Design values of the controller
    localparam real PERIOD = 20.0;
    localparam RESET_CYCLES = 500;
    localparam S1_CYCLES = 25;
    localparam S3_CYCLES = 25;
    localparam S2_CYCLES = 50;
    localparam S4_CYCLES = 150;
    localparam S5_CYCLES = 10;
    localparam WATCHDOG_CYCLES = 100000;
    localparam CHECK_CYCLES = 1000;
    localparam FULL_CODE = 65535;

    // Synchroniser latency. An edge of out driven SKEW after clock edge n is
    // taken by the first flop at edge n+1, is the synchronised value from
    // edge n+2 and is compared with the previous synchronised value at edge
    // n+3. "Detected at cycle k" means that the controller acts on the edge at
    // clock edge k after an origin edge, so drive() places it at
    // origin + (k - LATENCY) periods + SKEW. Both edges of a pulse carry the
    // same latency, so a pulse of N periods gives code N.
    localparam LATENCY = 3;
    localparam real SKEW = 5.0;

    // Outcome flags as {valid, overflow, timeout, overrange}
    localparam [3:0] NONE = 4'b0000;
    localparam [3:0] VALID = 4'b1000;
    localparam [3:0] OVERFLOW = 4'b0100;
    localparam [3:0] TIMEOUT = 4'b0010;
    localparam [3:0] OVERRANGE = 4'b0001;

    // Comparator in the railed-chain check
    localparam QUIET = 0;
    localparam CROSSES = 1;
    localparam RAILED = 2;
    localparam CROSS_CYCLES = 60;

    reg clk = 1'b0;
    reg reset = 1'b0;
    reg out = 1'b0;
    wire open1, open3, open4, open5, close2, sel_hi, sel_lo;
    wire [15:0] code;
    wire ready, valid, overflow, timeout, overrange;

    channel_ctrl dut (
        .clk(clk),
        .reset(reset),
        .out(out),
        .open1(open1),
        .open3(open3),
        .open4(open4),
        .open5(open5),
        .close2(close2),
        .sel_hi(sel_hi),
        .sel_lo(sel_lo),
        .code(code),
        .ready(ready),
        .valid(valid),
        .overflow(overflow),
        .timeout(timeout),
        .overrange(overrange)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer errors = 0;
    integer readies = 0;
    integer readies_expected = 0;
    realtime arm;

    // Error count and message
    task fail;
        input [8*100:1] message;
        begin
            $display("  error at %0t: %0s", $realtime, message);
            errors = errors + 1;
        end
    endtask

    task expect_time;
        input [8*40:1] what;
        input realtime got;
        input realtime wanted;
        begin
            if (got != wanted) begin
                $display("  error at %0t: %0s at %0t, expected %0t (%0.2f cycles off)", $realtime, what, got, wanted, (got - wanted) / PERIOD);
                errors = errors + 1;
            end
        end
    endtask

    task expect_number;
        input [8*40:1] what;
        input integer got;
        input integer wanted;
        begin
            if (got != wanted) begin
                $display("  error at %0t: %0s %0d, expected %0d", $realtime, what, got, wanted);
                errors = errors + 1;
            end
        end
    endtask

    // Control edges
    realtime step0_at = 0.0;
    realtime open1_at = 0.0;
    realtime open3_at = 0.0;
    realtime close2_at = 0.0;
    realtime open4_at = 0.0;
    realtime open5_at = 0.0;
    realtime sel_hi_at = 0.0;
    realtime sel_hi_fell_at = 0.0;
    realtime sel_lo_at = 0.0;

    always @(negedge open1) step0_at = $realtime;
    always @(posedge open1) open1_at = $realtime;
    always @(posedge open3) open3_at = $realtime;
    always @(posedge close2) close2_at = $realtime;
    always @(posedge open4) open4_at = $realtime;
    always @(posedge open5) open5_at = $realtime;
    always @(posedge sel_hi) sel_hi_at = $realtime;
    always @(negedge sel_hi) sel_hi_fell_at = $realtime;
    always @(posedge sel_lo) sel_lo_at = $realtime;

    // Comparator back in auto-zero once S5 closes
    always @(negedge open5) out = 1'b0;

    // Control changes that the sequence allows
    wire [6:0] controls = {open1, open3, close2, open4, open5, sel_hi, sel_lo};
    wire [3:0] flags = {valid, overflow, timeout, overrange};

    function allowed;
        input [6:0] before;
        input [6:0] after;
        begin
            case ({before, after})
                {7'b0000000, 7'b1000000},
                {7'b1000000, 7'b1100000},
                {7'b1100000, 7'b1110000},
                {7'b1110000, 7'b1111000},
                {7'b1110000, 7'b1111101},
                {7'b1111000, 7'b1111100},
                {7'b1111100, 7'b1111110},
                {7'b1111110, 7'b1111101}:
                    allowed = 1'b1;
                default:
                    allowed = after == 7'b0000000;
            endcase
        end
    endfunction

    // Watch every cycle between clock edges
    reg reset_taken = 1'b0;
    reg [6:0] controls_before = 7'd0;
    reg [3:0] flags_before = 4'd0;
    reg [15:0] code_before = 16'd0;
    reg ready_before = 1'b0;
    integer ended = 0;
    realtime ready_at;
    reg [3:0] ready_flags;
    reg [15:0] ready_code;
    event ready_seen;

    always @(posedge clk) reset_taken <= reset;

    always @(negedge clk) begin
        if (controls != controls_before && !allowed(controls_before, controls)) begin
            $display("  error at %0t: controls went from %b to %b (open1 open3 close2 open4 open5 sel_hi sel_lo)", $realtime, controls_before, controls);
            errors = errors + 1;
        end
        if (ready && ready_before)
            fail("ready high for more than one cycle");
        if ((flags != flags_before || code != code_before) && !ready && !reset_taken)
            fail("flags or code changed without ready");
        if (reset_taken)
            ended = 0;
        if (ready) begin
            ended = ended + 1;
            readies = readies + 1;
            ready_at = $realtime - PERIOD / 2;
            ready_flags = flags;
            ready_code = code;
            -> ready_seen;
        end
        if (ended == 0 && (flags != NONE || code != 16'd0))
            fail("flags or code set before the first cycle ended");
        if (ended > 0 && flags != VALID && flags != OVERFLOW && flags != TIMEOUT && flags != OVERRANGE)
            fail("not exactly one outcome flag set");
        controls_before = controls;
        flags_before = flags;
        code_before = code;
        ready_before = ready;
    end

    // Reset for one clock edge, which starts step 0
    task apply_reset;
        begin
            @(negedge clk) reset = 1'b1;
            @(negedge clk) reset = 1'b0;
            step0_at = $realtime - PERIOD / 2;
        end
    endtask

    // Drive out so that the controller detects the edge at a given cycle
    task drive;
        input realtime origin;
        input integer cycles;
        input value;
        realtime at;
        begin
            at = origin + (cycles - LATENCY) * PERIOD + SKEW;
            if (at < $realtime)
                fail("an edge of out was asked for in the past");
            else
                #(at - $realtime) out = value;
        end
    endtask

    // Step lengths of a normal cycle from its step 0
    task expect_steps;
        input realtime origin;
        begin
            expect_time("open1", open1_at, origin + RESET_CYCLES * PERIOD);
            expect_time("open3", open3_at, open1_at + S1_CYCLES * PERIOD);
            expect_time("close2", close2_at, open3_at + S3_CYCLES * PERIOD);
            expect_time("open4", open4_at, close2_at + S2_CYCLES * PERIOD);
            expect_time("open5", open5_at, open4_at + S4_CYCLES * PERIOD);
            expect_time("sel_hi", sel_hi_at, open5_at + S5_CYCLES * PERIOD);
        end
    endtask

    // Trip 10 ns after S5 opens, low after arming when asked
    task trip_and_arm;
        input falls;
        begin
            @(posedge open5) #10 out = 1'b1;
            @(posedge sel_hi) arm = $realtime;
            #SKEW expect_steps(step0_at);
            if (falls)
                out = 1'b0;
        end
    endtask

    // Both edges of a pulse, detected at first and at first + width cycles after arming
    task pulse;
        input integer first;
        input integer width;
        begin
            drive(arm, first, 1'b1);
            if (width >= 8) begin
                @(posedge sel_lo) #10 out = 1'b0;
            end else begin
                #(PERIOD * (width / 2)) out = 1'b0;
            end
            drive(arm, first + width, 1'b1);
        end
    endtask

    task expect_ready;
        input [3:0] outcome;
        input integer result;
        input realtime at;
        begin
            readies_expected = readies_expected + 1;
            @(ready_seen);
            if (ready_flags != outcome) begin
                $display("  error at %0t: flags %b, expected %b (valid overflow timeout overrange)", $realtime, ready_flags, outcome);
                errors = errors + 1;
            end
            expect_number("code", ready_code, result);
            expect_time("ready", ready_at, at);
        end
    endtask

    // One conversion after arming, with the threshold switched on the first edge
    task expect_conversion;
        input integer first;
        input integer width;
        begin
            expect_ready(VALID, width, arm + (first + width) * PERIOD);
            expect_time("sel_lo", sel_lo_at, arm + first * PERIOD);
            expect_time("sel_hi falling", sel_hi_fell_at, arm + first * PERIOD);
        end
    endtask

    task conversion;
        input integer first;
        input integer width;
        begin
            trip_and_arm(1'b1);
            pulse(first, width);
            expect_conversion(first, width);
        end
    endtask

    // Railed-chain check from its step 0
    task railed_check;
        input realtime restart;
        input integer mode;
        input [3:0] outcome;
        input integer result;
        realtime start;
        begin
            @(posedge open5) start = $realtime;
            #1;
            expect_time("check step 0", step0_at, restart);
            expect_time("check open1", open1_at, restart + RESET_CYCLES * PERIOD);
            expect_time("check open3", open3_at, open1_at + S1_CYCLES * PERIOD);
            expect_time("check close2", close2_at, open3_at + S3_CYCLES * PERIOD);
            expect_time("check open5", start, close2_at + S2_CYCLES * PERIOD);
            expect_time("check open4", open4_at, start);
            expect_time("check sel_lo", sel_lo_at, start);
            if (sel_hi)
                fail("sel_hi high in the check");

            // out trips inside the blanking, then settles
            #9 out = 1'b1;
            if (mode != RAILED)
                #20 out = 1'b0;
            if (mode == CROSSES)
                drive(start, CROSS_CYCLES, 1'b1);

            expect_ready(outcome, result, start + (mode == CROSSES ? CROSS_CYCLES : CHECK_CYCLES) * PERIOD);
            if (sel_hi_at > start)
                fail("sel_hi rose in the check");
        end
    endtask

    task watchdog_check;
        input integer mode;
        input [3:0] outcome;
        begin
            railed_check(arm + WATCHDOG_CYCLES * PERIOD, mode, outcome, 0);
        end
    endtask

    // First edge only, and a second edge detected at a given cycle after arming
    task late_second_edge;
        input integer first;
        input integer second;
        begin
            trip_and_arm(1'b1);
            drive(arm, first, 1'b1);
            @(posedge sel_lo) #10 out = 1'b0;
            if (second > 0)
                drive(arm, second, 1'b1);
        end
    endtask

    // The count saturates FULL_CODE cycles after the first edge
    task saturation;
        input integer first;
        input integer second;
        input integer mode;
        input [3:0] outcome;
        begin
            late_second_edge(first, second);
            railed_check(arm + (first + FULL_CODE) * PERIOD, mode, outcome, FULL_CODE);
        end
    endtask

    // Cases
    localparam CASES = 26;

    function [8*32:1] case_name;
        input integer index;
        case (index)
            0: case_name = "width_2";
            1: case_name = "width_281";
            2: case_name = "width_28125";
            3: case_name = "high_at_arming";
            4: case_name = "glitch_in_blanking";
            5: case_name = "short_dip";
            6: case_name = "no_edge";
            7: case_name = "never_low";
            8: case_name = "never_low_then_conversion";
            9: case_name = "crossing_in_check";
            10: case_name = "high_through_check";
            11: case_name = "first_edge_only";
            12: case_name = "first_edge_late";
            13: case_name = "check_sequence";
            14: case_name = "no_edge_twice";
            15: case_name = "back_to_back";
            16: case_name = "width_65534";
            17: case_name = "width_65535";
            18: case_name = "width_65536";
            19: case_name = "width_65536_railed";
            20: case_name = "second_edge_99999";
            21: case_name = "second_edge_100000";
            22: case_name = "second_edge_100001";
            23: case_name = "step_lengths";
            24: case_name = "reset_mid_conversion";
            25: case_name = "reset_in_check";
            default: case_name = "";
        endcase
    endfunction

    reg [8*32:1] name;
    integer index;

    task finish_case;
        begin
            expect_number("ready pulses", readies, readies_expected);
            if (errors == 0)
                $display("result: pass");
            else
                $display("result: FAIL, %0d errors", errors);
            $finish(0);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        if ($test$plusargs("list")) begin
            for (index = 0; index < CASES; index = index + 1)
                $display("%0s", case_name(index));
            $finish(0);
        end
        if (!$value$plusargs("case=%s", name)) begin
            $display("channel_ctrl_tb: give +case=NAME, or +list for the names");
            $finish(0);
        end
        apply_reset;

        case (name)
            // two periods are the shortest pulse that can be read, because
            // edges one period apart leave no low sample between them
            "width_2":
                conversion(200, 2);
            "width_281":
                conversion(200, 281);
            "width_28125":
                conversion(200, 28125);

            // out still high from the S5 trip at arming, low only after the blanking
            "high_at_arming": begin
                trip_and_arm(1'b0);
                drive(arm, 50, 1'b0);
                pulse(400, 281);
                expect_conversion(400, 281);
            end

            // out low at arming, then high for 3 cycles inside the blanking
            "glitch_in_blanking": begin
                trip_and_arm(1'b1);
                drive(arm, 6, 1'b1);
                drive(arm, 9, 1'b0);
                pulse(300, 281);
                expect_conversion(300, 281);
            end

            // one low sample after the blanking is not enough
            "short_dip": begin
                trip_and_arm(1'b0);
                drive(arm, 50, 1'b0);
                drive(arm, 51, 1'b1);
                drive(arm, 100, 1'b0);
                pulse(400, 281);
                expect_conversion(400, 281);
            end

            "no_edge": begin
                trip_and_arm(1'b1);
                watchdog_check(QUIET, TIMEOUT);
            end

            // over-range at the watchdog, then a normal cycle without a check
            "never_low": begin
                trip_and_arm(1'b0);
                expect_ready(OVERRANGE, 0, arm + WATCHDOG_CYCLES * PERIOD);
                trip_and_arm(1'b1);
                expect_steps(ready_at);
            end

            "never_low_then_conversion": begin
                trip_and_arm(1'b0);
                expect_ready(OVERRANGE, 0, arm + WATCHDOG_CYCLES * PERIOD);
                conversion(200, 28125);
            end

            "crossing_in_check": begin
                trip_and_arm(1'b1);
                watchdog_check(CROSSES, OVERRANGE);
            end

            "high_through_check": begin
                trip_and_arm(1'b1);
                watchdog_check(RAILED, OVERRANGE);
            end

            // no second edge, so the count saturates long before the watchdog
            "first_edge_only":
                saturation(500, 0, CROSSES, OVERRANGE);

            "first_edge_late": begin
                late_second_edge(40000, 0);
                watchdog_check(CROSSES, OVERRANGE);
            end

            // the check, then a normal conversion
            "check_sequence": begin
                trip_and_arm(1'b1);
                watchdog_check(QUIET, TIMEOUT);
                conversion(200, 281);
            end

            // two checks in a row with their own flags
            "no_edge_twice": begin
                trip_and_arm(1'b1);
                watchdog_check(QUIET, TIMEOUT);
                trip_and_arm(1'b1);
                watchdog_check(CROSSES, OVERRANGE);
            end

            "back_to_back": begin
                conversion(200, 100);
                conversion(150, 281);
                conversion(300, 1000);
            end

            "width_65534":
                conversion(20, FULL_CODE - 1);
            "width_65535":
                conversion(20, FULL_CODE);
            "width_65536":
                saturation(20, 20 + FULL_CODE + 1, QUIET, OVERFLOW);
            "width_65536_railed":
                saturation(20, 20 + FULL_CODE + 1, CROSSES, OVERRANGE);

            "second_edge_99999":
                conversion(40000, WATCHDOG_CYCLES - 1 - 40000);

            // the watchdog's last edge still takes a second edge
            "second_edge_100000":
                conversion(40000, WATCHDOG_CYCLES - 40000);

            "second_edge_100001": begin
                late_second_edge(40000, WATCHDOG_CYCLES + 1);
                watchdog_check(QUIET, TIMEOUT);
            end

            "step_lengths": begin
                conversion(200, 281);
                @(posedge sel_hi) #1 expect_steps(ready_at);
                $display("  steps: open1 %0.0f, open3 %0.0f, close2 %0.0f, open4 %0.0f, open5 %0.0f, sel_hi %0.0f cycles",
                         (open1_at - ready_at) / PERIOD, (open3_at - open1_at) / PERIOD, (close2_at - open3_at) / PERIOD,
                         (open4_at - close2_at) / PERIOD, (open5_at - open4_at) / PERIOD, (sel_hi_at - open5_at) / PERIOD);
            end

            // reset while counting, after one valid reading
            "reset_mid_conversion": begin
                conversion(200, 281);
                late_second_edge(100, 0);
                #(arm + 200 * PERIOD - $realtime);
                apply_reset;
                if (controls != 7'd0 || flags != NONE || code != 16'd0 || ready)
                    fail("reset left a control, flag or code set");
                conversion(200, 50);
            end

            "reset_in_check": begin
                trip_and_arm(1'b1);
                @(posedge open5) #(100 * PERIOD);
                apply_reset;
                if (controls != 7'd0 || flags != NONE || code != 16'd0)
                    fail("reset left a control, flag or code set");
                conversion(200, 281);
            end

            default:
                fail("no such case");
        endcase

        finish_case;
    end

    // Bound every case
    initial begin
        #20_000_000;
        fail("the case did not end within 20 ms");
        finish_case;
    end

endmodule
