// Converter of the real-number model: sar_ctrl around the CDAC and comparator models.
module adc_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  real        VIN,
    output logic [9:0] D,
    output logic       VALID,
    output logic       SAMPLE_IN
);

    localparam integer BINARY_UNITS = 1023;
    localparam integer DUMMY_UNITS  = 1;
    localparam integer RANGE_UNITS  = 102;    // each of the two range capacitors
    localparam integer TOP_UNITS    = BINARY_UNITS + DUMMY_UNITS + 2 * RANGE_UNITS;

    logic       comp;
    logic       sample_top;
    logic [9:0] bits;
    real        top;
    real        top_ref;

    sar_ctrl control (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .COMP      (comp),
        .SAMPLE_TOP(sample_top),
        .SAMPLE_IN (SAMPLE_IN),
        .B         (bits),
        .D         (D),
        .VALID     (VALID)
    );

    cdac_model array (
        .VIN       (VIN),
        .SAMPLE_TOP(sample_top),
        .SAMPLE_IN (SAMPLE_IN),
        .B         (bits),
        .TOP       (top),
        .TOP_REF   (top_ref)
    );

    comparator_model comparator (
        .CLK (CLK),
        .INP (top_ref),
        .INN (top),
        .OUTP(comp)
    );

    // IDEAL QUANTISER
    // With nominal units and the input sampled on every bottom plate, a trial
    // code D leaves TOP below TOP_REF exactly when VREF (D + 102) < 1228 VIN.
    // The top plate's own capacitance scales TOP - VCM but never its sign.
    // The result is the largest such D, and an exact tie drops the bit, so
    // the code is ceil(x) - 1 with x = 1228 VIN / VREF - 102. This equals
    // floor(x) everywhere except on the thresholds themselves.
    function automatic integer ideal_code(real vin, real vref);
        real position;
        integer code;

        position = TOP_UNITS * vin / vref - RANGE_UNITS;
        code     = $rtoi($ceil(position)) - 1;
        if (code < 0)
            code = 0;
        if (code > 1023)
            code = 1023;
        return code;
    endfunction

endmodule
