`timescale 1ns / 1ps

// Photon counter of one quaspad pixel, with its trim chain and its readout chain.
// The channel's out clocks a 12-bit saturating counter: one flip-flop takes the
// count enable on out's rising edge, and the counter steps on out's falling edge
// only when that flip-flop is set, so all twelve bits act on one settled value.
// The readout clock clk shifts the trims, and once counting is disabled it waits
// SETTLE_CYCLES, samples the frozen count into the readout chain and pulses the
// counter's asynchronous clear.
//
// An avalanche whose rising edge came just before the disable still steps the
// counter when out falls, at most one dead time later. The longest dead time is
// 52 ns, so with clk at 20 ns we wait three cycles (60 ns) from the clk edge
// that drops the enable before sampling, which leaves 8 ns for the enable
// flip-flop's and the counter's clock-to-output delays. A faster clk needs a
// larger SETTLE_CYCLES.
module quaspad_counter #(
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

    localparam int IDLE = SETTLE_CYCLES + 2;
    localparam int SETTLE_WIDTH = $clog2(IDLE + 1);

    logic        counting;
    logic [SETTLE_WIDTH-1:0] settle;
    logic        clear;
    logic        counter_clear;
    logic        enable_out;
    logic [11:0] count;
    logic [11:0] readout;
    logic [4:0]  trim;

    // frame sequence
    // settle counts clk cycles since counting stopped and rests at IDLE.
    // Counting may start again only from IDLE, so the clear is always
    // released one cycle before the enable rises.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            counting <= 1'b0;
            settle   <= SETTLE_WIDTH'(IDLE);
            clear    <= 1'b0;
        end else begin
            if (counting) begin
                if (!enable) begin
                    counting <= 1'b0;
                    settle   <= '0;
                end
            end else if (settle != SETTLE_WIDTH'(IDLE)) begin
                settle <= settle + 1'b1;
            end else if (enable) begin
                counting <= 1'b1;
            end
            clear <= !counting && settle == SETTLE_WIDTH'(SETTLE_CYCLES);
        end
    end

    assign counter_clear = clear || !reset_n;

    // count domain
    always_ff @(posedge out or posedge counter_clear) begin
        if (counter_clear)
            enable_out <= 1'b0;
        else
            enable_out <= counting;
    end

    always_ff @(negedge out or posedge counter_clear) begin
        if (counter_clear)
            count <= '0;
        else if (enable_out && count != 12'hfff)
            count <= count + 12'd1;
    end

    // readout chain, MSB first
    // The count is taken across domains here on purpose: it has been frozen
    // for SETTLE_CYCLES when it is sampled.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            readout <= '0;
        else if (!counting && settle == SETTLE_WIDTH'(SETTLE_CYCLES - 1))
            readout <= count;
        else if (count_shift)
            readout <= {readout[10:0], count_in};
    end

    assign count_out = readout[11];

    // trim chain, dt0 first
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            trim <= '0;
        else if (trim_shift)
            trim <= {trim_in, trim[4:1]};
    end

    assign {th1, th0, dt2, dt1, dt0} = trim;
    assign trim_out = trim[0];

endmodule
