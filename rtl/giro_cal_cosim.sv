// Top level for d_cosim with one input and one output vector.
`timescale 1ns / 1ps

// d_cosim fills a vector from its MSB, so the first pin of each bracket in
// the SPICE instance is the leftmost bit here.
module giro_cal_cosim (
    input  logic [2:0] pins_in,   // CLK EN COMP
    output logic [9:0] pins_out   // WAKE MUTE TRIM0 to TRIM5 CAL_ERR READY
);

    logic [5:0] trim;

    giro_cal calibration (
        .CLK     (pins_in[2]),
        .EN      (pins_in[1]),
        .COMP    (pins_in[0]),
        .WAKE    (pins_out[9]),
        .MUTE    (pins_out[8]),
        .TRIM    (trim),
        .CAL_ERR (pins_out[1]),
        .READY   (pins_out[0])
    );

    assign pins_out[7:2] = {trim[0], trim[1], trim[2], trim[3], trim[4], trim[5]};

endmodule
