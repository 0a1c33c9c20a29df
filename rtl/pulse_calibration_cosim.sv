// Pulse-width calibration for d_cosim

`timescale 1ns / 1ps

module pulse_calibration_cosim (
    input  logic [11:0] IN,
    output logic [6:0] OUT
);

    // Pack into one vector each because vlnggen reorders ports
    pulse_calibration calibration (
        .CK         (IN[8]),
        .RST_N      (IN[7]),
        .FIRE       (IN[6]),
        .RANGE      (IN[5]),
        .HOLD       (IN[4]),
        .CODE_IN    (IN[3:0]),
        .TWO_CODE   (IN[9]),
        .RATIO      (IN[10]),
        .AUTO_RANGE (IN[11]),
        .CODE       (OUT[3:0]),
        .EVERY_CYCLE(OUT[4]),
        .RANGE_OUT  (OUT[5]),
        .RATIO_OUT  (OUT[6])
    );

endmodule
