`timescale 1ns / 1ps

// quaspad_counter on one input and one output vector, for d_cosim in the counting bench
module quaspad_counter_cosim (
    input  logic [4:0] inputs,
    output logic [0:0] outputs
);

    logic clk, reset_n, out, enable, count_shift;

    // d_cosim lists its nodes MSB first
    assign {clk, reset_n, out, enable, count_shift} = inputs;

    // A 1 shifted in behind the count shows that the chain ran.
    quaspad_counter counter (
        .clk(clk), .reset_n(reset_n), .out(out), .enable(enable),
        .trim_shift(1'b0), .trim_in(1'b0), .count_shift(count_shift), .count_in(1'b1),
        .dt0(), .dt1(), .dt2(), .th0(), .th1(), .trim_out(),
        .count_out(outputs[0]));

endmodule
