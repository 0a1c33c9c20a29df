// apusc real-number model

`timescale 1ns / 1ps

module apusc_model #(
    parameter string PARAMS = "apusc_model.params",
    parameter real   STEP_NS = 0.1
) (
    input  logic       CK,
    input  logic       RST_N,
    input  logic       RANGE,
    input  logic       HOLD,
    input  logic [3:0] CODE_IN,
    input  logic       TWO_CODE,
    input  logic       RATIO,
    input  logic       AUTO_RANGE,
    input  real        VREF,
    input  real        ILOAD,
    output logic [3:0] CODE,
    output logic       FIRE,
    output real        VOUT,
    output real        E_IN,
    output real        E_OUT,
    output logic       RANGE_OUT,
    output logic       RATIO_OUT
);

    localparam int MAX_POINTS = 4;
    localparam int MAX_LEVELS = 12;
    localparam int SWEEPS = 3;
    localparam int RATIO_SWEEP = 2;
    localparam real NS = 1e-9;

    // Parameters from the block runs
    real vin;
    real vddc;
    real comparator_delay;
    real comparator_offset;
    real comparator_charge;
    real idle_charge;
    real flying;
    int  decap_levels;
    real decap_volts [0:MAX_LEVELS-1];
    real decap_farads [0:MAX_LEVELS-1];
    // Sweep 0 is the fine range, 1 the coarse range and 2 the 2:3 ratio
    int  points [0:SWEEPS-1];
    real point_volts [0:SWEEPS-1][0:MAX_POINTS-1];
    real gain_out [0:SWEEPS-1][0:MAX_POINTS-1][0:15];
    real gain_in [0:SWEEPS-1][0:MAX_POINTS-1][0:15];
    real gate_charge [0:SWEEPS-1][0:MAX_POINTS-1][0:15];
    real dump_tau1 [0:SWEEPS-1][0:MAX_POINTS-1];
    real dump_tau2 [0:SWEEPS-1][0:MAX_POINTS-1];
    real p2_off [0:SWEEPS-1][0:MAX_POINTS-1];
    real p2_on [0:SWEEPS-1][0:MAX_POINTS-1];

    // State
    real vfly1;
    real vfly2;
    logic connected;
    logic fired;
    logic every_cycle;

    pulse_calibration calibration (
        .CK         (CK),
        .RST_N      (RST_N),
        .FIRE       (FIRE),
        .RANGE      (RANGE),
        .HOLD       (HOLD),
        .CODE_IN    (CODE_IN),
        .TWO_CODE   (TWO_CODE),
        .RATIO      (RATIO),
        .AUTO_RANGE (AUTO_RANGE),
        .CODE       (CODE),
        .EVERY_CYCLE(every_cycle),
        .RANGE_OUT  (RANGE_OUT),
        .RATIO_OUT  (RATIO_OUT)
    );

    // Look up one entry of the tables of a sweep point
    localparam int OUT = 0, IN = 1, GATE = 2, TAU1 = 3, TAU2 = 4, P2_OFF = 5, P2_ON = 6;

    function automatic real entry(input int which, input int sweep, input int point,
                                  input int code);
        case (which)
            OUT: return gain_out[sweep][point][code];
            IN: return gain_in[sweep][point][code];
            GATE: return gate_charge[sweep][point][code];
            TAU1: return dump_tau1[sweep][point];
            TAU2: return dump_tau2[sweep][point];
            P2_OFF: return p2_off[sweep][point];
            default: return p2_on[sweep][point];
        endcase
    endfunction

    // Interpolate over the output voltage, held at the ends of the sweep
    // Holding the end values keeps an overloaded output from driving a table through zero.
    function automatic real across_vout(input int which, input int sweep, input real volts,
                                        input int code);
        int last;
        int low;
        real fraction;
        last = points[sweep] - 1;
        if (last == 0) return entry(which, sweep, 0, code);
        low = 0;
        while (low < last - 1 && volts > point_volts[sweep][low + 1]) low++;
        fraction = (volts - point_volts[sweep][low])
                   / (point_volts[sweep][low + 1] - point_volts[sweep][low]);
        fraction = fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
        return entry(which, sweep, low, code)
               + fraction * (entry(which, sweep, low + 1, code) - entry(which, sweep, low, code));
    endfunction

    // Sweep of the present range and ratio
    // A parameter file from the model bench of CI carries no 2:3 table, so a run that
    // enters 2:3 without one stops here.
    function automatic int sweep_now();
        if (RATIO_OUT === 1'b1 && points[RATIO_SWEEP] == 0)
            $fatal(1, "apusc_model: the parameter file has no 2:3 table");
        return RATIO_OUT === 1'b1 ? RATIO_SWEEP : (RANGE_OUT === 1'b1 ? 1 : 0);
    endfunction

    // Headroom below the ideal output, VIN / 2 in 2:1 and 2 VIN / 3 in 2:3
    function automatic real headroom(input int sweep, input real volts);
        return sweep == RATIO_SWEEP ? vin - 1.5 * volts : vin - 2.0 * volts;
    endfunction

    // Charge per pulse, Q = G(code, sweep, VOUT) times the headroom
    function automatic real charge_out(input int sweep, input int code, input real volts);
        return across_vout(OUT, sweep, volts, code) * headroom(sweep, volts);
    endfunction

    function automatic real charge_in(input int sweep, input int code, input real volts);
        return across_vout(IN, sweep, volts, code) * headroom(sweep, volts);
    endfunction

    // Output decoupling at the present output voltage
    function automatic real decap(input real volts);
        int low;
        real fraction;
        low = 0;
        while (low < decap_levels - 2 && volts > decap_volts[low + 1]) low++;
        fraction = (volts - decap_volts[low]) / (decap_volts[low + 1] - decap_volts[low]);
        fraction = fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
        return decap_farads[low] + fraction * (decap_farads[low + 1] - decap_farads[low]);
    endfunction

    // Read the parameters
    task automatic fail(input string what);
        $display("apusc_model: %s in the parameter file", what);
        $fatal(1, "apusc_model: cannot read its parameters");
    endtask

    // Read one sweep point and its code table
    // The 2:3 table's code lines begin with their own key, so that readers of the 2:1 tables skip them.
    task automatic read_point(input int file, input int sweep, input int point, input string code_key);
        int count;
        string word;
        real value [0:4];
        count = $fscanf(file, " %f %f %f %f %f", value[0], value[1], value[2], value[3], value[4]);
        if (count != 5) fail("short point line");
        point_volts[sweep][point] = value[0];
        dump_tau1[sweep][point] = value[1];
        dump_tau2[sweep][point] = value[2];
        p2_off[sweep][point] = value[3];
        p2_on[sweep][point] = value[4];
        for (int c = 0; c < 16; c++) begin
            if (code_key != "") begin
                count = $fscanf(file, " %s", word);
                if (count != 1 || word != code_key) fail("short code table");
            end
            count = $fscanf(file, " %f %f %f", value[0], value[1], value[2]);
            if (count != 3) fail("short code table");
            gain_out[sweep][point][c] = value[0];
            gain_in[sweep][point][c] = value[1];
            gate_charge[sweep][point][c] = value[2];
        end
        if (point + 1 > points[sweep]) points[sweep] = point + 1;
    endtask

    task automatic read_params();
        int file;
        int count;
        int sweep;
        int point;
        string key;
        string rest;
        string path;
        logic [6:0] found;
        real value [0:4];
        real vin_override;
        if (!$value$plusargs("apusc_params=%s", path)) path = PARAMS;
        file = $fopen(path, "r");
        if (file == 0) fail("no such file");
        points = '{0, 0, 0};
        found = '0;
        while (!$feof(file)) begin
            count = $fscanf(file, " %s", key);
            if (count != 1) break;
            if (key == "#") begin
                count = $fgets(rest, file);
            end else if (key == "vin") begin
                count = $fscanf(file, " %f", vin);
                found[0] = 1'b1;
            end else if (key == "vddc") begin
                count = $fscanf(file, " %f", vddc);
                found[1] = 1'b1;
            end else if (key == "comparator_delay") begin
                count = $fscanf(file, " %f", comparator_delay);
                found[2] = 1'b1;
            end else if (key == "comparator_offset") begin
                count = $fscanf(file, " %f", comparator_offset);
                found[3] = 1'b1;
            end else if (key == "comparator_charge") begin
                count = $fscanf(file, " %f", comparator_charge);
                found[4] = 1'b1;
            end else if (key == "idle_charge") begin
                count = $fscanf(file, " %f", idle_charge);
                found[5] = 1'b1;
            end else if (key == "flying") begin
                count = $fscanf(file, " %f", flying);
                found[6] = 1'b1;
            end else if (key == "decap") begin
                count = $fscanf(file, " %d", decap_levels);
                if (decap_levels < 2 || decap_levels > MAX_LEVELS) fail("bad decap table");
                for (int i = 0; i < decap_levels; i++) begin
                    count = $fscanf(file, " %f %f", value[0], value[1]);
                    decap_volts[i] = value[0];
                    decap_farads[i] = value[1];
                end
            end else if (key == "point") begin
                count = $fscanf(file, " %d %d", sweep, point);
                if (count != 2 || sweep < 0 || sweep >= RATIO_SWEEP || point < 0 || point >= MAX_POINTS)
                    fail("bad point");
                read_point(file, sweep, point, "");
            end else if (key == "#ratio_point") begin
                count = $fscanf(file, " %d", point);
                if (count != 1 || point < 0 || point >= MAX_POINTS) fail("bad 2:3 point");
                read_point(file, RATIO_SWEEP, point, "#ratio_code");
            end else begin
                fail({"unknown key ", key});
            end
            if (key != "#" && count < 1) fail({"no value for ", key});
        end
        $fclose(file);
        if (points[0] == 0 || points[1] == 0) fail("a range has no sweep");
        if (!(&found) || decap_levels < 2) fail("a parameter is missing");

        // Take another input voltage, to which the charge law extrapolates
        if ($value$plusargs("vin=%f", vin_override)) begin
            if (vin_override <= 0.0) fail("a bad +vin override");
            vin = vin_override;
        end
    endtask

    initial begin
        read_params();
        VOUT = VREF;
        vfly1 = VREF;
        vfly2 = VREF;
        connected = 1'b1;
        fired = 1'b0;
        FIRE = 1'b0;
        E_IN = 0.0;
        E_OUT = 0.0;

        // Start C1 and C2 at half the output each in 2:3, as the benches precharge them
        // The wait lets the harness drive RATIO at time zero first.
        #0;
        if (RATIO_OUT === 1'b1) begin
            vfly1 = 0.5 * VOUT;
            vfly2 = 0.5 * VOUT;
        end
    end

    // Decide at the clock's rise, and take the flying capacitors off the output when firing
    // The comparator samples VOUT at the edge, and its held output FIRE follows its delay.
    // Once the logic runs two-code tracking every cycle fires, and the decision only picks the
    // next cycle's code.
    always @(posedge CK) begin : sample
        logic decision;
        logic firing;
        int sweep;
        decision = VOUT < VREF + comparator_offset;
        firing = decision || every_cycle === 1'b1;
        sweep = sweep_now();
        fired <= firing;
        E_IN = E_IN + vddc * (comparator_charge + idle_charge);
        FIRE <= #(comparator_delay / NS) decision;
        if (firing)
            connected <= #(across_vout(P2_OFF, sweep, VOUT, 0) / NS) 1'b0;
    end

    // End the pulse at the clock's fall and return the charged capacitors to the output
    // The code and the ratio are read before the calibration moves them on this edge. In 2:1
    // the charge reaches the output only in the dump. In 2:3 P1 charges C1 and C2 in parallel
    // through the output, which takes two thirds of the cycle's charge at once, and the series
    // dump brings the last third.
    always @(negedge CK) begin : pulse
        int sweep;
        int code_now;
        real charge;
        sweep = sweep_now();
        code_now = CODE;
        if (fired) begin
            charge = charge_out(sweep, code_now, VOUT);
            if (sweep == RATIO_SWEEP) begin
                vfly1 = vfly1 + charge / (3.0 * flying);
                vfly2 = vfly2 + charge / (3.0 * flying);
                VOUT = VOUT + 2.0 * charge / (3.0 * decap(VOUT));
            end else begin
                vfly1 = vfly1 + 0.5 * charge / flying;
                vfly2 = vfly2 + 0.5 * charge / flying;
            end
            E_IN = E_IN + vin * charge_in(sweep, code_now, VOUT)
                        + vddc * across_vout(GATE, sweep, VOUT, code_now);
            connected <= #(across_vout(P2_ON, sweep, VOUT, 0) / NS) 1'b1;
        end
    end

    // Integrate the output and the dump currents
    // C dV/dt = i1 + i2 - ILOAD. In 2:1 each flying capacitor dumps across VOUT through its own
    // path. In 2:3 the two are stacked from ground to VOUT, so one current of the series
    // capacitance C / 2 leaves both.
    always #(STEP_NS) begin : integrate
        int sweep;
        real dt;
        real current1;
        real current2;
        dt = STEP_NS * NS;
        sweep = sweep_now();
        current1 = 0.0;
        current2 = 0.0;
        if (connected && sweep == RATIO_SWEEP) begin
            current1 = (vfly1 + vfly2 - VOUT) * 0.5 * flying / across_vout(TAU1, sweep, VOUT, 0);
            vfly1 = vfly1 - current1 * dt / flying;
            vfly2 = vfly2 - current1 * dt / flying;
        end else if (connected) begin
            current1 = (vfly1 - VOUT) * flying / across_vout(TAU1, sweep, VOUT, 0);
            current2 = (vfly2 - VOUT) * flying / across_vout(TAU2, sweep, VOUT, 0);
            vfly1 = vfly1 - current1 * dt / flying;
            vfly2 = vfly2 - current2 * dt / flying;
        end
        VOUT = VOUT + (current1 + current2 - ILOAD) * dt / decap(VOUT);
        E_OUT = E_OUT + VOUT * ILOAD * dt;
    end

endmodule
