// Seeded noise current with a white floor and a 1/f part, one sample a clock period.
`timescale 1ns/1ps

module current_noise #(
    parameter real WHITE   = 0.0,     // A^2/Hz, one-sided
    parameter real FLICKER = 0.0,     // A^2, S(f) = WHITE + FLICKER/f
    parameter real PERIOD  = 1.0e-6,
    parameter int  SEED    = 1
) (
    input  logic clk,
    output real  current               // mean over the coming period
);

    // The 1/f part is a sum of first-order sections, one pole a decade from 0.1 Hz to 10 kHz.
    // A section with its pole at fc and a level of 2 ln(10) FLICKER/(pi fc) holds the same power
    // as FLICKER/f over its decade, which is ln(10) FLICKER, so every section has that variance.
    localparam int  SECTIONS = 6;
    localparam real LOWEST   = 0.1;
    localparam real PI       = 3.14159265358979;
    localparam real SCALE    = 1.0e6;  // $dist_normal returns integers

    integer seed;
    real    state [SECTIONS];
    real    pole  [SECTIONS];
    real    sigma;

    function automatic real gaussian();
        return $dist_normal(seed, 0, SCALE) / SCALE;
    endfunction

    initial begin
        seed    = SEED;
        current = 0.0;
        sigma   = $sqrt(FLICKER * $ln(10.0));
        for (int k = 0; k < SECTIONS; k++) begin
            pole[k]  = $exp(-2.0 * PI * LOWEST * (10.0 ** k) * PERIOD);
            state[k] = sigma * gaussian();
        end
    end

    // The mean of white noise over one period has the variance WHITE/(2 PERIOD).
    always @(negedge clk) begin
        real total;
        total = $sqrt(WHITE / (2.0 * PERIOD)) * gaussian();
        for (int k = 0; k < SECTIONS; k++) begin
            state[k] = pole[k] * state[k] + sigma * $sqrt(1.0 - pole[k] * pole[k]) * gaussian();
            total    = total + state[k];
        end
        current = total;
    end

endmodule
