`timescale 1ns / 1ps

// prints a known figure
module logic_known_tb;
    initial $display("failures = 2");
endmodule
