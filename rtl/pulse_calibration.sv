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
    localparam logic [2:0] RUN_LENGTH = 3'd4;

    logic       searching;
    logic [3:0] kept;
    logic [3:0] trial_bit;
    logic [4:0] cycle;
    logic [4:0] fire_count;
    logic [2:0] run;
    logic       range_seen;

    logic [4:0] fire_total;
    logic       counting;
    logic       widen;
    logic [3:0] next_kept;

    // Count the decision held from the last rising edge
    assign counting   = !searching || cycle >= SETTLE_CYCLES;
    assign fire_total = fire_count + {4'd0, FIRE && counting};
    assign widen      = FIRE && run >= RUN_LENGTH - 1;
    assign next_kept  = fire_total >= FIRE_THRESHOLD ? kept | trial_bit : kept;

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
            run        <= 3'd0;
            range_seen <= 1'b0;
        end else if (HOLD) begin
            // Apply the held code and resume tracking on release
            CODE       <= CODE_IN;
            searching  <= 1'b0;
            cycle      <= 5'd0;
            fire_count <= 5'd0;
            run        <= 3'd0;
            range_seen <= RANGE;
        end else if (RANGE != range_seen) begin
            // Restart the search; this edge is the first settling cycle
            CODE       <= 4'b1000;
            searching  <= 1'b1;
            kept       <= 4'd0;
            trial_bit  <= 4'b1000;
            cycle      <= 5'd1;
            fire_count <= 5'd0;
            run        <= 3'd0;
            range_seen <= RANGE;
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
            // Track the consecutive firings
            if (FIRE) begin
                if (run < RUN_LENGTH - 1)
                    run <= run + 3'd1;
            end else begin
                run <= 3'd0;
            end

            // Widen on a run, narrow on a sparse window, saturate at both ends
            if (widen) begin
                if (CODE != 4'd15)
                    CODE <= CODE + 4'd1;
                cycle      <= 5'd0;
                fire_count <= 5'd0;
            end else if (cycle == WINDOW_CYCLES - 1) begin
                if (fire_total < FIRE_THRESHOLD && CODE != 4'd0)
                    CODE <= CODE - 4'd1;
                cycle      <= 5'd0;
                fire_count <= 5'd0;
            end else begin
                cycle      <= cycle + 5'd1;
                fire_count <= fire_total;
            end
        end
    end

endmodule
