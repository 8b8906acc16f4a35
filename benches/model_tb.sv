// Timed real-number channel runs: a tone at the driver input, and the electrode tone through the LNA.
`timescale 1ns / 1ps

// DRIVER, CONVERTER, CLOCK, RESET AND CODE RECORD
module model_back_end (
    input  real  driver_in,
    output logic clk,
    output logic reset_n
);

    real        period_ns;
    real        ktc_rms_v;
    real        adc_in;
    integer     driver_seed;
    integer     conversions;
    string      codes_path;
    integer     codes_file;
    integer     written = 0;
    logic [9:0] code;
    logic       valid, sample_in;

    initial begin : read_parameters
        string stimulus, blocks;

        stimulus    = adc_params::path_from_plusarg("stimulus");
        blocks      = adc_params::path_from_plusarg("blocks");
        period_ns   = 1e9 / adc_params::value(stimulus, "clk_hz");
        conversions = $rtoi(adc_params::value(stimulus, "conversions"));
        ktc_rms_v   = adc_params::value(blocks, "ktc_rms_v");
        driver_seed = $rtoi(adc_params::value(blocks, "driver_seed"));
        driver.load(adc_params::path_from_plusarg("driver_table"));
        codes_path  = adc_params::path_from_plusarg("codes");
        codes_file  = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "%s cannot be written", codes_path);
    end

    driver_model driver (
        .in        (driver_in),
        .ktc_rms_v (ktc_rms_v),
        .noise_seed(driver_seed),
        .out       (adc_in)
    );

    adc_model converter (
        .CLK      (clk),
        .RST_N    (reset_n),
        .VIN      (adc_in),
        .D        (code),
        .VALID    (valid),
        .SAMPLE_IN(sample_in)
    );

    // The controller resets on the falling edge of RST_N, so the reset is a pulse.
    initial begin
        clk     = 1'b0;
        reset_n = 1'b1;
        #1 reset_n = 1'b0;
        #(period_ns / 4) reset_n = 1'b1;
    end

    initial begin
        #1;
        forever #(period_ns / 2) clk = ~clk;
    end

    always @(posedge valid) begin
        if ($isunknown(code))
            $fatal(1, "unknown code at %0t", $time);
        $fdisplay(codes_file, "%0.3f %0d", $realtime, code);
        written = written + 1;
        if (written == conversions) begin
            $fclose(codes_file);
            $display("conversions = %0d", written);
            $finish;
        end
    end

endmodule

// TONE AT THE DRIVER INPUT
module model_sndr_tb;

    localparam real PI = 3.14159265358979;

    logic clk, reset_n;
    real  tone_v, tone_hz, center_v;
    real  driver_in;

    initial begin : read_parameters
        string stimulus;

        stimulus = adc_params::path_from_plusarg("stimulus");
        tone_v   = adc_params::value(stimulus, "tone_v");
        tone_hz  = adc_params::value(stimulus, "tone_hz");
        center_v = adc_params::value(stimulus, "center_v");
    end

    // Only the input at the fall of SAMPLE_TOP is held, so the tone is evaluated at every
    // clock edge, the instants at which the controller moves the sampling switches.
    always @(clk or reset_n)
        driver_in = center_v + tone_v * $sin(2.0 * PI * tone_hz * $realtime * 1e-9);

    model_back_end back_end (
        .driver_in(driver_in),
        .clk      (clk),
        .reset_n  (reset_n)
    );

endmodule

// ELECTRODE TONE THROUGH THE LNA
module model_channel_tb;

    logic   clk, reset_n;
    real    tone_v, tone_hz, offset_v;
    real    electrode_p, electrode_n, lna_out;
    real    lna_gain, lna_f_low_hz, lna_f_high_hz, lna_rest_v, lna_noise_density_v;
    integer lna_seed;

    initial begin : read_parameters
        string stimulus, blocks;

        stimulus            = adc_params::path_from_plusarg("stimulus");
        blocks              = adc_params::path_from_plusarg("blocks");
        tone_v              = adc_params::value(stimulus, "tone_v");
        tone_hz             = adc_params::value(stimulus, "tone_hz");
        offset_v            = adc_params::value(stimulus, "offset_v");
        lna_gain            = adc_params::value(blocks, "lna_gain");
        lna_f_low_hz        = adc_params::value(blocks, "lna_f_low_hz");
        lna_f_high_hz       = adc_params::value(blocks, "lna_f_high_hz");
        lna_rest_v          = adc_params::value(blocks, "lna_rest_v");
        lna_noise_density_v = adc_params::value(blocks, "lna_noise_density_v");
        lna_seed            = $rtoi(adc_params::value(blocks, "lna_seed"));
    end

    electrode_source electrode (
        .tone_v  (tone_v),
        .tone_hz (tone_hz),
        .offset_v(offset_v),
        .inp     (electrode_p),
        .inn     (electrode_n)
    );

    lna_model lna (
        .inp            (electrode_p),
        .inn            (electrode_n),
        .gain           (lna_gain),
        .f_low_hz       (lna_f_low_hz),
        .f_high_hz      (lna_f_high_hz),
        .out_rest_v     (lna_rest_v),
        .noise_density_v(lna_noise_density_v),
        .noise_seed     (lna_seed),
        .out            (lna_out)
    );

    model_back_end back_end (
        .driver_in(lna_out),
        .clk      (clk),
        .reset_n  (reset_n)
    );

endmodule
