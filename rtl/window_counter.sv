// Up/down count of the modulator bitstream over a fixed window of clock cycles.
`timescale 1ns/1ps

module window_counter #(
    parameter int WINDOW = 8192
) (
    input  logic               clk,
    input  logic               rst,
    input  logic               bitstream,
    input  logic               test_zero,
    input  logic               test_gain,
    output logic signed [14:0] code,
    output logic               valid,
    output logic               swap
);

    localparam int INDEX_WIDTH = (WINDOW > 1) ? $clog2(WINDOW) : 1;

    // The two swap phases must tile every window.
    if (WINDOW < 2 || WINDOW % 2 != 0)
        $error("window_counter: WINDOW must be even and at least 2");

    logic [1:0] test_meta;
    logic [1:0] test_sync;
    logic [1:0] test_last;
    logic       test_change;

    logic [INDEX_WIDTH-1:0] index;  // samples taken in this window
    logic signed [14:0]     count;
    logic signed [14:0]     total;
    logic                   withhold;  // window restarted by a TEST change
    logic                   window_end;
    logic                   half_end;
    logic                   phase;     // swap phase, at CLK rises

    // TEST SYNCHRONISER
    // The chain has no reset, so it keeps tracking the pins while RST is high
    // and a mode set during reset starts no withheld window. RST must span
    // three CLK rises for the chain to settle.
    always_ff @(posedge clk) begin
        test_meta <= {test_gain, test_zero};
        test_sync <= test_meta;
        test_last <= test_sync;
    end

    assign test_change = (test_sync != test_last);

    // WINDOW COUNT
    assign total      = bitstream ? count + 15'sd1 : count - 15'sd1;
    assign window_end = (index == INDEX_WIDTH'(WINDOW - 1));

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            index    <= '0;
            count    <= '0;
            withhold <= 1'b0;
            code     <= '0;
            valid    <= 1'b0;
        end else if (test_change) begin
            index    <= '0;
            count    <= '0;
            withhold <= 1'b1;
            valid    <= 1'b0;
        end else if (window_end) begin
            index    <= '0;
            count    <= '0;
            withhold <= 1'b0;
            valid    <= ~withhold;
            if (!withhold)
                code <= total;
        end else begin
            index <= index + 1'b1;
            count <= total;
            valid <= 1'b0;
        end
    end

    // SWAP PHASE
    // The phase rises at the CLK rise that takes sample WINDOW/2 - 1 and falls at the rise that
    // takes the window's last sample or restarts the window, so every window holds WINDOW/2 CLK
    // periods of each phase. SWAP follows it at the next CLK fall: each swap puts some charge into
    // INT, and half a period away from the rise it settles before the comparator decides.
    assign half_end = (index == INDEX_WIDTH'(WINDOW / 2 - 1));

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            phase <= 1'b0;
        else if (test_change || window_end)
            phase <= 1'b0;
        else if (half_end)
            phase <= 1'b1;
    end

    always_ff @(negedge clk or posedge rst) begin
        if (rst)
            swap <= 1'b0;
        else
            swap <= phase;
    end

endmodule
