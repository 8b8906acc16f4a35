// Unity-gain driver as its measured static transfer, with the array's sampled kT/C noise.
`timescale 1ns / 1ps

module driver_model #(
    parameter int MAX_POINTS = 1024
) (
    input  real in,
    input  real ktc_rms_v,   // sqrt(kT/C) of the sampling array
    input  integer noise_seed,
    output real out
);

    real table_in [MAX_POINTS];
    real table_out [MAX_POINTS];
    int loaded = 0;
    real spacing;
    integer seed;
    bit started = 0;

    // TRANSFER TABLE
    // Rows of 'input output' in volts, rising input, from the driver's .dc sweep.
    task automatic load(input string path);
        int file, count;
        real x, y;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "driver_model: cannot open %s", path);
        while ($fscanf(file, "%f %f\n", x, y) == 2) begin
            if (loaded == MAX_POINTS) $fatal(1, "driver_model: %s has more than %0d rows", path, MAX_POINTS);
            if (loaded > 0 && x <= table_in[loaded - 1]) $fatal(1, "driver_model: %s is not rising", path);
            table_in[loaded] = x;
            table_out[loaded] = y;
            loaded++;
        end
        if (!$feof(file)) $fatal(1, "driver_model: unreadable row %0d in %s", loaded + 1, path);
        $fclose(file);
        if (loaded < 2) $fatal(1, "driver_model: %s has %0d rows", path, loaded);
        spacing = (table_in[loaded - 1] - table_in[0]) / (loaded - 1);
        for (int k = 1; k < loaded; k++)
            if ($abs(table_in[k] - table_in[k - 1] - spacing) > 1e-3 * spacing)
                $fatal(1, "driver_model: %s is not evenly spaced at row %0d", path, k + 1);
    endtask

    function automatic real transfer(input real x);
        int k;
        if (x <= table_in[0] || x >= table_in[loaded - 1])
            $fatal(1, "driver_model: %f V lies outside the swept range", x);
        k = $rtoi((x - table_in[0]) / spacing) + 1;
        if (k >= loaded) k = loaded - 1;
        return table_out[k - 1] + (table_out[k] - table_out[k - 1])
                                  * (x - table_in[k - 1]) / (table_in[k] - table_in[k - 1]);
    endfunction

    // Every input step draws afresh, so the value frozen on the array at the end of
    // sampling carries one draw of sqrt(kT/C).
    always @(in) begin
        if (!started) begin
            seed = noise_seed;
            started = 1;
        end
        if (loaded > 0)
            out = transfer(in) + ktc_rms_v * $dist_normal(seed, 0, 1_000_000) * 1e-6;
    end

endmodule
