`timescale 1ps / 1ps

// Self-checking testbench: two chained pixels against their references
module quaspad_counter_tb;

    localparam longint PERIOD = 20000;
    localparam longint FIRST_EDGE = PERIOD / 2;
    localparam int SETTLE_CYCLES = 3;
    localparam int FULL = 4095;
    localparam int PIXELS = 2;
    localparam int RANDOM_FRAMES = 200;

    logic clk = 0;
    logic reset_n = 1;
    logic enable = 0;
    logic trim_shift = 0;
    logic trim_in = 0;
    logic count_shift = 0;
    logic count_in = 0;
    logic [PIXELS-1:0] out = '0;

    logic [PIXELS-1:0] dt0, dt1, dt2, th0, th1, trim_out, count_out;
    logic [PIXELS-1:0] model_dt0, model_dt1, model_dt2, model_th0, model_th1, model_trim_out, model_count_out;
    logic [PIXELS-1:0] chain_trim_in, chain_count_in, model_chain_trim_in, model_chain_count_in;

    typedef logic [PIXELS-1:0][11:0] pixel_counts;

    int failures = 0;
    int seed = 32'h5ad_0040;

    // rise times of every out pulse of the current frame
    longint rise_times [PIXELS][0:8191];
    int rise_count [PIXELS];

    // The next counting window opens at this clk edge at the earliest, because
    // the pixel returns to idle SETTLE_CYCLES + 3 edges after a disabling edge.
    longint idle_edge = 0;

    always #(PERIOD / 2) clk = ~clk;

    // two pixels, trim and count chains from pixel 0 to pixel 1
    assign chain_trim_in = {trim_out[0], trim_in};
    assign chain_count_in = {count_out[0], count_in};
    assign model_chain_trim_in = {model_trim_out[0], trim_in};
    assign model_chain_count_in = {model_count_out[0], count_in};

    for (genvar pixel = 0; pixel < PIXELS; pixel++) begin : pixels
        quaspad_counter #(.SETTLE_CYCLES(SETTLE_CYCLES)) counter (
            .clk(clk), .reset_n(reset_n), .out(out[pixel]), .enable(enable),
            .trim_shift(trim_shift), .trim_in(chain_trim_in[pixel]),
            .count_shift(count_shift), .count_in(chain_count_in[pixel]),
            .dt0(dt0[pixel]), .dt1(dt1[pixel]), .dt2(dt2[pixel]), .th0(th0[pixel]), .th1(th1[pixel]),
            .trim_out(trim_out[pixel]), .count_out(count_out[pixel]));

        counter_reference #(.SETTLE_CYCLES(SETTLE_CYCLES)) reference (
            .clk(clk), .reset_n(reset_n), .out(out[pixel]), .enable(enable),
            .trim_shift(trim_shift), .trim_in(model_chain_trim_in[pixel]),
            .count_shift(count_shift), .count_in(model_chain_count_in[pixel]),
            .dt0(model_dt0[pixel]), .dt1(model_dt1[pixel]), .dt2(model_dt2[pixel]),
            .th0(model_th0[pixel]), .th1(model_th1[pixel]),
            .trim_out(model_trim_out[pixel]), .count_out(model_count_out[pixel]));
    end

    // cycle by cycle against the references
    always @(negedge clk) begin
        if ({dt0, dt1, dt2, th0, th1, trim_out, count_out} !==
            {model_dt0, model_dt1, model_dt2, model_th0, model_th1, model_trim_out, model_count_out})
            fail($sformatf("outputs %b, reference %b",
                           {dt0, dt1, dt2, th0, th1, trim_out, count_out},
                           {model_dt0, model_dt1, model_dt2, model_th0, model_th1, model_trim_out, model_count_out}));
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, what);
    endtask

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // first clk rising edge after t
    function automatic longint edge_after(input longint t);
        return t < FIRST_EDGE ? FIRST_EDGE : FIRST_EDGE + ((t - FIRST_EDGE) / PERIOD + 1) * PERIOD;
    endfunction

    task automatic to_falling_edge;
        @(negedge clk);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic forget_pulses;
        for (int pixel = 0; pixel < PIXELS; pixel++)
            rise_count[pixel] = 0;
    endtask

    task automatic pulse(input int pixel, input longint rise, input longint high);
        if (rise > $time)
            #(rise - $time);
        out[pixel] = 1'b1;
        rise_times[pixel][rise_count[pixel]] = $time;
        rise_count[pixel]++;
        #(high);
        out[pixel] = 1'b0;
    endtask

    // An avalanche counts when out rises after the edge that opens the window
    // and no later than the edge that closes it, up to 4095.
    function automatic int planned(input int pixel, input longint window_open, input longint window_close);
        int count = 0;
        for (int index = 0; index < rise_count[pixel]; index++)
            if (rise_times[pixel][index] > window_open && rise_times[pixel][index] <= window_close)
                count++;
        return count > FULL ? FULL : count;
    endfunction

    // Random pulses at the channel's rates: out high for 20 to 52 ns, and a
    // new avalanche no sooner than 28 ns after the last one and never while busy.
    task automatic pulse_train(input int pixel, input longint first_rise, input longint last_rise, input int spacing);
        longint rise = first_rise;
        longint high;
        while (rise <= last_rise) begin
            high = 20000 + random_below(32001);
            pulse(pixel, rise, high);
            rise = $time + 1000 + random_below(spacing + 1);
            if (rise < $time - high + 28000)
                rise = $time - high + 28000;
        end
    endtask

    task automatic start_counting(output longint window_open);
        to_falling_edge();
        enable = 1'b1;
        window_open = edge_after($time);
        if (window_open < idle_edge)
            window_open = idle_edge;
    endtask

    task automatic stop_at(input longint window_close);
        #(window_close - PERIOD / 2 - $time);
        enable = 1'b0;
        idle_edge = window_close + (SETTLE_CYCLES + 3) * PERIOD;
    endtask

    // Shift both counts out of pixel 1 once they are sampled, MSB first, with a
    // marker behind them that must come through the whole chain.
    task automatic read_counts(input longint window_close, output pixel_counts counts);
        logic [11:0] marker;
        logic [11:0] word;
        marker = random_below(4096);
        to_falling_edge();
        while ($time < window_close + SETTLE_CYCLES * PERIOD)
            to_falling_edge();
        for (int word_index = 0; word_index <= PIXELS; word_index++) begin
            for (int bit_index = 11; bit_index >= 0; bit_index--) begin
                word[bit_index] = count_out[PIXELS - 1];
                count_in = marker[bit_index];
                count_shift = 1'b1;
                to_falling_edge();
            end
            if (word_index < PIXELS)
                counts[PIXELS - 1 - word_index] = word;
            else if (word !== marker)
                fail($sformatf("count chain passed %h for marker %h", word, marker));
        end
        count_shift = 1'b0;
        count_in = 1'b0;
    endtask

    task automatic check_counts(input string name, input longint window_close, input pixel_counts expected);
        pixel_counts counts;
        read_counts(window_close, counts);
        for (int pixel = 0; pixel < PIXELS; pixel++) begin
            if (counts[pixel] !== expected[pixel])
                fail($sformatf("%s: pixel %0d read %0d, expected %0d", name, pixel, counts[pixel], expected[pixel]));
        end
    endtask

    task automatic check_planned(input string name, input longint window_open, input longint window_close);
        pixel_counts expected;
        for (int pixel = 0; pixel < PIXELS; pixel++)
            expected[pixel] = planned(pixel, window_open, window_close);
        check_counts(name, window_close, expected);
    endtask

    // One frame of random pulses on both pixels, pulses starting before the
    // window opens and running on through the settling time and the clear.
    task automatic random_frame(input string name, input int length, input int spacing);
        longint window_open, window_close;
        forget_pulses();
        start_counting(window_open);
        window_close = window_open + length * PERIOD;
        fork
            pulse_train(0, $time - random_below(60000), window_close + 6 * PERIOD, spacing);
            pulse_train(1, $time + random_below(60000), window_close + 6 * PERIOD, spacing);
            stop_at(window_close);
        join
        check_planned(name, window_open, window_close);
    endtask

    // Three ordinary pulses on pixel 0 and one placed against the disabling
    // edge. Pixel 1 gets one pulse at the enabling edge, which must not count.
    task automatic edge_frame(input string name, input longint offset, input longint high, input int expected_first);
        longint window_open, window_close;
        pixel_counts expected;
        forget_pulses();
        start_counting(window_open);
        window_close = window_open + 12 * PERIOD;
        fork
            for (int index = 0; index < 3; index++)
                pulse(0, window_open + 5000 + index * 40000, 30000);
            pulse(0, window_close + offset, high);
            pulse(1, window_open, 30000);
            stop_at(window_close);
        join
        if (planned(0, window_open, window_close) != expected_first || planned(1, window_open, window_close) != 0)
            fail($sformatf("%s: the plan does not give %0d and 0 pulses", name, expected_first));
        expected = {12'd0, 12'(expected_first)};
        check_counts(name, window_close, expected);
    endtask

    function automatic logic [4:0] trim_code(input int pixel);
        return {th1[pixel], th0[pixel], dt2[pixel], dt1[pixel], dt0[pixel]};
    endfunction

    initial begin
        longint window_open, window_close, next_open, next_close;
        pixel_counts expected;
        pixel_counts counts;
        logic [4:0] codes [PIXELS];
        logic [4:0] passed;

        // reset, asserted as an edge after the start
        #(PERIOD / 4);
        reset_n = 1'b0;
        cycles(3);
        if ({dt0, dt1, dt2, th0, th1, trim_out, count_out} !== '0)
            fail("outputs not cleared by reset");
        reset_n = 1'b1;
        cycles(2);

        // trim load with the SPAD bias off: out idle, counting disabled, dt0 first
        codes = '{5'b10110, 5'b01011};
        for (int pixel = PIXELS - 1; pixel >= 0; pixel--) begin
            for (int bit_index = 0; bit_index < 5; bit_index++) begin
                trim_in = codes[pixel][bit_index];
                trim_shift = 1'b1;
                to_falling_edge();
            end
        end
        trim_shift = 1'b0;
        cycles(2);
        for (int pixel = 0; pixel < PIXELS; pixel++)
            if (trim_code(pixel) !== codes[pixel])
                fail($sformatf("trim load: pixel %0d holds %b, expected %b", pixel, trim_code(pixel), codes[pixel]));

        // the chain passes pixel 1's trims on to the next pixel, dt0 first
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            passed[bit_index] = trim_out[PIXELS - 1];
            trim_in = 1'b0;
            trim_shift = 1'b1;
            to_falling_edge();
        end
        trim_shift = 1'b0;
        if (passed !== codes[PIXELS - 1])
            fail($sformatf("trim chain passed %b, expected %b", passed, codes[PIXELS - 1]));
        if (trim_code(PIXELS - 1) !== codes[0])
            fail($sformatf("trim chain: pixel 1 holds %b, expected %b", trim_code(PIXELS - 1), codes[0]));

        // a counted frame, then a dark frame, which must read 0 after the clear
        random_frame("counted frame", 30, 20000);
        start_counting(window_open);
        window_close = window_open + 20 * PERIOD;
        stop_at(window_close);
        expected = '0;
        check_counts("dark frame", window_close, expected);

        // disable landing on out's rising edge: at the edge the enable is still set
        edge_frame("rise at the disabling edge", 0, 30000, 4);
        edge_frame("rise 1 ps before the disabling edge", -1, 30000, 4);
        edge_frame("rise 1 ps after the disabling edge", 1, 30000, 3);

        // disable inside the busy time, out falling as late as the longest dead time allows
        edge_frame("disable 30 ns into the busy time", -30000, 40000, 4);
        edge_frame("rise at the disabling edge, 52 ns busy", 0, 52000, 4);
        edge_frame("rise 1 ps before the disabling edge, 52 ns busy", -1, 52000, 4);
        edge_frame("rise during the settling time", 25000, 40000, 3);
        edge_frame("rise during the clear", (SETTLE_CYCLES + 1) * PERIOD - 2000, 40000, 3);

        // enable raised again one cycle after the disable: the next window
        // opens only after the sample and the clear, and the first frame's
        // counts are read while the second one runs
        forget_pulses();
        start_counting(window_open);
        window_close = window_open + 20 * PERIOD;
        next_open = window_close + (SETTLE_CYCLES + 3) * PERIOD;
        next_close = next_open + 50 * PERIOD;
        fork
            pulse_train(0, $time, next_close + 4 * PERIOD, 20000);
            pulse_train(1, $time + 7000, next_close + 4 * PERIOD, 20000);
            begin
                stop_at(window_close);
                #(PERIOD);
                enable = 1'b1;
                stop_at(next_close);
            end
            read_counts(window_close, counts);
        join
        for (int pixel = 0; pixel < PIXELS; pixel++) begin
            if (counts[pixel] !== planned(pixel, window_open, window_close))
                fail($sformatf("frame before an early enable: pixel %0d read %0d, expected %0d",
                               pixel, counts[pixel], planned(pixel, window_open, window_close)));
            if (planned(pixel, window_close, next_open) == 0)
                fail("early enable: no pulse landed while the pixel was settling");
        end
        check_planned("frame after an early enable", next_open, next_close);

        // saturation at 4095: pixel 0 gets exactly 4095 avalanches and pixel 1 4100
        forget_pulses();
        start_counting(window_open);
        window_close = window_open + 7600 * PERIOD;
        fork
            for (int index = 0; index < 4095; index++)
                pulse(0, window_open + 3000 + index * 36000, 30000);
            for (int index = 0; index < 4100; index++)
                pulse(1, window_open + 9000 + index * 35000, 30000);
            stop_at(window_close);
        join
        if (rise_count[0] != 4095 || rise_count[1] != 4100)
            fail("saturation: the plan missed its pulses");
        expected = {12'd4095, 12'd4095};
        check_counts("saturation", window_close, expected);

        // random frames from a fixed seed
        for (int frame = 0; frame < RANDOM_FRAMES; frame++)
            random_frame($sformatf("random frame %0d", frame), 1 + random_below(60), 4000 + random_below(120000));

        $display("failures = %0d", failures);
        $finish;
    end

    // time limit
    initial begin
        #(longint'(2_000_000_000));
        fail("time limit reached");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
