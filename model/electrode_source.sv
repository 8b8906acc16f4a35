// Differential electrode tone riding on a DC electrode offset.
`timescale 1ns / 1ps

module electrode_source (
    input  real tone_v,       // peak, INP against INN
    input  real tone_hz,
    input  real offset_v,     // on INP only
    output real inp,
    output real inn
);

    localparam real STEP_NS = 1000.0;
    localparam real PI = 3.14159265358979;

    real phase;

    // Steps start a quarter step in, once the caller has set the tone at time zero.
    initial #(STEP_NS / 4) forever begin
        phase = 2.0 * PI * tone_hz * $realtime * 1e-9;
        inp = offset_v + 0.5 * tone_v * $sin(phase);
        inn = -0.5 * tone_v * $sin(phase);
        #(STEP_NS);
    end

endmodule
