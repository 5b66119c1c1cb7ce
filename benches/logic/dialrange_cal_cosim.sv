`timescale 1ns / 1ps

module dialrange_cal_cosim (
    input  logic [4:0]  in,
    output logic [11:0] out
);

    dialrange_cal calibration (
        .rst_n(in[4]),
        .clk(in[3]),
        .osc(in[2]),
        .range(in[1:0]),
        .done(out[11]),
        .err(out[10]),
        .cal(out[9]),
        .rsel(out[8:5]),
        .trim(out[4:0])
    );

endmodule
