// LNA as its measured midband gain, first-order band edges and white input noise.
`timescale 1ns / 1ps

module lna_model (
    input  real inp,
    input  real inn,
    input  real gain,             // midband, V/V
    input  real f_low_hz,
    input  real f_high_hz,
    input  real out_rest_v,       // OUT with no signal
    input  real noise_density_v,  // input-referred, V/sqrt(Hz)
    input  integer noise_seed,
    output real out
);

    localparam real STEP_NS = 1000.0;
    localparam real PI = 3.14159265358979;

    real dt;
    real input_now, input_before;
    real high_pass, low_pass;
    real noise_rms;
    integer seed;
    bit started = 0;

    // The high-pass starts settled on the first input, so the electrode offset is already
    // blocked, as in the operating point of the transistor LNA. Steps fall half a step after
    // the source's, so every step reads a settled input.
    initial #(STEP_NS / 2) forever begin
        dt = STEP_NS * 1e-9;
        noise_rms = noise_density_v * $sqrt(1.0 / (2.0 * dt));
        if (!started) begin
            seed = noise_seed;
            input_before = inp - inn;
            high_pass = 0.0;
            low_pass = 0.0;
            started = 1;
        end

        // INPUT WITH ITS NOISE
        input_now = inp - inn + noise_rms * $dist_normal(seed, 0, 1_000_000) * 1e-6;

        // BAND EDGES
        high_pass = $exp(-2.0 * PI * f_low_hz * dt) * (high_pass + input_now - input_before);
        low_pass = low_pass + (1.0 - $exp(-2.0 * PI * f_high_hz * dt)) * (high_pass - low_pass);
        input_before = input_now;

        out = out_rest_v + gain * low_pass;
        #(STEP_NS);
    end

endmodule
