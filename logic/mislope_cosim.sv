// Vector wrapper for d_cosim

`timescale 1ns / 1ps

// d_cosim hands the first bridge of each vector to the highest bit
module mislope_cosim (
    input  logic [11:0] inputs,
    output logic [23:0] outputs
);

    mislope_logic logic_core (
        .clk          (inputs[11]),
        .rst_n        (inputs[10]),
        .frame        (inputs[9]),
        .gate         (inputs[8]),
        .convert      (inputs[7]),
        .comp         (inputs[6]),
        .trim_load    (inputs[5]),
        .trim_data    (inputs[4:0]),
        .clear        (outputs[23]),
        .reset        (outputs[22]),
        .reset_fine   (outputs[21]),
        .connect      (outputs[20]),
        .connect_fine (outputs[19]),
        .sample_rst   (outputs[18]),
        .sample_sig   (outputs[17]),
        .precharge    (outputs[16]),
        .ramp_run     (outputs[15]),
        .trim         (outputs[14:10]),
        .code         (outputs[9:2]),
        .underflow    (outputs[1]),
        .ready        (outputs[0])
    );

endmodule
