// Clocked comparator model with input offset and seeded Gaussian input noise.
module comparator_model (
    input  logic CLK,
    input  real  INP,
    input  real  INN,
    output logic OUTP
);

    localparam integer NOISE_STEPS = 1_000_000;    // $dist_normal draws integers

    real    offset;
    real    noise;
    integer seed;

    // PARAMETERS
    initial begin : read_parameters
        string path;
        real   seed_value;

        path       = adc_params::path_from_plusarg("adc_params");
        offset     = adc_params::value(path, "comparator_offset_v");
        noise      = adc_params::value(path, "comparator_noise_v");
        seed_value = adc_params::value(path, "noise_seed");
        seed       = $rtoi(seed_value);
        if (seed != seed_value)
            $fatal(1, "%s: noise_seed %g is not an integer", path, seed_value);
        if (noise < 0.0)
            $fatal(1, "%s: comparator_noise_v %g is negative", path, noise);
    end

    // DECISION
    // One draw at every rising edge, so a seed gives the same run whatever
    // the input does.
    always @(posedge CLK) begin : decide
        real difference;

        difference = INP - INN + offset + noise * $dist_normal(seed, 0, NOISE_STEPS) / NOISE_STEPS;
        if (difference != difference)
            OUTP <= 1'bx;
        else
            OUTP <= difference > 0.0;
    end

endmodule
