// Pulse-width calibration

`timescale 1ns / 1ps

module pulse_calibration (
    input  logic       CK,
    input  logic       RST_N,
    input  logic       FIRE,
    input  logic       RANGE,
    input  logic       HOLD,
    input  logic [3:0] CODE_IN,
    output logic [3:0] CODE
);

    localparam logic [4:0] SETTLE_CYCLES = 5'd8;
    localparam logic [4:0] SEARCH_CYCLES = 5'd24;
    localparam logic [4:0] WINDOW_CYCLES = 5'd16;
    localparam logic [4:0] FIRE_THRESHOLD = 5'd8;
    localparam logic [4:0] PINNED_FIRE_THRESHOLD = 5'd4;
    localparam logic [3:0] RUN_LENGTH = 4'd4;
    localparam logic [3:0] PINNED_RUN_LENGTH = 4'd8;
    localparam logic [5:0] RETURN_SPAN = 6'd32;

    logic       searching;
    logic [3:0] kept;
    logic [3:0] trial_bit;
    logic [4:0] cycle;
    logic [4:0] fire_count;
    logic [3:0] run;
    logic       range_seen;
    logic       pinned;
    logic [3:0] left_code;
    logic [5:0] left_age;

    logic [4:0] fire_total;
    logic       counting;
    logic [3:0] next_kept;
    logic       run_done;
    logic       window_done;
    logic       sparse;
    logic       step_up;
    logic       step_down;
    logic [3:0] target;
    logic       chained;
    logic       returning;

    // Count the decision held from the last rising edge
    assign counting   = !searching || cycle >= SETTLE_CYCLES;
    assign fire_total = fire_count + {4'd0, FIRE && counting};
    assign next_kept  = fire_total >= FIRE_THRESHOLD ? kept | trial_bit : kept;

    // Pick the rules of the normal or the pinned state
    assign run_done    = FIRE && run >= (pinned ? PINNED_RUN_LENGTH : RUN_LENGTH) - 4'd1;
    assign window_done = cycle == WINDOW_CYCLES - 1;
    assign sparse      = fire_total < (pinned ? PINNED_FIRE_THRESHOLD : FIRE_THRESHOLD);

    // Propose one step, widening first, and spot a quick return
    assign step_up   = run_done && CODE != 4'd15;
    assign step_down = !run_done && window_done && sparse && CODE != 4'd0;
    assign target    = step_up ? CODE + 4'd1 : CODE - 4'd1;
    assign chained   = step_up && !pinned && run >= RUN_LENGTH;
    assign returning = !pinned && (step_up || step_down) && target == left_code
                       && left_age < RETURN_SPAN;

    // The code moves on the falling edge, while P1 is low, so a pulse in
    // flight never changes width.
    always_ff @(negedge CK or negedge RST_N) begin
        if (!RST_N) begin
            CODE       <= 4'd15;
            searching  <= 1'b1;
            kept       <= 4'd0;
            trial_bit  <= 4'b1000;
            cycle      <= 5'd0;
            fire_count <= 5'd0;
            run        <= 4'd0;
            range_seen <= 1'b0;
            pinned     <= 1'b0;
            left_code  <= 4'd0;
            left_age   <= RETURN_SPAN;
        end else if (HOLD) begin
            // Apply the held code and resume tracking on release
            CODE       <= CODE_IN;
            searching  <= 1'b0;
            cycle      <= 5'd0;
            fire_count <= 5'd0;
            run        <= 4'd0;
            range_seen <= RANGE;
            pinned     <= 1'b0;
            left_age   <= RETURN_SPAN;
        end else if (RANGE != range_seen) begin
            // Restart the search; this edge is the first settling cycle
            CODE       <= 4'b1000;
            searching  <= 1'b1;
            kept       <= 4'd0;
            trial_bit  <= 4'b1000;
            cycle      <= 5'd1;
            fire_count <= 5'd0;
            run        <= 4'd0;
            range_seen <= RANGE;
            pinned     <= 1'b0;
            left_age   <= RETURN_SPAN;
        end else if (searching) begin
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
        end else begin
            // Count consecutive firings up to the pinned run
            if (FIRE) begin
                if (run < PINNED_RUN_LENGTH - 4'd1)
                    run <= run + 4'd1;
            end else begin
                run <= 4'd0;
            end

            // Age the code left at the last step
            if (left_age < RETURN_SPAN)
                left_age <= left_age + 6'd1;

            // Restart the window after a run or a full window
            if (run_done || window_done) begin
                cycle      <= 5'd0;
                fire_count <= 5'd0;
            end else begin
                cycle      <= cycle + 5'd1;
                fire_count <= fire_total;
            end

            // Step the code, saturating at both ends
            // A step back to the code left within RETURN_SPAN cycles pins the
            // narrower code of the pair, which only the pinned run or the
            // pinned window releases. Widening on each further firing of a
            // run leaves no mark, so an overshoot after a load step is not
            // pinned at a code that fires too seldom.
            if (returning) begin
                pinned <= 1'b1;
                run    <= 4'd0;
                if (step_down)
                    CODE <= target;
            end else if (run_done || (window_done && sparse)) begin
                pinned <= 1'b0;
                if (step_up || step_down) begin
                    CODE      <= target;
                    left_code <= CODE;
                    left_age  <= chained ? RETURN_SPAN : 6'd0;
                end
            end
        end
    end

endmodule
