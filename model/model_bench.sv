// Testbench that runs the fitted channel model as the channel benches run the transistors.
`timescale 1ns/1ps

module model_bench;

    // The fitted parameters come in through -P at compile time, in the order of woomet_model.
    parameter int  WINDOW = 256;
    parameter real R0 = 20.0e3, TC = 1.5e-3, TEMPERATURE = 27.0, VDD = 1.8;
    parameter real V_SENSE = 1.6, V_REFERENCE = 1.6, R_IN = 0.0, R_SELECT = 0.0;
    parameter real COPY_GAIN = 1.0, FLIP = 1.0;
    parameter real R_ZERO_SENSE = 20.0e3, R_ZERO_REFERENCE = 20.0e3;
    parameter real R_CROSS_SENSE = 20.0e3, R_CROSS_REFERENCE = 20.0e3;
    parameter real R_GAIN_SENSE = 20.8e3, R_GAIN_REFERENCE = 20.0e3;
    parameter real SINK_RATIO = 1.0, SOURCE_RATIO = 1.0, G_SINK = 0.0, G_SOURCE = 0.0, G_OUT = 0.0;
    parameter real C_INT = 5.0e-12, Q_TRANSITION = 0.0, V_THRESHOLD = 0.9, V_RESET = 0.9;
    parameter real PERIOD = 1.0e-6;
    parameter real NOISE_WHITE = 0.0, NOISE_FLICKER = 0.0;
    parameter int  SEED = 1;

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

    initial begin
        string run;
        int count;
        real level;
        if (!$value$plusargs("run=%s", run)) run = "segment";
        if ($value$plusargs("x=%f", level)) x = level;
        if (run == "segment")
            segment();
        else if (run == "procedure") begin
            if (!$value$plusargs("readings=%d", count)) count = 0;
            procedure(count);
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
