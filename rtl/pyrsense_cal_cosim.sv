// ---------------------------------------------------------------------------
// pyrsense_cal_cosim.sv   one-vector wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module pyrsense_cal_cosim (
    input  logic [5:0]  inputs,
    output logic [10:0] outputs
);

    pyrsense_cal cal_logic (
        .clk    (inputs[5]),
        .cmp    (inputs[4]),
        .supok  (inputs[3]),
        .shpok  (inputs[2]),
        .biasok (inputs[1]),
        .refok  (inputs[0]),
        .trim   (outputs[10:5]),
        .shift  (outputs[4]),
        .cal    (outputs[3]),
        .strb   (outputs[2]),
        .strbs  (outputs[1]),
        .done   (outputs[0])
    );

endmodule
