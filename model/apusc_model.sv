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
    localparam int MAX_LEVELS = 8;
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
    int  points [0:1];
    real point_volts [0:1][0:MAX_POINTS-1];
    real gain_out [0:1][0:MAX_POINTS-1][0:15];
    real gain_in [0:1][0:MAX_POINTS-1][0:15];
    real gate_charge [0:1][0:MAX_POINTS-1][0:15];
    real dump_tau1 [0:1][0:MAX_POINTS-1];
    real dump_tau2 [0:1][0:MAX_POINTS-1];
    real p2_off [0:1][0:MAX_POINTS-1];
    real p2_on [0:1][0:MAX_POINTS-1];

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

    function automatic real entry(input int which, input int range_bit, input int point,
                                  input int code);
        case (which)
            OUT: return gain_out[range_bit][point][code];
            IN: return gain_in[range_bit][point][code];
            GATE: return gate_charge[range_bit][point][code];
            TAU1: return dump_tau1[range_bit][point];
            TAU2: return dump_tau2[range_bit][point];
            P2_OFF: return p2_off[range_bit][point];
            default: return p2_on[range_bit][point];
        endcase
    endfunction

    // Interpolate over the output voltage, held at the ends of the sweep
    // Holding the end values keeps an overloaded output from driving a table through zero.
    function automatic real across_vout(input int which, input int range_bit, input real volts,
                                        input int code);
        int last;
        int low;
        real fraction;
        last = points[range_bit] - 1;
        if (last == 0) return entry(which, range_bit, 0, code);
        low = 0;
        while (low < last - 1 && volts > point_volts[range_bit][low + 1]) low++;
        fraction = (volts - point_volts[range_bit][low])
                   / (point_volts[range_bit][low + 1] - point_volts[range_bit][low]);
        fraction = fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
        return entry(which, range_bit, low, code)
               + fraction * (entry(which, range_bit, low + 1, code) - entry(which, range_bit, low, code));
    endfunction

    // Charge per pulse, Q = G(code, range, VOUT) (VIN - 2 VOUT)
    function automatic real charge_out(input int range_bit, input int code, input real volts);
        return across_vout(OUT, range_bit, volts, code) * (vin - 2.0 * volts);
    endfunction

    function automatic real charge_in(input int range_bit, input int code, input real volts);
        return across_vout(IN, range_bit, volts, code) * (vin - 2.0 * volts);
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

    task automatic read_params();
        int file;
        int count;
        int range_bit;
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
        points = '{0, 0};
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
                count = $fscanf(file, " %d %d", range_bit, point);
                if (count != 2 || range_bit > 1 || point >= MAX_POINTS) fail("bad point");
                count = $fscanf(file, " %f %f %f %f %f", value[0], value[1], value[2],
                                value[3], value[4]);
                if (count != 5) fail("short point line");
                point_volts[range_bit][point] = value[0];
                dump_tau1[range_bit][point] = value[1];
                dump_tau2[range_bit][point] = value[2];
                p2_off[range_bit][point] = value[3];
                p2_on[range_bit][point] = value[4];
                for (int c = 0; c < 16; c++) begin
                    count = $fscanf(file, " %f %f %f", value[0], value[1], value[2]);
                    if (count != 3) fail("short code table");
                    gain_out[range_bit][point][c] = value[0];
                    gain_in[range_bit][point][c] = value[1];
                    gate_charge[range_bit][point][c] = value[2];
                end
                if (point + 1 > points[range_bit]) points[range_bit] = point + 1;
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
    end

    // Decide at the clock's rise, and take the flying capacitors off the output when firing
    // The comparator samples VOUT at the edge, and its held output FIRE follows its delay.
    // Once the logic runs two-code tracking every cycle fires, and the decision only picks the
    // next cycle's code.
    always @(posedge CK) begin : sample
        logic decision;
        logic firing;
        int range_bit;
        decision = VOUT < VREF + comparator_offset;
        firing = decision || every_cycle === 1'b1;
        range_bit = RANGE_OUT;
        fired <= firing;
        E_IN = E_IN + vddc * (comparator_charge + idle_charge);
        FIRE <= #(comparator_delay / NS) decision;
        if (firing)
            connected <= #(across_vout(P2_OFF, range_bit, VOUT, 0) / NS) 1'b0;
    end

    // End the pulse at the clock's fall and return the charged capacitors to the output
    // The code is read before the calibration moves it on this edge.
    always @(negedge CK) begin : pulse
        int range_bit;
        int code_now;
        real charge;
        range_bit = RANGE_OUT;
        code_now = CODE;
        if (fired) begin
            charge = charge_out(range_bit, code_now, VOUT);
            vfly1 = vfly1 + 0.5 * charge / flying;
            vfly2 = vfly2 + 0.5 * charge / flying;
            E_IN = E_IN + vin * charge_in(range_bit, code_now, VOUT)
                        + vddc * across_vout(GATE, range_bit, VOUT, code_now);
            connected <= #(across_vout(P2_ON, range_bit, VOUT, 0) / NS) 1'b1;
        end
    end

    // Integrate the output and the dump currents
    // C dV/dt = i1 + i2 - ILOAD, with each flying capacitor dumping through its own path.
    always #(STEP_NS) begin : integrate
        int range_bit;
        real dt;
        real current1;
        real current2;
        dt = STEP_NS * NS;
        range_bit = RANGE_OUT;
        current1 = 0.0;
        current2 = 0.0;
        if (connected) begin
            current1 = (vfly1 - VOUT) * flying / across_vout(TAU1, range_bit, VOUT, 0);
            current2 = (vfly2 - VOUT) * flying / across_vout(TAU2, range_bit, VOUT, 0);
            vfly1 = vfly1 - current1 * dt / flying;
            vfly2 = vfly2 - current2 * dt / flying;
        end
        VOUT = VOUT + (current1 + current2 - ILOAD) * dt / decap(VOUT);
        E_OUT = E_OUT + VOUT * ILOAD * dt;
    end

endmodule
