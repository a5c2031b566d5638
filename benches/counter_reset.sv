// Reset test of the window counter on its RTL and on a gate netlist.
`timescale 1ns/1ps

// ONE RESET SEQUENCE ON THE RTL AND ITS GATES
// Every register starts unknown. The gate netlist (window_counter_gates, Yosys with the enables
// unmapped into multiplexers) carries an unknown select through to the outputs, where the RTL's
// if statements would hide it.
module reset_case #(
    parameter string NAME = "power-up",
    parameter int    START = 0,  // RST from power-up (0), after free-running rises (1), as a pulse (2)
    parameter int    SEED = 1
) (
    input logic clk
);

    localparam int  WINDOW = 16;  // the window the gates are synthesised for
    localparam real PERIOD = 1000.0;
    localparam int  CHECKED_RISES = 12 * WINDOW;
    localparam int  REPORTED = 8;

    logic rst = 1'b0;
    logic bitstream = 1'b0;
    logic test_zero = 1'b0;
    logic test_gain = 1'b0;

    logic signed [14:0] code [0:1];
    logic               valid [0:1];
    logic               swap [0:1];
    string              view [0:1] = '{"RTL", "gates"};

    window_counter #(.WINDOW(WINDOW)) rtl (
        .clk(clk), .rst(rst), .bitstream(bitstream), .test_zero(test_zero), .test_gain(test_gain),
        .code(code[0]), .valid(valid[0]), .swap(swap[0])
    );

    window_counter_gates gates (
        .clk(clk), .rst(rst), .bitstream(bitstream), .test_zero(test_zero), .test_gain(test_gain),
        .code(code[1]), .valid(valid[1]), .swap(swap[1])
    );

    int unknown_outputs = 0;
    bit done = 1'b0;
    bit checking = 1'b0;
    bit seen [0:1][0:16];  // code bits 0 to 14, valid, swap
    int seed = SEED;
    int rises = 0;

    task automatic check(input string when);
        for (int dut = 0; dut < 2; dut++)
            for (int output_bit = 0; output_bit < 17; output_bit++) begin
                logic  value;
                string name;
                value = (output_bit < 15) ? code[dut][output_bit] : valid[dut];
                name = "valid";
                if (output_bit < 15)
                    name = $sformatf("code[%0d]", output_bit);
                if (output_bit == 16) begin
                    value = swap[dut];
                    name = "swap";
                end
                if ($isunknown(value) && !seen[dut][output_bit]) begin
                    seen[dut][output_bit] = 1'b1;
                    unknown_outputs++;
                    if (unknown_outputs <= REPORTED)
                        $display("counter_reset unknown: %s, %s, %s is %b %s", NAME, view[dut], name,
                                 value, when);
                end
            end
    endtask

    always @(posedge clk) begin
        rises++;
        #(PERIOD / 4);
        if (checking)
            check($sformatf("at rise %0d", rises));
    end

    initial begin
        foreach (seen[dut, output_bit])
            seen[dut][output_bit] = 1'b0;

        // RST spans three rises, the least that settles the TEST synchroniser.
        case (START)
            0: begin
                #1 rst = 1'b1;
                #1 checking = 1'b1;
                check("as RST rises");
                repeat (3) @(posedge clk);
                @(negedge clk) rst = 1'b0;
            end
            1: begin
                repeat (5) @(posedge clk);
                @(negedge clk) rst = 1'b1;
                #1 checking = 1'b1;
                check("as RST rises");
                repeat (3) @(posedge clk);
                @(negedge clk) rst = 1'b0;
            end
            default: begin
                repeat (5) @(posedge clk);
                @(negedge clk);
                #(PERIOD / 4) rst = 1'b1;
                #1 checking = 1'b1;
                check("during the RST pulse");
                #(PERIOD / 16) rst = 1'b0;
            end
        endcase

        // Windows after reset, with TEST changes among them.
        for (int rise = 0; rise < CHECKED_RISES; rise++) begin
            @(negedge clk);
            bitstream = $random(seed);
            if (rise == 3 * WINDOW + 5)
                test_zero = 1'b1;
            if (rise == 6 * WINDOW - 1)
                test_gain = 1'b1;
            if (rise == 6 * WINDOW)
                test_zero = 1'b0;
        end
        @(posedge clk);
        #(PERIOD / 2);
        done = 1'b1;
    end

endmodule

// TOP
module counter_reset;

    localparam real PERIOD = 1000.0;
    localparam int  CYCLE_LIMIT = 1000;

    logic clk = 1'b0;
    int   cycles = 0;

    always begin
        #(PERIOD / 2) clk = ~clk;
        if (clk)
            cycles++;
    end

    reset_case #(.NAME("RST from power-up"), .START(0), .SEED(21)) from_power_up (.clk(clk));
    reset_case #(.NAME("RST after free-running rises"), .START(1), .SEED(22)) after_rises (.clk(clk));
    reset_case #(.NAME("RST pulse between rises"), .START(2), .SEED(23)) pulse (.clk(clk));

    initial begin
        while (!(from_power_up.done && after_rises.done && pulse.done) && cycles < CYCLE_LIMIT)
            @(posedge clk);
        if (!(from_power_up.done && after_rises.done && pulse.done))
            $fatal(1, "reset test not finished after %0d cycles", CYCLE_LIMIT);
        $display("unknown_outputs = %0d",
                 from_power_up.unknown_outputs + after_rises.unknown_outputs + pulse.unknown_outputs);
        $finish;
    end

endmodule
