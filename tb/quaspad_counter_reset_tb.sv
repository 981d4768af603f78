`timescale 1ps / 1ps

// Reset test: every output must be known from the reset on
module quaspad_counter_reset_tb;

    localparam longint PERIOD = 20000;

    logic clk = 0;
    logic reset_n = 1;
    logic out = 0;
    logic enable = 0;
    logic trim_shift = 0;
    logic trim_in = 0;
    logic count_shift = 0;
    logic count_in = 0;
    logic dt0, dt1, dt2, th0, th1, trim_out, count_out;
    wire [6:0] outputs = {dt0, dt1, dt2, th0, th1, trim_out, count_out};

    int unknowns = 0;
    bit watching = 0;

    always #(PERIOD / 2) clk = ~clk;

    quaspad_counter counter (
        .clk(clk), .reset_n(reset_n), .out(out), .enable(enable),
        .trim_shift(trim_shift), .trim_in(trim_in), .count_shift(count_shift), .count_in(count_in),
        .dt0(dt0), .dt1(dt1), .dt2(dt2), .th0(th0), .th1(th1),
        .trim_out(trim_out), .count_out(count_out));

    // x or z on any output, counted once for each output and clk cycle
    always @(negedge clk) begin
        if (watching) begin
            for (int index = 0; index < 7; index++)
                if ($isunknown(outputs[index])) begin
                    unknowns++;
                    if (unknowns <= 10)
                        $display("unknown output %0d at %0t ps", index, $time);
                end
        end
    end

    task automatic avalanche(input longint high);
        out = 1'b1;
        #(high);
        out = 1'b0;
    endtask

    initial begin
        // Every flip-flop starts unknown; the reset is asserted as an edge
        // with both clocks running and counting disabled.
        #(PERIOD / 4);
        reset_n = 1'b0;
        #(1);
        watching = 1'b1;
        avalanche(40000);
        repeat (3) @(negedge clk);
        reset_n = 1'b1;

        // avalanches while disabled, then a frame of two, sampled and shifted out
        repeat (2) begin
            #(7000);
            avalanche(35000);
        end
        @(negedge clk);
        enable = 1'b1;
        repeat (2) begin
            #(13000);
            avalanche(35000);
        end
        repeat (2) @(negedge clk);
        enable = 1'b0;
        repeat (6) @(negedge clk);
        count_shift = 1'b1;
        repeat (13) @(negedge clk);
        count_shift = 1'b0;

        // a trim load
        trim_shift = 1'b1;
        trim_in = 1'b1;
        repeat (6) @(negedge clk);
        trim_shift = 1'b0;
        repeat (2) @(negedge clk);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
