// Self-checking testbench of the window counter, alone and inside the channel model.
`timescale 1ns/1ps

// RTL CASES OF ONE WINDOW LENGTH
module counter_case #(
    parameter int WINDOW = 64,
    parameter int SEED = 1,
    parameter int RANDOM_WINDOWS = 12
);

    localparam real PERIOD = 1000.0;
    localparam int  SYNC_RISES = 2;  // from the first sample of a TEST change to the restart
    localparam int  REPORTED = 12;

    typedef enum int {RANDOM, ONES, ZEROS, ALTERNATE, QUARTER} source_t;

    logic clk = 1'b0;
    bit   done = 1'b0;

    // Each case runs on its own clock, which stops when the case is done.
    initial
        while (!done)
            #(PERIOD / 2) clk = ~clk;

    logic               rst = 1'b0;
    logic               bitstream = 1'b0;
    logic               test_zero = 1'b0;
    logic               test_gain = 1'b0;
    logic signed [14:0] code;
    logic               valid;
    logic               swap;

    window_counter #(.WINDOW(WINDOW)) dut (
        .clk(clk), .rst(rst), .bitstream(bitstream), .test_zero(test_zero), .test_gain(test_gain),
        .code(code), .valid(valid), .swap(swap)
    );

    int      failures = 0;
    string   scenario = "start";
    int      rises = 0;
    int      seed = SEED;
    source_t source = RANDOM;
    int      density = 128;  // ones in 256 for the random source
    int      valid_rises[$];

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("counter failure: window %0d, %s, rise %0d: %s", WINDOW, scenario, rises, message);
        else if (failures == REPORTED + 1)
            $display("counter failure: window %0d, further failures not listed", WINDOW);
    endtask

    // REFERENCE
    // Pins pass two synchroniser stages, so a change first sampled at rise j restarts the
    // window at rise j + 2 and that rise's sample is dropped.
    logic [1:0] pins_seen [1:SYNC_RISES+1];
    int         position = 0;
    int         total = 0;
    bit         withheld = 1'b0;
    int         expected_code = 0;
    bit         expected_valid = 1'b0;
    bit         expected_swap = 1'b0;
    bit         restart;
    bit         window_done = 1'b0;       // a whole window ended at this rise
    bit         window_restarted = 1'b0;  // RST or a TEST change started a window at this rise

    int samples [0:WINDOW-1];
    int sample_next = 0;
    int window_sum = 0;

    task automatic clear_reference;
        position = 0;
        total = 0;
        withheld = 1'b0;
        expected_code = 0;
        expected_valid = 1'b0;
        expected_swap = 1'b0;
    endtask

    always @(posedge rst) clear_reference();

    always @(posedge clk) begin
        rises = rises + 1;
        restart = (pins_seen[SYNC_RISES] != pins_seen[SYNC_RISES+1]);
        for (int stage = SYNC_RISES + 1; stage > 1; stage--)
            pins_seen[stage] = pins_seen[stage-1];
        pins_seen[1] = {test_gain, test_zero};
        window_done = 1'b0;
        window_restarted = 1'b0;

        if (rst) begin
            clear_reference();
            window_restarted = 1'b1;
        end else begin
            window_sum = window_sum + (bitstream ? 1 : -1) - samples[sample_next];
            samples[sample_next] = bitstream ? 1 : -1;
            sample_next = (sample_next + 1) % WINDOW;

            expected_valid = 1'b0;
            if (restart) begin
                position = 0;
                total = 0;
                withheld = 1'b1;
                window_restarted = 1'b1;
            end else begin
                total = total + (bitstream ? 1 : -1);
                position = position + 1;
                if (position == WINDOW) begin
                    if (!withheld) begin
                        expected_code = total;
                        expected_valid = 1'b1;
                    end
                    withheld = 1'b0;
                    position = 0;
                    total = 0;
                    window_done = 1'b1;
                end
            end
        end

        // Samples 0 to WINDOW/2 - 1 end the low phase.
        expected_swap = (position >= WINDOW / 2);
    end

    // MONITOR
    // Outputs are compared a quarter period after each rise, clear of the drive at the fall
    // and of the asynchronous reset pulses.
    bit checking = 1'b0;  // from the first RST on
    bit valid_before = 1'b0;
    bit code_wrong = 1'b0;  // a wrong code is counted once until it is right again

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (checking) begin
            if (code !== 15'(expected_code) && !code_wrong)
                fail($sformatf("code %0d, expected %0d", code, expected_code));
            code_wrong = (code !== 15'(expected_code));
            if (valid !== expected_valid)
                fail($sformatf("valid %b, expected %b", valid, expected_valid));
            if (valid === 1'b1) begin
                valid_rises.push_back(rises);
                if (code !== 15'(window_sum))
                    fail($sformatf("code %0d at valid, last %0d samples sum to %0d", code, WINDOW,
                                   window_sum));
                if (valid_before && WINDOW > 1)
                    fail("valid held for two cycles");
            end
            valid_before = (valid === 1'b1);
        end
    end

    // SWAP moves on the CLK fall, so it is compared three quarters of a period after each rise.
    always @(posedge clk) begin
        #(3 * PERIOD / 4);
        if (checking && swap !== expected_swap)
            fail($sformatf("swap %b, expected %b", swap, expected_swap));
    end

    // SWAP PHASES
    // Every whole window, from the fall after the rise that starts it to the fall after the rise
    // that starts the next, must hold WINDOW/2 CLK periods of each phase. RST between rises aborts
    // the window it falls in.
    int      low_periods = 0;
    int      high_periods = 0;
    bit      phases_counted = 1'b0;  // since a window start
    realtime last_fall_time = 0.0;
    logic    swap_seen[$];           // SWAP after each fall, from rise 1 on

    always @(negedge clk)
        last_fall_time = $realtime;

    always @(posedge clk) begin
        #(3 * PERIOD / 4);
        if (checking) begin
            if (window_done && phases_counted && (low_periods != WINDOW / 2 || high_periods != WINDOW / 2))
                fail($sformatf("window of %0d low and %0d high periods", low_periods, high_periods));
            if (window_done || window_restarted) begin
                low_periods = 0;
                high_periods = 0;
                phases_counted = 1'b1;
            end
            if (swap === 1'b1)
                high_periods++;
            else
                low_periods++;
        end
        swap_seen.push_back(swap);
    end

    always @(posedge rst) begin
        phases_counted = 1'b0;
        #1;
        if (checking && swap !== 1'b0)
            fail($sformatf("swap %b after RST rose", swap));
    end

    // Only RST may move SWAP between falls, and only low.
    always @(swap)
        if (checking && $realtime != last_fall_time && !(rst === 1'b1 && swap === 1'b0))
            fail($sformatf("swap went %b between falls", swap));

    // STIMULUS
    function automatic logic next_bit();
        case (source)
            ONES:      return 1'b1;
            ZEROS:     return 1'b0;
            ALTERNATE: return (position % 2) == 0;
            QUARTER:   return position < WINDOW / 4;
            default:   return ($unsigned($random(seed)) % 256) < density;
        endcase
    endfunction

    task automatic step(input int count = 1);
        repeat (count) begin
            @(negedge clk);
            bitstream = next_bit();
            @(posedge clk);
        end
        #1;
    endtask

    // Runs to the fall after which the next rise takes sample `index` of the window.
    task automatic step_to(input int index);
        while (position != index)
            step();
    endtask

    // Returns the rise at which the new pins are first sampled.
    task automatic change(input logic [1:0] pins, output int first_rise);
        @(negedge clk);
        first_rise = rises + 1;
        {test_gain, test_zero} = pins;
        bitstream = next_bit();
        @(posedge clk);
        #1;
    endtask

    task automatic toggle_zero(output int first_rise);
        change({test_gain, ~test_zero}, first_rise);
    endtask

    task automatic toggle_gain(output int first_rise);
        change({~test_gain, test_zero}, first_rise);
    endtask

    // RST spans `count` rises; returns the last of them.
    task automatic reset(input int count, output int last_rise);
        @(negedge clk);
        rst = 1'b1;
        checking = 1'b1;
        repeat (count) @(posedge clk);
        #1;
        last_rise = rises;
        @(negedge clk);
        rst = 1'b0;
        bitstream = next_bit();
        @(posedge clk);
        #1;
    endtask

    // A pulse between two edges, with the outputs checked while it is high.
    task automatic pulse_reset(output int next_rise);
        @(negedge clk);
        bitstream = next_bit();
        #(PERIOD / 4);
        rst = 1'b1;
        #(PERIOD / 16);
        if (code !== 15'sd0 || valid !== 1'b0)
            fail($sformatf("code %0d, valid %b during an RST pulse", code, valid));
        if (swap !== 1'b0)
            fail($sformatf("swap %b during an RST pulse", swap));
        rst = 1'b0;
        next_rise = rises + 1;
        @(posedge clk);
        #1;
    endtask

    // CHECKS
    // The valids seen from rise `first` up to rise `at` must be exactly the one at `at`.
    task automatic expect_valid(input int first, input int at, input string what);
        int seen;
        int other;
        while (rises < at)
            step();
        step();
        seen = 0;
        other = 0;
        foreach (valid_rises[index]) begin
            if (valid_rises[index] == at)
                seen++;
            else if (valid_rises[index] >= first && valid_rises[index] < at)
                other++;
        end
        if (seen != 1)
            fail($sformatf("%s: no valid at rise %0d", what, at));
        if (other != 0)
            fail($sformatf("%s: %0d valid strobes between rises %0d and %0d", what, other, first, at - 1));
    endtask

    // SWAP must be low after the falls that follow rise `start` and the WINDOW/2 - 1 rises after it,
    // high after the
    // next WINDOW/2 rises, and low again once the next window starts.
    task automatic expect_phases(input int start, input string what);
        logic wanted;
        while (rises < start + WINDOW)
            step();
        step();
        for (int rise = start; rise <= start + WINDOW; rise++) begin
            wanted = (rise - start >= WINDOW / 2) && (rise - start < WINDOW);
            if (swap_seen[rise - 1] !== wanted) begin
                fail($sformatf("%s: swap %b after rise %0d, %0d rises into the window, expected %b",
                               what, swap_seen[rise - 1], rise, rise - start, wanted));
                break;
            end
        end
    endtask

    task automatic expect_pattern(input source_t pattern, input int expected, input string what);
        int window_end;
        step_to(0);
        source = pattern;
        window_end = rises + WINDOW;
        step(WINDOW);
        source = RANDOM;
        if (valid !== 1'b1 || code !== 15'(expected))
            fail($sformatf("%s: code %0d, valid %b at rise %0d, expected %0d", what, code, valid,
                           window_end, expected));
    endtask

    // PROGRAM
    int first;
    int second;
    int last;

    initial begin
        foreach (samples[index])
            samples[index] = 0;
        for (int stage = 1; stage <= SYNC_RISES + 1; stage++)
            pins_seen[stage] = 2'b00;

        scenario = "power-up reset";
        reset(4, last);
        expect_valid(last, last + WINDOW, "first window");
        expect_valid(last + WINDOW + 1, last + 2 * WINDOW, "second window");
        expect_valid(last + 2 * WINDOW + 1, last + 3 * WINDOW, "third window");
        expect_phases(last, "first window");
        expect_phases(last + 2 * WINDOW, "third window");

        scenario = "directed patterns";
        expect_pattern(ONES, WINDOW, "all ones");
        expect_pattern(ZEROS, -WINDOW, "all zeros");
        expect_pattern(ALTERNATE, (WINDOW % 2 == 0) ? 0 : 1, "alternating");
        expect_pattern(QUARTER, 2 * (WINDOW / 4) - WINDOW, "first quarter ones");
        density = 200;
        step(3 * WINDOW);
        density = 40;
        step(3 * WINDOW);
        density = 128;

        scenario = "RST mid-window";
        step_to(WINDOW / 2);
        reset(3, last);
        expect_valid(last - 2, last + WINDOW, "window after RST");
        expect_phases(last, "window after RST");

        scenario = "RST of one rise";
        step_to(WINDOW / 3);
        reset(1, last);
        expect_valid(last, last + WINDOW, "window after RST");
        expect_phases(last, "window after RST");

        scenario = "RST pulse between rises";
        step_to(WINDOW / 4);
        pulse_reset(first);
        expect_valid(first, first + WINDOW - 1, "window after RST pulse");
        expect_phases(first - 1, "window after RST pulse");

        scenario = "TEST_ZERO mid-window";
        step_to(WINDOW / 2);
        toggle_zero(first);
        expect_valid(first, first + SYNC_RISES + 2 * WINDOW, "window after the withheld one");
        expect_phases(first + SYNC_RISES, "restarted window");

        scenario = "TEST_GAIN mid-window";
        step_to(WINDOW / 2);
        toggle_gain(first);
        expect_valid(first, first + SYNC_RISES + 2 * WINDOW, "window after the withheld one");
        expect_phases(first + SYNC_RISES, "restarted window");

        scenario = "both TEST pins at once";
        step_to(WINDOW / 2);
        change(~{test_gain, test_zero}, first);
        expect_valid(first, first + SYNC_RISES + 2 * WINDOW, "window after the withheld one");
        expect_phases(first + SYNC_RISES, "restarted window");

        scenario = "TEST change restarting on the last sample";
        if (WINDOW > SYNC_RISES + 1) begin
            step_to(WINDOW - SYNC_RISES - 1);
            toggle_zero(first);
            expect_valid(first, first + SYNC_RISES + 2 * WINDOW, "window after the withheld one");
        end

        scenario = "TEST change sampled on the last rise";
        step_to(WINDOW - 1);
        toggle_gain(first);
        expect_valid(first, first, "window ending as the change is sampled");
        expect_valid(first + 1, first + SYNC_RISES + 2 * WINDOW, "window after the withheld one");
        expect_phases(first + SYNC_RISES, "restarted window");

        scenario = "TEST change sampled one rise before the last";
        if (WINDOW > 2) begin
            step_to(WINDOW - 2);
            toggle_zero(first);
            expect_valid(first, first + 1, "window ending before the restart");
            expect_valid(first + 2, first + SYNC_RISES + 2 * WINDOW, "window after the withheld one");
        end

        scenario = "TEST change on the first rise of a window";
        step_to(0);
        toggle_gain(first);
        expect_valid(first, first + SYNC_RISES + 2 * WINDOW, "window after the withheld one");
        expect_phases(first + SYNC_RISES, "restarted window");

        scenario = "two TEST changes in a row";
        step_to(WINDOW / 2);
        toggle_zero(first);
        toggle_gain(second);
        expect_valid(first, second + SYNC_RISES + 2 * WINDOW, "window after the second change");

        scenario = "TEST pin back after one rise";
        step_to(WINDOW / 2);
        toggle_zero(first);
        toggle_zero(second);
        expect_valid(first, second + SYNC_RISES + 2 * WINDOW, "window after the pin returned");

        scenario = "TEST change inside the withheld window";
        step_to(WINDOW / 2);
        toggle_gain(first);
        step(SYNC_RISES + 1 + WINDOW / 2);
        toggle_gain(second);
        expect_valid(first, second + SYNC_RISES + 2 * WINDOW, "window after the second change");

        scenario = "TEST change early in RST";
        step_to(WINDOW / 2);
        @(negedge clk);
        rst = 1'b1;
        toggle_zero(first);
        reset(6, last);
        expect_valid(first, last + WINDOW, "first window after RST, not withheld");

        scenario = "TEST change on the last rise of RST";
        step_to(WINDOW / 2);
        @(negedge clk);
        rst = 1'b1;
        step(3);
        toggle_gain(first);
        @(negedge clk);
        rst = 1'b0;
        bitstream = next_bit();
        @(posedge clk);
        #1;
        expect_valid(first, first + SYNC_RISES + 2 * WINDOW, "window after the withheld one");

        scenario = "TEST change, then RST";
        step_to(WINDOW / 2);
        toggle_zero(first);
        step(SYNC_RISES + 4);
        reset(3, last);
        expect_valid(first, last + WINDOW, "first window after RST, not withheld");
        expect_phases(last, "first window after RST");

        scenario = "random";
        for (int rise = 0; rise < RANDOM_WINDOWS * WINDOW; rise++) begin
            int draw;
            draw = $unsigned($random(seed)) % (64 * WINDOW);
            if (draw < 4)
                toggle_zero(first);
            else if (draw < 8)
                toggle_gain(first);
            else if (draw < 10)
                reset(1 + draw - 8, last);
            else if (draw < 11)
                pulse_reset(first);
            else
                step();
            if ($unsigned($random(seed)) % WINDOW == 0)
                density = $unsigned($random(seed)) % 257;
        end
        step(3 * WINDOW);

        done = 1'b1;
    end

endmodule

// MODEL-DRIVEN CASES
// The real-number channel with its own counter: its code against this bench's count of its
// bitstream, and its density against 8x/(1+x) within the 2 counts of 256 of the density rows.
module model_case #(
    parameter int WINDOW = 8192
);

    localparam real PERIOD = 1000.0;
    localparam int  SYNC_RISES = 2;
    localparam real TOLERANCE = 2.0 * WINDOW / 256.0;  // counts of this window
    localparam real GAIN_LAW = 8.0 / 26.0;             // 26:25 gain pair

    logic clk = 1'b0;
    bit   done = 1'b0;

    initial
        while (!done)
            #(PERIOD / 2) clk = ~clk;

    logic               rst = 1'b0;
    logic               test_zero = 1'b0;
    logic               test_gain = 1'b0;
    real                x = 0.0;
    logic               bitstream;
    logic signed [14:0] code;
    logic               valid;
    real                vint;

    woomet_model #(.WINDOW(WINDOW)) model (
        .clk(clk), .rst(rst), .test_zero(test_zero), .test_gain(test_gain), .x(x),
        .bitstream(bitstream), .code(code), .valid(valid), .vint(vint)
    );

    int    failures = 0;
    int    rises = 0;
    int    valid_rises[$];
    int    valid_codes[$];

    task automatic fail(input string message);
        failures++;
        $display("counter failure: model, window %0d, rise %0d: %s", WINDOW, rises, message);
    endtask

    // BENCH COUNT
    // The model's bit changes after each rise, so the value read at the rise is the one the
    // counter takes.
    int samples [0:WINDOW-1];
    int sample_next = 0;
    int window_sum = 0;

    always @(posedge clk) begin
        rises = rises + 1;
        if (!rst) begin
            window_sum = window_sum + (bitstream ? 1 : -1) - samples[sample_next];
            samples[sample_next] = bitstream ? 1 : -1;
            sample_next = (sample_next + 1) % WINDOW;
        end
        #(PERIOD / 4);
        if (valid === 1'b1) begin
            valid_rises.push_back(rises);
            valid_codes.push_back(code);
            if (code !== 15'(window_sum))
                fail($sformatf("code %0d at valid, bitstream sums to %0d", code, window_sum));
        end
    end

    // STIMULUS AND CHECKS
    task automatic step(input int count = 1);
        repeat (count) @(posedge clk);
        #1;
    endtask

    function automatic real sensor_law(input real dx);
        return 8.0 * dx / (1.0 + dx);
    endfunction

    // The valid at rise `at`, with none from rise `first` on before it, carries `law`.
    task automatic expect_reading(input int first, input int at, input real law, input string what);
        int seen;
        int reading;
        real error;
        while (rises <= at)
            step();
        seen = 0;
        foreach (valid_rises[index]) begin
            if (valid_rises[index] == at) begin
                seen++;
                reading = valid_codes[index];
            end else if (valid_rises[index] >= first && valid_rises[index] < at) begin
                fail($sformatf("%s: valid at rise %0d, before the expected rise %0d", what,
                               valid_rises[index], at));
            end
        end
        if (seen != 1) begin
            fail($sformatf("%s: no valid at rise %0d", what, at));
        end else begin
            error = reading - law * WINDOW;
            $display("counter model: window %0d, %s: code %0d, law %.1f", WINDOW, what, reading,
                     law * WINDOW);
            if (error > TOLERANCE || error < -TOLERANCE)
                fail($sformatf("%s: code %0d, law %.1f", what, reading, law * WINDOW));
        end
    endtask

    task automatic reading_from_reset(input real dx, input real law, input string what);
        int last;
        @(negedge clk);
        rst = 1'b1;
        x = dx;
        repeat (4) @(posedge clk);
        #1;
        last = rises;
        @(negedge clk);
        rst = 1'b0;
        expect_reading(last, last + WINDOW, law, what);
    endtask

    task automatic reading_after_change(input logic [1:0] pins, input real law, input string what);
        int first;
        step(WINDOW / 2);
        @(negedge clk);
        first = rises + 1;
        {test_gain, test_zero} = pins;
        expect_reading(first, first + SYNC_RISES + 2 * WINDOW, law, what);
    endtask

    initial begin
        foreach (samples[index])
            samples[index] = 0;

        reading_from_reset(-0.05, sensor_law(-0.05), "sensor at x = -5%");
        reading_from_reset(0.0, 0.0, "sensor at x = 0");
        reading_from_reset(0.05, sensor_law(0.05), "sensor at x = +5%");

        // Production order, each mode entered halfway through a window of the one before.
        reading_from_reset(-0.05, sensor_law(-0.05), "sensor at x = -5% before the test modes");
        reading_after_change(2'b01, 0.0, "zero pair after the sensor");
        reading_after_change(2'b11, 0.0, "zero pair crossed");
        reading_after_change(2'b10, GAIN_LAW, "gain pair");
        reading_after_change(2'b00, sensor_law(-0.05), "sensor at x = -5% after the gain pair");
        step(2);

        done = 1'b1;
    end

endmodule

// TOP
module counter_bench;

    localparam real PERIOD = 1000.0;
    localparam int  CYCLE_LIMIT = 2000000;

    counter_case #(.WINDOW(16),   .SEED(11), .RANDOM_WINDOWS(400)) window16   ();
    counter_case #(.WINDOW(64),   .SEED(12), .RANDOM_WINDOWS(120)) window64   ();
    counter_case #(.WINDOW(260),  .SEED(13), .RANDOM_WINDOWS(40))  window260  ();
    counter_case #(.WINDOW(1024), .SEED(14), .RANDOM_WINDOWS(16))  window1024 ();
    counter_case #(.WINDOW(8192), .SEED(15), .RANDOM_WINDOWS(6))   window8192 ();

    model_case #(.WINDOW(256))  model256  ();
    model_case #(.WINDOW(8192)) model8192 ();

    function automatic int failure_count();
        return window16.failures + window64.failures + window260.failures + window1024.failures +
               window8192.failures + model256.failures + model8192.failures;
    endfunction

    function automatic bit finished();
        return window16.done && window64.done && window260.done && window1024.done && window8192.done
               && model256.done && model8192.done;
    endfunction

    initial begin
        while (!finished() && $time < CYCLE_LIMIT * PERIOD)
            #(PERIOD);
        if (!finished()) begin
            $display("counter failure: bench not finished after %0d cycles", CYCLE_LIMIT);
            $display("failures = %0d", failure_count() + 1);
            $fatal(1, "bench did not finish");
        end
        $display("failures = %0d", failure_count());
        $finish;
    end

endmodule
