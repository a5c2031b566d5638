// Plain-port top over the signed-port RTL, for OpenSTA's Verilog reader.
module window_counter (
    input         clk,
    input         rst,
    input         bitstream,
    input         test_zero,
    input         test_gain,
    output [14:0] code,
    output        valid,
    output        swap
);

    window_counter_signed counter (
        .clk(clk), .rst(rst), .bitstream(bitstream), .test_zero(test_zero), .test_gain(test_gain),
        .code(code), .valid(valid), .swap(swap)
    );

endmodule
