`timescale 1ns / 1ps

// Behavioural reference of one pixel's counter, compared with quaspad_counter on every clk cycle
module counter_reference #(
    parameter int SETTLE_CYCLES = 3
) (
    input  logic clk,
    input  logic reset_n,
    input  logic out,
    input  logic enable,
    input  logic trim_shift,
    input  logic trim_in,
    input  logic count_shift,
    input  logic count_in,
    output logic dt0,
    output logic dt1,
    output logic dt2,
    output logic th0,
    output logic th1,
    output logic trim_out,
    output logic count_out
);

    localparam int FULL = 4095;

    // cycles_stopped is -1 while counting and stops at SETTLE_CYCLES + 2
    int         cycles_stopped;
    bit         accepted;
    int         count;
    bit [11:0]  sampled;
    bit [4:0]   trims;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycles_stopped <= SETTLE_CYCLES + 2;
            sampled <= 0;
            trims <= 0;
        end else begin
            if (cycles_stopped < 0) begin
                if (!enable)
                    cycles_stopped <= 0;
            end else if (cycles_stopped < SETTLE_CYCLES + 2) begin
                cycles_stopped <= cycles_stopped + 1;
            end else if (enable) begin
                cycles_stopped <= -1;
            end

            if (cycles_stopped == SETTLE_CYCLES - 1)
                sampled <= count[11:0];
            else if (count_shift)
                sampled <= {sampled[10:0], count_in};

            if (trim_shift)
                trims <= {trim_in, trims[4:1]};
        end
    end

    // An avalanche is taken when out rises during counting, and counted when out falls.
    always @(posedge out or negedge reset_n) begin
        if (!reset_n)
            accepted <= 0;
        else
            accepted <= cycles_stopped < 0;
    end

    always @(negedge out or negedge reset_n) begin
        if (!reset_n)
            count <= 0;
        else if (accepted && count < FULL)
            count <= count + 1;
    end

    // clear, one cycle after the sample
    always @(posedge clk) begin
        if (reset_n && cycles_stopped == SETTLE_CYCLES) begin
            count <= 0;
            accepted <= 0;
        end
    end

    assign {th1, th0, dt2, dt1, dt0} = trims;
    assign trim_out = trims[0];
    assign count_out = sampled[11];

endmodule
