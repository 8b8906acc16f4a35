// Self-checking bench of sar_ctrl inside the converter model, against the ideal quantiser.
`timescale 1ns / 1ps

module logic_tb;

    localparam integer FRAME_LIMIT  = 40;     // cycles to wait for VALID before a check fails
    localparam integer RANDOM_COUNT = 256;    // random levels at each rate
    localparam integer REPORT_LIMIT = 20;     // failures printed in full

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    real        half_period = 3906.25;
    logic [9:0] code;
    logic       valid;
    logic       sample_in;

    real        vref;
    real        sampled;      // input at the fall of SAMPLE_TOP
    integer     seed = 1;
    integer     checks = 0;
    integer     failures = 0;
    integer     in_range = 0;
    real        worst_error = 0.0;

    adc_model adc (
        .CLK      (clk),
        .RST_N    (rst_n),
        .VIN      (vin),
        .D        (code),
        .VALID    (valid),
        .SAMPLE_IN(sample_in)
    );

    always #(half_period) clk = ~clk;

    always @(negedge adc.sample_top)
        sampled = vin;

    // CONVERSION AND CHECK
    // The level is set before its sampling phase, and a moved input after
    // SAMPLE_TOP falls must not reach the code.
    task automatic convert(input real level, input real moved, input string group);
        integer cycles;
        integer expected;
        real    position;
        real    error;

        vin = level;
        @(negedge adc.sample_top);
        #(half_period) vin = moved;

        cycles = 0;
        do begin
            @(posedge clk);
            cycles = cycles + 1;
        end while (valid !== 1'b1 && cycles < FRAME_LIMIT);

        checks   = checks + 1;
        expected = adc.ideal_code(level, vref);
        if (valid !== 1'b1 || code !== expected || sampled != level) begin
            failures = failures + 1;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %s at %.3f kHz: VIN %.6f V gave %0d (VALID %b), expected %0d",
                         group, 0.5e6 / half_period, level, code, valid, expected);
        end

        // input error from the centre of the code given, in LSB
        position = 1228.0 * level / vref - 102.0;
        if (position >= 0.0 && position <= 1024.0 && valid === 1'b1 && !$isunknown(code)) begin
            in_range = in_range + 1;
            error    = position - (code + 0.5);
            if (error < 0.0)
                error = -error;
            if (error > worst_error)
                worst_error = error;
        end
    endtask

    function automatic real code_centre(integer target);
        return vref * (target + 0.5 + 102.0) / 1228.0;
    endfunction

    task automatic start(input real frequency);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        half_period = 0.5e9 / frequency;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
    endtask

    // LEVELS AT ONE RATE
    task automatic run_rate(input real frequency);
        integer target;
        integer index;
        real    level;
        real    moved;
        real    ends [0:7];

        start(frequency);

        // ramp over every code centre
        for (target = 0; target < 1024; target = target + 1)
            convert(code_centre(target), code_centre(1023 - target), "ramp");

        // range ends
        ends = '{0.0, 0.05, 0.09, 0.1, 1.1, 1.11, 1.15, 1.2};
        for (index = 0; index < 8; index = index + 1)
            convert(ends[index] * vref / 1.2, 0.6 * vref / 1.2, "range end");

        // random levels, kept off the thresholds by a hundredth of an LSB
        for (index = 0; index < RANDOM_COUNT; index = index + 1) begin
            level = vref * ($dist_uniform(seed, -16, 1039) + $dist_uniform(seed, 1, 99) / 100.0 + 102.0) / 1228.0;
            moved = vref * $dist_uniform(seed, 0, 1000) / 1000.0;
            convert(level, moved, "random");
        end
    endtask

    // THRESHOLDS
    // Only with a parameter file whose values are exact in binary does a
    // level land on a threshold exactly, and there the bit must be dropped.
    task automatic run_thresholds(input real frequency);
        integer target;

        start(frequency);
        for (target = 0; target <= 1024; target = target + 1)
            convert(vref * (target + 102) / 1228, 0.5 * vref, "threshold");
    endtask

    initial begin
        vref = adc_params::value(adc_params::path_from_plusarg("adc_params"), "vref");

        if ($test$plusargs("thresholds")) begin
            run_thresholds(128.0e3);
        end else begin
            run_rate(128.0e3);
            run_rate(16.0e3);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (in_range > 0)
            $display("worst_error_lsb = %.4f", worst_error);
        $finish;
    end

endmodule
