// Real-number model of the Woomet channel, one update a clock period.
`timescale 1ns/1ps

module woomet_model #(
    parameter int  WINDOW       = 8192,

    // SENSOR AND REFERENCE
    parameter real R0           = 20.0e3,    // bench resistors at 27 C
    parameter real TC           = 1.5e-3,    // their shared temperature coefficient, 1/K
    parameter real TEMPERATURE  = 27.0,
    parameter real VDD          = 1.8,

    // INPUT BUFFER
    parameter real V_SENSE      = 1.6,       // XS at zero current
    parameter real V_REFERENCE  = 1.6,       // XR at zero current
    parameter real R_IN         = 0.0,       // follower input resistance
    parameter real R_SELECT     = 0.0,       // select switch of the external pair
    parameter real COPY_GAIN    = 1.0,       // subtraction gain
    parameter real FLIP         = 1.0,       // weight of the flipped reference copy

    // ON-CHIP PAIRS, STRING AND SWITCH
    parameter real R_ZERO_SENSE       = 20.0e3,
    parameter real R_ZERO_REFERENCE   = 20.0e3,
    parameter real R_CROSS_SENSE      = 20.0e3,
    parameter real R_CROSS_REFERENCE  = 20.0e3,
    parameter real R_GAIN_SENSE       = 20.8e3,  // 26 units
    parameter real R_GAIN_REFERENCE   = 20.0e3,  // 25 units

    // DAC
    parameter real SINK_RATIO   = 1.0,       // 8 Ir / Iref
    parameter real SOURCE_RATIO = 1.0,
    parameter real G_SINK       = 0.0,       // rise of the sink current with INT, A/V
    parameter real G_SOURCE     = 0.0,       // fall of the source current with INT, A/V
    parameter real G_OUT        = 0.0,       // idle conductance at INT, A/V

    // INTEGRATOR AND COMPARATOR
    parameter real C_INT        = 5.0e-12,
    parameter real Q_TRANSITION = 0.0,       // charge into INT when the bit changes
    parameter real V_THRESHOLD  = 0.9,       // comparator threshold, VREF at the fit
    parameter real V_RESET      = 0.9,       // VRST
    parameter real PERIOD       = 1.0e-6,

    // NOISE AT INT
    parameter real NOISE_WHITE   = 0.0,      // A^2/Hz
    parameter real NOISE_FLICKER = 0.0,      // A^2, so that S(f) = NOISE_WHITE + NOISE_FLICKER/f
    parameter int  SEED          = 1
) (
    input  logic               clk,
    input  logic               rst,
    input  logic               test_zero,
    input  logic               test_gain,
    input  real                x,            // sensor dR/R0
    output logic               bitstream,
    output logic signed [14:0] code,
    output logic               valid,
    output real                vint
);

    real heat;
    real noise_current;
    logic previous;    // bit of the period before the last

    // SELECTED RESISTORS
    function automatic real sense_resistor(input logic zero, input logic gain, input real dx);
        case ({zero, gain})
            2'b10:   return R_ZERO_SENSE;
            2'b11:   return R_CROSS_SENSE;
            2'b01:   return R_GAIN_SENSE;
            default: return R0 * (1.0 + dx) * heat + R_SELECT;
        endcase
    endfunction

    function automatic real reference_resistor(input logic zero, input logic gain);
        case ({zero, gain})
            2'b10:   return R_ZERO_REFERENCE;
            2'b11:   return R_CROSS_REFERENCE;
            2'b01:   return R_GAIN_REFERENCE;
            default: return R0 * heat + R_SELECT;
        endcase
    endfunction

    // CURRENT INTO INT OVER ONE PERIOD
    // Both inputs are followers held at their zero-current level behind R_IN. The subtraction
    // takes the flipped reference copy less the sensor copy, and Ir is one eighth of Iref.
    function automatic real int_current(input logic zero, input logic gain, input real dx,
                                        input logic sinking, input real v);
        real i_sense, i_reference, i_diff, i_sink, i_source;
        i_sense     = (VDD - V_SENSE) / (sense_resistor(zero, gain, dx) + R_IN);
        i_reference = (VDD - V_REFERENCE) / (reference_resistor(zero, gain) + R_IN);
        i_diff      = COPY_GAIN * (FLIP * i_reference - i_sense) - G_OUT * (v - V_THRESHOLD);
        i_sink      = SINK_RATIO * i_reference / 8.0 + G_SINK * (v - V_THRESHOLD);
        i_source    = SOURCE_RATIO * i_reference / 8.0 - G_SOURCE * (v - V_THRESHOLD);
        return sinking ? i_diff - i_sink : i_diff + i_source;
    endfunction

    // NOISE
    // A new sample at each CLK fall, so that it is settled at the rise that uses it.
    current_noise #(
        .WHITE(NOISE_WHITE), .FLICKER(NOISE_FLICKER), .PERIOD(PERIOD), .SEED(SEED)
    ) noise (.clk(clk), .current(noise_current));

    // INTEGRATOR, COMPARATOR AND RETIMING
    // During RST both DAC halves sit on their dumps and INT is tied to VRST. The comparator still
    // decides at each rise, and the retiming latch passes that decision once RST has fallen, so the
    // first packet follows the decision taken on VRST.
    initial begin
        heat      = 1.0 + TC * (TEMPERATURE - 27.0);
        vint      = V_RESET;
        bitstream = 1'b0;
        previous  = 1'b0;
    end

    always @(posedge clk) begin
        if (rst) begin
            vint     = V_RESET;
            previous = vint > V_THRESHOLD;
        end else begin
            vint = vint + PERIOD * (int_current(test_zero, test_gain, x, bitstream, vint)
                                    + noise_current) / C_INT;
            if (bitstream != previous)
                vint = vint + Q_TRANSITION / C_INT;
            previous = bitstream;
        end
        bitstream <= (vint > V_THRESHOLD);
    end

    // WINDOW COUNTER
    // SWAP is left open because the model's mirror pairs are matched.
    window_counter #(.WINDOW(WINDOW)) counter (
        .clk(clk), .rst(rst), .bitstream(bitstream), .test_zero(test_zero), .test_gain(test_gain),
        .code(code), .valid(valid), .swap()
    );

endmodule
