`timescale 1ns / 1ps

// prints a figure, then stops with an error
module logic_fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
