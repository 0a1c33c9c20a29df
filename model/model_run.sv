// apusc model run

`timescale 1ns / 1ps

module model_run;

    localparam real PERIOD = 50.0;
    localparam real RELEASE = 1020.0;

    logic       ck = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_sel;
    logic       hold = 1'b0;
    logic [3:0] code_in = 4'd0;
    logic       two_code = 1'b0;
    logic       ratio = 1'b0;
    real        vref = 0.5;
    real        iload = 100e-6;
    logic [3:0] code;
    logic       fire;
    real        vout;
    real        e_in;
    real        e_out;

    int  window_start = 200;
    int  window_end = 240;
    int  held_code = -1;
    int  cycle = -1;
    int  last_change = 0;
    int  firings = 0;
    real low = 1e9;
    real high = -1e9;
    real sum = 0.0;
    int  samples = 0;
    real e_in_start;
    real e_out_start;
    logic [3:0] previous;
    int  mode;
    int  ratio_setting;

    apusc_model dut (
        .CK      (ck),
        .RST_N   (rst_n),
        .RANGE   (range_sel),
        .HOLD    (hold),
        .CODE_IN (code_in),
        .TWO_CODE(two_code),
        .RATIO   (ratio),
        .AUTO_RANGE(1'b0),
        .VREF    (vref),
        .ILOAD   (iload),
        .CODE    (code),
        .FIRE    (fire),
        .VOUT    (vout),
        .E_IN    (e_in),
        .E_OUT   (e_out)
    );

    // Clock from 10 ns, as in the transistor benches
    initial begin
        #10;
        forever begin
            ck = 1'b1;
            #(PERIOD / 2);
            ck = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Count cycles from the release of reset
    always @(posedge ck) begin
        if (rst_n) cycle++;
        if (cycle == window_start) begin
            e_in_start = e_in;
            e_out_start = e_out;
        end
        if (cycle >= window_start && cycle < window_end && fire) firings++;
    end

    // Find the last change of the code after release
    always @(negedge ck) begin
        #1;
        if (rst_n && code !== previous) last_change = cycle;
        previous = code;
    end

    // Track the output over the window
    always #0.1 begin
        if (cycle >= window_start && cycle < window_end) begin
            if (vout < low) low = vout;
            if (vout > high) high = vout;
            sum += vout;
            samples++;
        end
    end

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("iload=%f", iload));
        void'($value$plusargs("window_start=%d", window_start));
        void'($value$plusargs("window_end=%d", window_end));
        void'($value$plusargs("held_code=%d", held_code));
        if (!$value$plusargs("two_code=%d", mode)) mode = 0;
        if (!$value$plusargs("ratio=%d", ratio_setting)) ratio_setting = 0;

        // Take the coarse range from 0.6 V, and always in 2:3
        ratio = ratio_setting != 0;
        range_sel = ratio || vref >= 0.6;

        // Hold a fixed code, or release reset into the search
        if (held_code >= 0) begin
            hold = 1'b1;
            code_in = held_code[3:0];
        end
        two_code = mode != 0;
        #(RELEASE) rst_n = 1'b1;
        wait (cycle == window_end);
        #1;

        $display("code = %0d", code);
        if (two_code) $display("kept_code = %0d", dut.calibration.kept);
        $display("cal_cycles = %0d", last_change);
        $display("ripple_mv = %.4f", 1e3 * (high - low));
        $display("mean_error_mv = %.4f", 1e3 * ((sum / samples) - vref) * ((sum / samples) >= vref ? 1 : -1));
        $display("efficiency_pct = %.3f", 100.0 * (e_out - e_out_start) / (e_in - e_in_start));
        $display("fire_fraction = %.4f", real'(firings) / (window_end - window_start));
        $finish;
    end

endmodule
