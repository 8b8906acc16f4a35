// Charge-redistribution model of the 10-bit CDAC with its range, dummy and top-plate capacitors.
module cdac_model (
    input  real        VIN,
    input  logic       SAMPLE_TOP,
    input  logic       SAMPLE_IN,
    input  logic [9:0] B,
    output real        TOP,
    output real        TOP_REF
);

    real vref;
    real vcm;
    real cap_bit [0:9];
    real cap_range_high;
    real cap_range_low;
    real cap_dummy;
    real cap_top;         // top plate to ground
    real charge;          // on TOP, held from the fall of SAMPLE_TOP
    real plate_bit [0:9];
    real plate_high;
    real plate_low;       // range low and dummy
    integer loaded = 0;

    // PARAMETERS
    initial begin : read_parameters
        string path;
        integer index;

        path = adc_params::path_from_plusarg("adc_params");
        vref = adc_params::value(path, "vref");
        vcm  = adc_params::value(path, "vcm");
        for (index = 0; index < 10; index = index + 1)
            cap_bit[index] = adc_params::value(path, $sformatf("cap_b%0d", index));
        cap_range_high = adc_params::value(path, "cap_range_high");
        cap_range_low  = adc_params::value(path, "cap_range_low");
        cap_dummy      = adc_params::value(path, "cap_dummy");
        cap_top        = adc_params::value(path, "cap_top");
        loaded = 1;
        settle;
    end

    // An unknown switch state gives NaN on TOP, which the comparator turns
    // into an unknown decision instead of a made-up code.
    function automatic real not_a_number();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    // BOTTOM PLATES AND TOP
    // Charge on TOP, with V_k the bottom plate of capacitor C_k:
    //   Q = C_top V_TOP + sum over k of C_k (V_TOP - V_k)
    // TOP is held at VCM while SAMPLE_TOP is high, so Q follows the input
    // until SAMPLE_TOP falls and stays fixed after it.
    task automatic settle;
        integer index;
        real    capacitance;
        real    weighted;

        if (SAMPLE_IN) begin
            for (index = 0; index < 10; index = index + 1)
                plate_bit[index] = VIN;
            plate_high = VIN;
            plate_low  = VIN;
        end else begin
            for (index = 0; index < 10; index = index + 1)
                plate_bit[index] = B[index] ? vref : 0.0;
            plate_high = vref;
            plate_low  = 0.0;
        end

        capacitance = cap_top + cap_range_high + cap_range_low + cap_dummy;
        weighted    = cap_range_high * plate_high + (cap_range_low + cap_dummy) * plate_low;
        for (index = 0; index < 10; index = index + 1) begin
            capacitance = capacitance + cap_bit[index];
            weighted    = weighted + cap_bit[index] * plate_bit[index];
        end

        if ($isunknown({SAMPLE_TOP, SAMPLE_IN, B})) begin
            charge = not_a_number();
            TOP    = not_a_number();
        end else if (SAMPLE_TOP) begin
            TOP    = vcm;
            charge = capacitance * vcm - weighted;
        end else begin
            TOP = (charge + weighted) / capacitance;
        end
    endtask

    always @(VIN or SAMPLE_TOP or SAMPLE_IN or B)
        if (loaded)
            settle;

    // COMPARATOR REFERENCE
    // VCM sampled on the same edge as TOP.
    always @(SAMPLE_TOP or loaded)
        if (SAMPLE_TOP === 1'b1 && loaded)
            TOP_REF = vcm;
        else if (SAMPLE_TOP !== 1'b0)
            TOP_REF = not_a_number();

endmodule
