// Pulse-width calibration testbench

`timescale 1ns / 1ps

module pulse_calibration_tb;

    localparam real PERIOD = 50.0;
    localparam int SEARCH_CYCLES = 96;
    localparam int RECOVERY_LIMIT = 12;
    localparam int SETTLE_LIMIT = 200;
    localparam int HOLD_CHECK_CYCLES = 400;

    logic       ck = 1'b0;
    logic       rst_n;
    logic       fire;
    logic       range_sel;
    logic       hold;
    logic [3:0] code_in;
    logic [3:0] code;

    int failures = 0;
    int reset_unknowns = 0;
    bit reset_seen = 0;

    // Plant state in hundredths of a charge unit
    int charge [16] = '{1000, 1200, 1400, 1700, 2000, 2400, 2900, 3500,
                        4200, 5000, 6000, 7200, 8600, 10400, 12400, 14900};
    int deficit = 0;
    int recovery;

    // Load of 500 between codes 0 and 1, which fire 81% and 44% of cycles
    int straddle_charge [16] = '{620, 1140, 1700, 2300, 3000, 3800, 4700, 5700,
                                 6800, 8000, 9300, 10700, 12200, 13800, 15500, 17300};
    localparam int STRADDLE_LOAD = 500;
    localparam int STRADDLE_STEP_LOAD = 1500;
    bit straddle = 0;

    // Scripted run from code 11 after a quiet window
    bit pattern [12] = '{1, 1, 1, 0, 1, 1, 1, 1, 1, 1, 0, 1};
    int expected [12] = '{11, 11, 11, 11, 11, 11, 11, 12, 13, 14, 14, 14};
    int load = 0;
    bit use_plant = 1;
    bit scripted_fire = 0;

    pulse_calibration dut (
        .CK     (ck),
        .RST_N  (rst_n),
        .FIRE   (fire),
        .RANGE  (range_sel),
        .HOLD   (hold),
        .CODE_IN(code_in),
        .CODE   (code)
    );

    always #(PERIOD / 2) ck = ~ck;

    // Look up the charge of the plant in use
    function automatic int plant_charge(input logic [3:0] code_now);
        return straddle ? straddle_charge[code_now] : charge[code_now];
    endfunction

    // Decide a few ns after the rising edge, as the comparator latch does
    always @(posedge ck) begin
        logic [3:0] code_at_edge;
        logic       decision;
        code_at_edge = code;
        if (use_plant) begin
            decision = deficit > 0;
            if (decision && !$isunknown(code_at_edge))
                deficit -= plant_charge(code_at_edge);
            deficit += load;
        end else begin
            decision = scripted_fire;
        end
        #3 fire = decision;
    end

    // Count unknown code bits on every falling edge after the first reset
    always @(negedge ck) begin
        #1;
        if (reset_seen)
            foreach (code[i])
                if ($isunknown(code[i])) reset_unknowns++;
    end

    task automatic check(input string what, input logic [3:0] expected);
        if (code !== expected) begin
            failures++;
            $display("  FAIL %s: code %b, expected %0d", what, code, expected);
        end
    endtask

    // Advance to just after the next falling edge, where the code has moved
    task automatic next_cycle();
        @(negedge ck);
        #2;
    endtask

    task automatic cycles(input int count);
        repeat (count) next_cycle();
    endtask

    // Fire as the pattern says, one character a cycle, and check the code
    // Call it just after a falling edge, so the plant reads each decision
    // at the rising edge before the code moves.
    task automatic play(input string pattern, input logic [3:0] expected);
        use_plant = 0;
        for (int i = 0; i < pattern.len(); i++) begin
            scripted_fire = pattern[i] == "1";
            next_cycle();
            if (code !== expected) begin
                check($sformatf("cycle %0d of pattern %s", i + 1, pattern), expected);
                break;
            end
        end
    endtask

    // Apply a code through HOLD for one edge, so tracking starts afresh from it
    task automatic hold_at(input logic [3:0] value);
        use_plant = 0;
        scripted_fire = 1'b0;
        @(posedge ck);
        #10;
        hold = 1'b1;
        code_in = value;
        next_cycle();
        check("code applied through HOLD", value);
        hold = 1'b0;
    endtask

    // Repeat a pattern unit
    function automatic string times(input string unit, input int count);
        string result = "";
        repeat (count) result = {result, unit};
        return result;
    endfunction

    // Widest code whose pulse still leaves at least 8 firings in 16
    function automatic int known_answer(input int per_cycle);
        int answer = 0;
        for (int c = 0; c < 16; c++)
            if (charge[c] <= 2 * per_cycle) answer = c;
        return answer;
    endfunction

    function automatic bit has_margin(input int per_cycle, input int answer);
        if (answer == 15) return 16 * per_cycle >= 8 * charge[15];
        return 2 * per_cycle >= charge[answer] && 16 * per_cycle <= 7 * charge[answer + 1];
    endfunction

    task automatic reset_release(input int held_cycles);
        @(posedge ck);
        rst_n = 1'b0;
        for (int i = 0; i < held_cycles; i++) begin
            next_cycle();
            check("code held at 15 under reset", 4'd15);
        end
        deficit = 0;
        @(posedge ck);
        #10 rst_n = 1'b1;
    endtask

    task automatic search_case(input int per_cycle);
        int answer;
        answer = known_answer(per_cycle);
        $display("search: load %0d, known answer %0d", per_cycle, answer);
        if (!has_margin(per_cycle, answer)) begin
            failures++;
            $display("  FAIL load %0d sits too close to a code boundary", per_cycle);
        end
        use_plant = 1;
        load = per_cycle;
        reset_release(4);
        cycles(SEARCH_CYCLES - 1);
        check("last trial before the decision", answer[3:0] | 4'd1);
        next_cycle();
        check("search result", answer[3:0]);
        $display("  code %0d after %0d cycles", code, SEARCH_CYCLES);
        for (int i = 0; i < 200; i++) begin
            next_cycle();
            if (code !== answer[3:0]) begin
                check("code kept while tracking", answer[3:0]);
                break;
            end
        end
    endtask

    // Run from reset and find the last change of the code
    task automatic straddle_case();
        logic [3:0] previous;
        int last_change = 0;
        int tracking_changes = 0;
        $display("straddle: load %0d between codes 0 and 1, from reset", STRADDLE_LOAD);
        use_plant = 1;
        straddle = 1;
        load = STRADDLE_LOAD;
        reset_release(4);
        previous = code;
        for (int i = 1; i <= HOLD_CHECK_CYCLES; i++) begin
            next_cycle();
            if (code !== previous) begin
                last_change = i;
                if (i > SEARCH_CYCLES) tracking_changes++;
            end
            previous = code;
        end
        $display("  straddle_settle_cycles = %0d", last_change);
        $display("  code %0d at cycle %0d, %0d tracking changes",
                 code, HOLD_CHECK_CYCLES, tracking_changes);
        if (last_change > SETTLE_LIMIT) begin
            failures++;
            $display("  FAIL code still moved at cycle %0d, limit %0d", last_change, SETTLE_LIMIT);
        end
        check("straddle code held at the narrower code", 4'd0);
    endtask

    initial begin
        rst_n = 1'b1;
        fire = 1'bx;
        range_sel = 1'b0;
        hold = 1'b0;
        code_in = 4'bx;
        use_plant = 0;
        scripted_fire = 1'bx;

        // Reset with unknown inputs
        $display("reset: code must be 15 and known while reset is held");
        #7 rst_n = 1'b0;
        reset_seen = 1;
        for (int i = 0; i < 20; i++) begin
            next_cycle();
            check("code under reset", 4'd15);
        end
        code_in = 4'd0;
        scripted_fire = 1'b1;
        for (int i = 0; i < 10; i++) begin
            next_cycle();
            check("code under reset with firing", 4'd15);
        end
        $display("  reset_unknowns so far %0d", reset_unknowns);

        // Search against the plant
        search_case(510);
        search_case(1230);
        search_case(2550);
        search_case(5300);
        search_case(7500);

        // Long runs of firings
        $display("saturation: every cycle fires");
        use_plant = 0;
        scripted_fire = 1'b1;
        reset_release(4);
        cycles(SEARCH_CYCLES);
        check("search with every cycle firing", 4'd15);
        for (int i = 0; i < 400; i++) begin
            next_cycle();
            if (code !== 4'd15) begin
                check("code 15 under a long run", 4'd15);
                break;
            end
        end

        // Sparse firing
        $display("saturation: one firing in 16 cycles");
        reset_release(4);
        for (int i = 0; i < SEARCH_CYCLES + 400; i++) begin
            @(posedge ck);
            scripted_fire = (i % 16) == 5;
            next_cycle();
            if (i == SEARCH_CYCLES - 1) check("search with sparse firing", 4'd0);
            if (i >= SEARCH_CYCLES && code !== 4'd0) begin
                check("code 0 under sparse firing", 4'd0);
                break;
            end
        end

        // Range change restarts the search
        $display("range: a change restarts the search");
        search_case(1230);
        load = 2550;
        @(posedge ck);
        #10 range_sel = 1'b1;
        next_cycle();
        check("first trial after a range change", 4'd8);
        cycles(SEARCH_CYCLES - 1);
        check("search result after a range change", 4'd9);
        load = 510;
        @(posedge ck);
        #10 range_sel = 1'b0;
        next_cycle();
        check("first trial after a second range change", 4'd8);
        cycles(SEARCH_CYCLES - 1);
        check("search result after a second range change", 4'd0);

        // Hold and release
        $display("hold: CODE_IN is applied and tracking resumes from it");
        search_case(2550);
        @(posedge ck);
        #10;
        hold = 1'b1;
        code_in = 4'd3;
        next_cycle();
        check("held code", 4'd3);
        code_in = 4'd12;
        use_plant = 0;
        scripted_fire = 1'b1;
        for (int i = 0; i < 50; i++) begin
            next_cycle();
            if (code !== 4'd12) begin
                check("held code under firing", 4'd12);
                break;
            end
        end
        range_sel = 1'b1;
        cycles(2);
        check("range change ignored while held", 4'd12);
        @(posedge ck);
        #10 hold = 1'b0;
        scripted_fire = 1'b0;
        for (int i = 1; i <= 16; i++) begin
            next_cycle();
            if (i < 16 && code !== 4'd12) begin
                check("code kept through the first window after release", 4'd12);
                break;
            end
        end
        check("narrowed after one quiet window", 4'd11);

        // Let the mark of code 12 expire before the widening rule
        play(times("10", 16), 4'd11);

        // Widening rule from a known code
        $display("widen: a run of four and each firing after it");
        begin
            for (int i = 0; i < 12; i++) begin
                @(posedge ck);
                scripted_fire = pattern[i];
                next_cycle();
                check($sformatf("widening step %0d", i), expected[i][3:0]);
            end
        end

        // Hold during the search
        $display("hold: release during a search resumes tracking");
        range_sel = 1'b0;
        use_plant = 1;
        load = 1230;
        reset_release(4);
        cycles(30);
        @(posedge ck);
        #10;
        hold = 1'b1;
        code_in = 4'd6;
        next_cycle();
        check("held code during search", 4'd6);
        @(posedge ck);
        #10 hold = 1'b0;
        use_plant = 0;
        scripted_fire = 1'b0;
        for (int i = 1; i <= 32; i++) begin
            next_cycle();
            if (i == 15) check("no search after release", 4'd6);
        end
        check("two quiet windows after release", 4'd4);

        // Load step from the narrowest code
        $display("step: load from 510 to 2550 at code 0");
        search_case(510);
        load = 2550;
        begin
            recovery = -1;
            for (int i = 1; i <= 400; i++) begin
                next_cycle();
                if (recovery < 0 && charge[code] >= load) recovery = i;
            end
            $display("  step_recovery_cycles = %0d", recovery);
            if (recovery < 0 || recovery > RECOVERY_LIMIT) begin
                failures++;
                $display("  FAIL recovery took %0d cycles, limit %0d", recovery, RECOVERY_LIMIT);
            end
            check("settled after the step", 4'd9);
        end

        // Load between two codes
        straddle_case();

        // Load step from the pinned code
        $display("straddle step: load from %0d to %0d at the pinned code",
                 STRADDLE_LOAD, STRADDLE_STEP_LOAD);
        load = STRADDLE_STEP_LOAD;
        recovery = -1;
        for (int i = 1; i <= 40; i++) begin
            next_cycle();
            if (recovery < 0 && plant_charge(code) >= load) recovery = i;
        end
        $display("  straddle_step_recovery_cycles = %0d", recovery);
        if (recovery < 0 || recovery > RECOVERY_LIMIT) begin
            failures++;
            $display("  FAIL recovery took %0d cycles, limit %0d", recovery, RECOVERY_LIMIT);
        end
        straddle = 0;

        // A return after 33 cycles follows the normal rules
        $display("hysteresis: a return after 33 cycles is not pinned");
        hold_at(4'd6);
        play({times("1000", 3), "100"}, 4'd6);
        play("0", 4'd5);
        play({times("10", 14), "0111"}, 4'd5);
        play("1", 4'd6);

        // A return within 32 cycles pins the narrower code
        $display("hysteresis: a return after 32 cycles pins code 5");
        hold_at(4'd6);
        play({times("1000", 3), "100"}, 4'd6);
        play("0", 4'd5);
        play({times("10", 14), "1111"}, 4'd5);

        // Runs of four and windows of 4 to 7 firings leave it pinned
        $display("hysteresis: pinned code holds under runs of four and sparse windows");
        play(times("11110", 4), 4'd5);
        play(times("1000", 8), 4'd5);

        // Eight consecutive firings release it one code wider
        $display("hysteresis: eight consecutive firings widen the pinned code");
        play("1111111", 4'd5);
        play("1", 4'd6);

        // A quick return pins again, and three firings in a window release it
        $display("hysteresis: a window of three firings narrows the pinned code");
        play({times("0001", 3), "000"}, 4'd6);
        play("1", 4'd5);
        play({times("0100", 3), "000"}, 4'd5);
        play("0", 4'd4);

        // Normal narrowing after the release
        play({times("0100", 3), "010"}, 4'd4);
        play("0", 4'd3);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        // Stop with an error unless only the figures are wanted
        // signoff judges the figures and takes a fatal stop for a run that
        // could not complete, so its bench passes +no_fatal.
        if ((failures != 0 || reset_unknowns != 0) && !$test$plusargs("no_fatal"))
            $fatal(1, "pulse_calibration testbench failed");
        $finish;
    end

endmodule
