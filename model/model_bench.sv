// Testbench that runs the fitted channel model as the channel benches run the transistors.
`timescale 1ns/1ps

module model_bench;

    // The fitted parameters come in through -P at compile time. They default to UNSET, which the
    // run refuses, because an ideal default would let a renamed key through at its ideal value.
    localparam real UNSET = -1.0e300;

    parameter int  WINDOW = 256;
    parameter real R0 = 20.0e3, TC = 1.5e-3, PERIOD = 1.0e-6;    // bench values, not fitted
    parameter int  SEED = 1;

    parameter real TEMPERATURE = UNSET, VDD = UNSET;
    parameter real V_SENSE = UNSET, V_REFERENCE = UNSET, R_IN = UNSET, R_SELECT = UNSET;
    parameter real COPY_GAIN = UNSET, FLIP = UNSET;
    parameter real R_ZERO_SENSE = UNSET, R_ZERO_REFERENCE = UNSET;
    parameter real R_CROSS_SENSE = UNSET, R_CROSS_REFERENCE = UNSET;
    parameter real R_GAIN_SENSE = UNSET, R_GAIN_REFERENCE = UNSET;
    parameter real SINK_RATIO = UNSET, SOURCE_RATIO = UNSET;
    parameter real G_SINK = UNSET, G_SOURCE = UNSET, G_OUT = UNSET;
    parameter real C_INT = UNSET, Q_TRANSITION = UNSET, V_THRESHOLD = UNSET, V_RESET = UNSET;
    parameter real NOISE_WHITE = UNSET, NOISE_FLICKER = UNSET;

    localparam real HALF_NS = PERIOD * 0.5e9;

    logic clk = 1'b0, rst = 1'b1, test_zero = 1'b0, test_gain = 1'b0;
    real x = 0.0;
    logic bitstream, valid;
    logic signed [14:0] code;
    real vint;

    woomet_model #(
        .WINDOW(WINDOW), .R0(R0), .TC(TC), .TEMPERATURE(TEMPERATURE), .VDD(VDD),
        .V_SENSE(V_SENSE), .V_REFERENCE(V_REFERENCE), .R_IN(R_IN), .R_SELECT(R_SELECT),
        .COPY_GAIN(COPY_GAIN), .FLIP(FLIP),
        .R_ZERO_SENSE(R_ZERO_SENSE), .R_ZERO_REFERENCE(R_ZERO_REFERENCE),
        .R_CROSS_SENSE(R_CROSS_SENSE), .R_CROSS_REFERENCE(R_CROSS_REFERENCE),
        .R_GAIN_SENSE(R_GAIN_SENSE), .R_GAIN_REFERENCE(R_GAIN_REFERENCE),
        .SINK_RATIO(SINK_RATIO), .SOURCE_RATIO(SOURCE_RATIO),
        .G_SINK(G_SINK), .G_SOURCE(G_SOURCE), .G_OUT(G_OUT),
        .C_INT(C_INT), .Q_TRANSITION(Q_TRANSITION), .V_THRESHOLD(V_THRESHOLD), .V_RESET(V_RESET),
        .PERIOD(PERIOD), .NOISE_WHITE(NOISE_WHITE), .NOISE_FLICKER(NOISE_FLICKER), .SEED(SEED)
    ) channel (.*);

    always #(HALF_NS) clk = ~clk;

    // RESET
    // RST spans four rises and falls 50 ns after the last, as in the transistor benches.
    task automatic reset_channel();
        rst = 1'b1;
        repeat (4) @(posedge clk);
        #50 rst = 1'b0;
    endtask

    task automatic wait_valid(output logic signed [14:0] value);
        @(posedge valid);
        value = code;
        @(negedge clk);
    endtask

    // SEGMENT FROM RESET
    // The density is the count plus the integrator residue over the packet, with the packet
    // taken from the INT steps of sink and source cycles, as the transistor benches take it.
    task automatic segment();
        real v_start, v_last, sink_sum, source_sum, packet;
        int  sinks, sources, ones;
        logic bit_used;
        reset_channel();
        @(negedge clk);    // the release rise has passed, INT sits at VRST
        v_start  = vint;
        v_last   = vint;
        bit_used = bitstream;
        sink_sum = 0.0; source_sum = 0.0; sinks = 0; sources = 0; ones = 0;
        for (int k = 0; k < WINDOW; k++) begin
            @(negedge clk);
            if (bit_used) begin
                sink_sum += vint - v_last; sinks++; ones++;
            end else begin
                source_sum += vint - v_last; sources++;
            end
            v_last   = vint;
            bit_used = bitstream;
        end
        if (!valid) begin
            $display("error: no VALID at the end of the window");
            $fatal(1);
        end
        if (code != 2 * ones - WINDOW) begin
            $display("error: the counter's code %0d disagrees with the %0d of the bitstream",
                     code, 2 * ones - WINDOW);
            $fatal(1);
        end
        if (sinks == 0 || sources == 0) begin
            $display("error: every cycle took one DAC half");
            $fatal(1);
        end
        packet = 0.5 * (source_sum / sources - sink_sum / sinks);
        $display("segment x=%.6f code=%0d start=%.9f end=%.9f packet=%.9f density=%.9f",
                 x, code, v_start, v_last, packet,
                 real'(code) / WINDOW + (v_last - v_start) / (WINDOW * packet));
    endtask

    // TEST PROCEDURE
    // A TEST change restarts the window and withholds VALID for one window, so the first VALID
    // after it counts a whole window in the new mode. A change of x comes at a window end.
    task automatic set_mode(input logic zero, input logic gain, output logic signed [14:0] value);
        test_zero = zero;
        test_gain = gain;
        wait_valid(value);
    endtask

    task automatic procedure(input int readings);
        logic signed [14:0] straight, crossed, gain, reading;
        real level;
        reset_channel();
        set_mode(1'b1, 1'b0, straight);
        set_mode(1'b1, 1'b1, crossed);
        set_mode(1'b0, 1'b1, gain);
        $display("stored straight=%0d crossed=%0d gain=%0d", straight, crossed, gain);
        for (int k = 0; k < readings; k++) begin
            if (!$value$plusargs($sformatf("x%0d=%%f", k), level)) begin
                $display("error: no +x%0d", k);
                $fatal(1);
            end
            x = level;
            if (k == 0)
                set_mode(1'b0, 1'b0, reading);
            else begin
                wait_valid(reading);    // the window that held the change
                wait_valid(reading);
            end
            $display("reading x=%.6f code=%0d", x, reading);
        end
    endtask

    // RAMP OF x
    // x steps at each window end and the loop runs on, as under a slowly moving sensor. The leak
    // forgets a step within about a thousand cycles, so no window is dropped between points, only
    // the first one from reset.
    task automatic ramp(input real from, input real step, input int points);
        logic signed [14:0] value;
        x = from;
        reset_channel();
        wait_valid(value);
        for (int k = 0; k < points; k++) begin
            x = from + k * step;
            wait_valid(value);
            $display("window x=%.9f code=%0d", x, value);
        end
    endtask

    // LONG RECORD OF WINDOWS
    task automatic record(input int windows);
        logic signed [14:0] value;
        reset_channel();
        wait_valid(value);    // the first window starts from reset
        for (int k = 0; k < windows; k++) begin
            wait_valid(value);
            $display("window x=%.6f code=%0d", x, value);
        end
    endtask

    // FITTED PARAMETERS GIVEN
    int unset = 0;

    task automatic require(input string name, input real value);
        if (value == UNSET) begin
            $display("error: parameter %s not given", name);
            unset++;
        end
    endtask

    task automatic check_parameters();
        require("TEMPERATURE", TEMPERATURE);
        require("VDD", VDD);
        require("V_SENSE", V_SENSE);
        require("V_REFERENCE", V_REFERENCE);
        require("R_IN", R_IN);
        require("R_SELECT", R_SELECT);
        require("COPY_GAIN", COPY_GAIN);
        require("FLIP", FLIP);
        require("R_ZERO_SENSE", R_ZERO_SENSE);
        require("R_ZERO_REFERENCE", R_ZERO_REFERENCE);
        require("R_CROSS_SENSE", R_CROSS_SENSE);
        require("R_CROSS_REFERENCE", R_CROSS_REFERENCE);
        require("R_GAIN_SENSE", R_GAIN_SENSE);
        require("R_GAIN_REFERENCE", R_GAIN_REFERENCE);
        require("SINK_RATIO", SINK_RATIO);
        require("SOURCE_RATIO", SOURCE_RATIO);
        require("G_SINK", G_SINK);
        require("G_SOURCE", G_SOURCE);
        require("G_OUT", G_OUT);
        require("C_INT", C_INT);
        require("Q_TRANSITION", Q_TRANSITION);
        require("V_THRESHOLD", V_THRESHOLD);
        require("V_RESET", V_RESET);
        require("NOISE_WHITE", NOISE_WHITE);
        require("NOISE_FLICKER", NOISE_FLICKER);
        if (unset != 0)
            $fatal(1, "%0d fitted parameters not given", unset);
    endtask

    initial begin
        string run;
        int count;
        real level, step;
        check_parameters();
        if (!$value$plusargs("run=%s", run)) run = "segment";
        if ($value$plusargs("x=%f", level)) x = level;
        if (run == "segment")
            segment();
        else if (run == "procedure") begin
            if (!$value$plusargs("readings=%d", count)) count = 0;
            procedure(count);
        end else if (run == "ramp") begin
            if (!$value$plusargs("x=%f", level) || !$value$plusargs("step=%f", step)
                || !$value$plusargs("points=%d", count)) begin
                $display("error: a ramp needs +x, +step and +points");
                $fatal(1);
            end
            ramp(level, step, count);
        end else if (run == "record") begin
            if (!$value$plusargs("windows=%d", count)) count = 1;
            record(count);
        end else begin
            $display("error: unknown run %s", run);
            $fatal(1);
        end
        $display("done");
        $finish;
    end

endmodule
