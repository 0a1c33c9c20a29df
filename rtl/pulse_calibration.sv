// Pulse-width calibration

`timescale 1ns / 1ps

module pulse_calibration (
    input  logic       CK,
    input  logic       RST_N,
    input  logic       FIRE,
    input  logic       RANGE,
    input  logic       HOLD,
    input  logic [3:0] CODE_IN,
    input  logic       TWO_CODE,
    input  logic       RATIO,
    input  logic       AUTO_RANGE,
    output logic [3:0] CODE,
    output logic       EVERY_CYCLE,
    output logic       RANGE_OUT,
    output logic       RATIO_OUT
);

    localparam logic [4:0] SETTLE_CYCLES = 5'd8;
    localparam logic [4:0] SEARCH_CYCLES = 5'd24;
    localparam logic [4:0] WINDOW_CYCLES = 5'd16;
    localparam logic [4:0] FIRE_THRESHOLD = 5'd8;
    localparam logic [4:0] PINNED_FIRE_THRESHOLD = 5'd4;
    localparam logic [4:0] NARROW_THRESHOLD = 5'd7;
    localparam logic [4:0] QUIET_THRESHOLD = 5'd4;
    localparam logic [3:0] RUN_LENGTH = 4'd4;
    // The pinned run must outlast the runs of a code that carries nine tenths of
    // the load, because coarse code 1 carries about twice the charge of code 0.
    localparam logic [3:0] PINNED_RUN_LENGTH = 4'd12;
    localparam logic [5:0] RETURN_SPAN = 6'd32;
    localparam logic [4:0] ATTACK_FIRST_STEP = 5'd8;
    localparam logic [4:0] ATTACK_SECOND_STEP = 5'd4;
    localparam logic [4:0] UNDERLOAD_THRESHOLD = 5'd4;
    localparam logic [1:0] SPAN_FIRINGS = 2'd3;
    localparam logic [9:0] SPAN_LIMIT = 10'd1023;

    typedef enum logic [1:0] {
        CALM,
        ATTACK_FIRST,
        ATTACK_SECOND,
        ATTACK_RETURNED
    } attack_state_t;

    typedef enum logic [1:0] {
        FINE_STEP,
        COARSE_STEP,
        RATIO_STEP
    } setting_t;

    logic          searching;
    logic [3:0]    kept;
    logic [3:0]    trial_bit;
    logic [4:0]    cycle;
    logic [4:0]    fire_count;
    logic [3:0]    run;
    logic          range_seen;
    logic          two_code_seen;
    logic          pinned;
    logic [3:0]    left_code;
    logic [5:0]    left_age;
    logic          armed;
    attack_state_t attack;
    logic [3:0]    widened_from;
    logic [3:0]    attack_from;
    logic          moved_up;
    logic          moved_down;
    logic          waited;
    logic          ratio_seen;
    setting_t      setting;
    logic [3:0]    step_cycle;
    logic [4:0]    step_fires;
    logic          at_top;
    logic          at_bottom;
    logic          overload_mark;
    logic          span_open;
    logic [1:0]    span_fires;
    logic [9:0]    span_cycles;
    logic [9:0]    last_span;
    logic [1:0]    spans_done;
    logic [9:0]    reference_span;

    logic [4:0] fire_total;
    logic [4:0] search_threshold;
    logic       counting;
    logic [3:0] next_kept;
    logic       run_done;
    logic       window_done;
    logic       sparse;
    logic       thin;
    logic       quiet;
    logic       step_up;
    logic       step_down;
    logic [3:0] target;
    logic       chained;
    logic       returning;
    logic       attack_start;
    logic       attack_second;
    logic       attack_return;
    logic [4:0] attack_sum;
    logic [3:0] attack_code;
    logic       all_asked;
    logic       none_asked;
    logic       base_up;
    logic       base_down;
    logic [3:0] next_base;
    logic       range_selected;
    logic       ratio_selected;
    logic [3:0] resume_code;
    logic       applied;
    logic [3:0] step_code;
    logic [4:0] step_total;
    logic       step_window_done;
    logic       overloaded;
    logic       underloaded;
    logic [9:0] span_now;
    logic       span_long;

    // Code that HOLD or a change of ratio applies
    assign resume_code = HOLD ? CODE_IN : 4'd0;

    // Select the range and ratio from the pins or the automatic step
    assign range_selected = AUTO_RANGE ? setting != FINE_STEP : RANGE;
    assign ratio_selected = AUTO_RANGE ? setting == RATIO_STEP : RATIO;

    // Count the decision held from the last rising edge
    assign counting   = !searching || cycle >= SETTLE_CYCLES;
    assign fire_total = fire_count + {4'd0, FIRE && counting};
    assign next_kept  = fire_total >= search_threshold ? kept | trial_bit : kept;

    // Gate the phases by the comparator until two-code tracking runs
    // In two-code mode the search keeps the widest code that still fires on
    // every counted cycle, which is the widest that carries no more than the
    // load, and the output stays regulated by pulse density meanwhile.
    assign search_threshold = two_code_seen ? SEARCH_CYCLES - SETTLE_CYCLES : FIRE_THRESHOLD;
    assign EVERY_CYCLE      = two_code_seen && !searching;

    // Pick the rules of the normal or the pinned state
    assign run_done    = FIRE && run >= (pinned ? PINNED_RUN_LENGTH : RUN_LENGTH) - 4'd1;
    assign window_done = cycle == WINDOW_CYCLES - 1;
    assign sparse      = fire_total < (pinned ? PINNED_FIRE_THRESHOLD : FIRE_THRESHOLD);
    // Narrow only below 7 of 16, one firing short of the target
    // A code that fires exactly every other cycle counts 8 in most windows, and
    // a single slip of the pattern would otherwise narrow it long after the
    // search, at a random cycle.
    assign thin        = fire_total < (pinned ? PINNED_FIRE_THRESHOLD : NARROW_THRESHOLD);
    assign quiet       = fire_total < QUIET_THRESHOLD;

    // Propose one step, widening first, and spot a quick return
    assign step_up   = run_done && CODE != 4'd15;
    assign step_down = !run_done && window_done && thin && CODE != 4'd0;
    assign target    = step_up ? CODE + 4'd1 : CODE - 4'd1;
    assign chained   = step_up && !pinned && run >= RUN_LENGTH;
    assign returning = !pinned && (step_up || step_down) && target == left_code
                       && left_age < RETURN_SPAN;

    // Spot a load step and size the attack's widening
    // A code that fired on fewer than half the cycles lifts the next sample
    // above VREF, so two consecutive firings after such a window mean that
    // the load has grown.
    // Keep the attack out of 2:3, because code 0 fires in pairs there at 100 uA
    // and a widening by 8 lifts the output by tens of millivolts, so the attack
    // and its return followed each other for ever in the model at 0.8 V.
    assign attack_start  = armed && FIRE && run != 4'd0 && !ratio_seen;
    assign attack_second = attack == ATTACK_FIRST && FIRE;
    assign attack_return = attack != CALM && attack != ATTACK_FIRST && window_done && quiet
                           && !run_done;
    assign attack_sum    = {1'b0, CODE} + (attack_start ? ATTACK_FIRST_STEP : ATTACK_SECOND_STEP);
    assign attack_code   = attack_sum > 5'd15 ? 4'd15 : attack_sum[3:0];

    // Move the two-code mode's kept code after a window that always or never asked for more
    // A second move the same way waits for a second such window, because the
    // output still carries the charge that the first wrong code left, and the
    // next code may take longer than a window to work it off.
    assign all_asked  = window_done && fire_total == WINDOW_CYCLES;
    assign none_asked = window_done && fire_total == 5'd0;
    assign base_up    = all_asked && kept != 4'd15 && (!moved_up || waited);
    assign base_down  = none_asked && kept != 4'd0 && (!moved_down || waited);
    assign next_base  = base_up ? kept + 4'd1 : base_down ? kept - 4'd1 : kept;

    // The code moves on the falling edge, while P1 is low, so a pulse in
    // flight never changes width.
    always_ff @(negedge CK or negedge RST_N) begin
        if (!RST_N) begin
            CODE          <= 4'd15;
            searching     <= 1'b1;
            kept          <= 4'd0;
            trial_bit     <= 4'b1000;
            cycle         <= 5'd0;
            fire_count    <= 5'd0;
            run           <= 4'd0;
            range_seen    <= 1'b0;
            two_code_seen <= 1'b0;
            pinned        <= 1'b0;
            left_code     <= 4'd0;
            left_age      <= RETURN_SPAN;
            armed         <= 1'b0;
            attack        <= CALM;
            widened_from  <= 4'd0;
            attack_from   <= 4'd0;
            moved_up      <= 1'b0;
            moved_down    <= 1'b0;
            waited        <= 1'b0;
            ratio_seen    <= 1'b0;
        end else if (HOLD || ratio_selected != ratio_seen) begin
            // Apply the held code, or code 0 after a change of ratio, and resume tracking
            // In two-code mode the applied code is the kept code, and the decision still
            // picks it or the next code. A search restarted at code 8 would move the output
            // by tens of millivolts a firing in 2:3, so a change of ratio resumes from code 0
            // as a release of HOLD does. A range change on the same edge is taken with it.
            CODE          <= TWO_CODE && FIRE && resume_code != 4'd15 ? resume_code + 4'd1 : resume_code;
            kept          <= resume_code;
            searching     <= 1'b0;
            cycle         <= 5'd0;
            fire_count    <= 5'd0;
            run           <= 4'd0;
            range_seen    <= range_selected;
            ratio_seen    <= ratio_selected;
            two_code_seen <= TWO_CODE;
            pinned        <= 1'b0;
            left_age      <= RETURN_SPAN;
            armed         <= 1'b0;
            attack        <= CALM;
            moved_up      <= 1'b0;
            moved_down    <= 1'b0;
        end else if (range_selected != range_seen || (!searching && TWO_CODE != two_code_seen)) begin
            // Restart the search after a change of range or mode
            // This edge is the first settling cycle.
            CODE          <= 4'b1000;
            searching     <= 1'b1;
            kept          <= 4'd0;
            trial_bit     <= 4'b1000;
            cycle         <= 5'd1;
            fire_count    <= 5'd0;
            run           <= 4'd0;
            range_seen    <= range_selected;
            two_code_seen <= TWO_CODE;
            pinned        <= 1'b0;
            left_age      <= RETURN_SPAN;
            armed         <= 1'b0;
            attack        <= CALM;
            moved_up      <= 1'b0;
            moved_down    <= 1'b0;
        end else if (searching) begin
            // Follow the mode pin, because the search is the same in both modes
            two_code_seen <= TWO_CODE;
            if (cycle == SEARCH_CYCLES - 1) begin
                // Decide the bit under test
                kept       <= next_kept;
                trial_bit  <= trial_bit >> 1;
                cycle      <= 5'd0;
                fire_count <= 5'd0;
                if (trial_bit == 4'b0001) begin
                    CODE      <= next_kept;
                    searching <= 1'b0;
                end else begin
                    CODE <= next_kept | (trial_bit >> 1);
                end
            end else begin
                CODE       <= kept | trial_bit;
                cycle      <= cycle + 5'd1;
                fire_count <= fire_total;
            end
        end else if (two_code_seen) begin
            // Count the windows, and pick the kept code or the next one for the next cycle
            if (window_done) begin
                cycle      <= 5'd0;
                fire_count <= 5'd0;
            end else begin
                cycle      <= cycle + 5'd1;
                fire_count <= fire_total;
            end
            kept <= next_base;
            CODE <= FIRE && next_base != 4'd15 ? next_base + 4'd1 : next_base;

            // Remember the last move until a window asks both ways
            if (base_up || base_down) begin
                moved_up   <= base_up;
                moved_down <= base_down;
                waited     <= 1'b0;
            end else if (all_asked || none_asked) begin
                waited <= 1'b1;
            end else if (window_done) begin
                moved_up   <= 1'b0;
                moved_down <= 1'b0;
                waited     <= 1'b0;
            end
        end else begin
            // Count consecutive firings up to the pinned run
            // The attack's second step starts a fresh run, so that the firings
            // that refill the output after the step do not chain the code to 15.
            if (attack_second) begin
                run <= 4'd0;
            end else if (FIRE) begin
                if (run < PINNED_RUN_LENGTH - 4'd1)
                    run <= run + 4'd1;
            end else begin
                run <= 4'd0;
            end

            // Age the code left at the last step
            if (left_age < RETURN_SPAN)
                left_age <= left_age + 6'd1;

            // Restart the window after a run, a full window or an attack's step
            if (run_done || window_done || attack_start || attack_second) begin
                cycle      <= 5'd0;
                fire_count <= 5'd0;
            end else begin
                cycle      <= cycle + 5'd1;
                fire_count <= fire_total;
            end

            // Arm the attack after a quiet window, or a thin one at code 0
            // A window that only just narrowed the code says nothing yet of the
            // new code, but one with fewer than 4 firings means a light load at
            // any code. At code 0 a window of 7 firings means a load near half
            // the code's charge, where pairs of firings are normal, so it takes
            // fewer than 7. The pin's lower thresholds are not used, because the
            // pin holds the narrower of two codes that fire often.
            if (window_done && !run_done)
                armed <= attack != ATTACK_FIRST
                         && (quiet || (fire_total < NARROW_THRESHOLD && CODE == 4'd0));
            if (attack_start || attack_second || step_up)
                armed <= 1'b0;

            // Step the code, saturating at both ends
            // A step back to the code left within RETURN_SPAN cycles pins the
            // narrower code of the pair, which only the pinned run or the
            // pinned window releases. Widening on each further firing of a
            // run, and the attack's widening, leave no mark, so an overshoot
            // after a load step is not pinned at a code that fires too seldom.
            if (attack_start) begin
                CODE         <= attack_code;
                widened_from <= CODE;
                attack_from  <= CODE;
                attack       <= ATTACK_FIRST;
                pinned       <= 1'b0;
                left_age     <= RETURN_SPAN;
            end else if (attack_second) begin
                CODE         <= attack_code;
                widened_from <= CODE;
                attack       <= ATTACK_SECOND;
                left_age     <= RETURN_SPAN;
            end else if (attack_return) begin
                // Return to the code before the last widening, and then to the
                // code before the attack if the next window is quiet too
                // Only a quiet window returns, because the right code for the new
                // load fires on about every other cycle and may count 6 in a window.
                // The return arms a fresh attack, because the load has just
                // proved light against the wider code.
                armed <= 1'b1;
                if (attack == ATTACK_RETURNED) begin
                    CODE   <= attack_from;
                    attack <= CALM;
                end else begin
                    CODE   <= widened_from;
                    attack <= ATTACK_RETURNED;
                end
                left_code <= CODE;
                left_age  <= 6'd0;
            end else begin
                if (attack == ATTACK_FIRST)
                    attack <= ATTACK_SECOND;
                else if (window_done && !sparse)
                    attack <= CALM;
                if (returning) begin
                    pinned <= 1'b1;
                    run    <= 4'd0;
                    if (step_down)
                        CODE <= target;
                end else if (run_done || (window_done && thin)) begin
                    pinned <= 1'b0;
                    if (step_up || step_down) begin
                        CODE      <= target;
                        left_code <= CODE;
                        left_age  <= chained ? RETURN_SPAN : 6'd0;
                    end
                    // A widening after the first return means a new load, so the
                    // code held before the attack is no longer a place to return to.
                    if (step_up) begin
                        widened_from <= CODE;
                        if (attack == ATTACK_RETURNED)
                            attack <= CALM;
                    end
                end
            end
        end
    end

    // Judge the automatic step over 16-cycle windows at the end codes
    // The windows run only while tracking with the selected setting applied, and
    // two-code mode judges its kept code.
    assign applied          = AUTO_RANGE && !HOLD && !searching && range_selected == range_seen
                              && ratio_selected == ratio_seen;
    assign step_code        = two_code_seen ? kept : CODE;
    assign step_total       = step_fires + {4'd0, FIRE};
    assign step_window_done = step_cycle == 4'd15;
    assign overloaded       = step_window_done && at_top && step_code == 4'd15
                              && step_total == WINDOW_CYCLES && setting != RATIO_STEP;
    assign underloaded      = step_window_done && at_bottom && step_code == 4'd0
                              && step_total < UNDERLOAD_THRESHOLD && setting != FINE_STEP
                              && (!overload_mark || span_long);

    // Compare the spacing of firings at code 0 with the one after the overload
    // Near VIN / 2 coarse 2:1 carries almost no load while 2:3 code 0 still fires on
    // fewer than 4 of 16 cycles at light load, so the plain rule would hop between the
    // two. After an overload into 2:3, the step down also waits until four firings
    // at code 0 span more than 1.5 times the cycles that they spanned after the step
    // up, which takes a third less load or a lower output. The first span after the
    // step up is skipped, because the output is still refilling then. A span still
    // running counts once it is that long, so a pause after a fall of VREF counts too.
    assign span_now  = span_open && span_cycles > last_span ? span_cycles : last_span;
    assign span_long = spans_done == 2'd2 && {1'b0, span_now, 1'b0} > {2'b0, reference_span} + {1'b0, reference_span, 1'b0};

    always_ff @(negedge CK or negedge RST_N) begin
        if (!RST_N) begin
            setting        <= FINE_STEP;
            step_cycle     <= 4'd0;
            step_fires     <= 5'd0;
            at_top         <= 1'b1;
            at_bottom      <= 1'b1;
            overload_mark  <= 1'b0;
            span_open      <= 1'b0;
            span_fires     <= 2'd0;
            span_cycles    <= 10'd0;
            last_span      <= 10'd0;
            spans_done     <= 2'd0;
            reference_span <= 10'd0;
        end else begin
            // Follow the pins while AUTO_RANGE is low, so that raising it changes nothing at once
            if (!AUTO_RANGE) begin
                if (RATIO)
                    setting <= RATIO_STEP;
                else if (RANGE)
                    setting <= COARSE_STEP;
                else
                    setting <= FINE_STEP;
            end else if (overloaded) begin
                if (setting == FINE_STEP)
                    setting <= COARSE_STEP;
                else
                    setting <= RATIO_STEP;
            end else if (underloaded) begin
                if (setting == RATIO_STEP)
                    setting <= COARSE_STEP;
                else
                    setting <= FINE_STEP;
            end

            // Mark an overload of coarse 2:1 until the step down
            if (!AUTO_RANGE || underloaded)
                overload_mark <= 1'b0;
            else if (overloaded && setting == COARSE_STEP)
                overload_mark <= 1'b1;

            // Count the window, and whether the code stayed at an end through it
            if (!applied || step_window_done) begin
                step_cycle <= 4'd0;
                step_fires <= 5'd0;
                at_top     <= 1'b1;
                at_bottom  <= 1'b1;
            end else begin
                step_cycle <= step_cycle + 4'd1;
                step_fires <= step_total;
                at_top     <= at_top && step_code == 4'd15;
                at_bottom  <= at_bottom && step_code == 4'd0;
            end

            // Time each four firings at code 0 while the overload is marked
            if (overloaded) begin
                spans_done <= 2'd0;
            end
            if (!applied || !overload_mark || step_code != 4'd0) begin
                span_open   <= 1'b0;
                span_fires  <= 2'd0;
                span_cycles <= 10'd0;
                last_span   <= 10'd0;
            end else if (!span_open) begin
                span_open   <= FIRE;
                span_fires  <= 2'd0;
                span_cycles <= 10'd0;
            end else begin
                if (span_cycles != SPAN_LIMIT)
                    span_cycles <= span_cycles + 10'd1;
                if (FIRE && span_fires == SPAN_FIRINGS) begin
                    last_span   <= span_cycles == SPAN_LIMIT ? SPAN_LIMIT : span_cycles + 10'd1;
                    span_fires  <= 2'd0;
                    span_cycles <= 10'd0;
                    if (spans_done != 2'd2)
                        spans_done <= spans_done + 2'd1;
                    if (spans_done == 2'd1)
                        reference_span <= span_cycles == SPAN_LIMIT ? SPAN_LIMIT : span_cycles + 10'd1;
                end else if (FIRE) begin
                    span_fires <= span_fires + 2'd1;
                end
            end
        end
    end

    // Register the range and ratio on the falling edge, as the code
    // These two have no reset, because under reset the core must still take the
    // pins' setting while AUTO_RANGE is low. They are known from the first falling
    // edge of CK.
    always_ff @(negedge CK) begin
        RANGE_OUT <= range_selected;
        RATIO_OUT <= ratio_selected;
    end

endmodule
