`timescale 1ns / 1ps

// does not compile
module logic_broken_tb;
    initial $display("failures = 0")
endmodule
