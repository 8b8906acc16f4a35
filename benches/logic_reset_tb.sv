// Reset test of sar_ctrl inside the converter model, counting unknown outputs.
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real    HALF_PERIOD  = 3906.25;   // 128 kHz
    localparam integer FRAME_LIMIT  = 40;        // cycles to wait for VALID before a check fails
    localparam integer REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        vin = 0.0;
    logic [9:0] code;
    logic       valid;
    logic       sample_in;

    real        vref;
    logic       armed = 1'b0;     // set by the first reset
    integer     looks = 0;
    integer     unknown_outputs = 0;
    integer     checks = 0;
    integer     failures = 0;
    wire [22:0] outputs = {adc.control.SAMPLE_TOP, adc.control.SAMPLE_IN, adc.control.B,
                           adc.control.D, adc.control.VALID};

    adc_model adc (
        .CLK      (clk),
        .RST_N    (rst_n),
        .VIN      (vin),
        .D        (code),
        .VALID    (valid),
        .SAMPLE_IN(sample_in)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // UNKNOWN OUTPUTS
    task automatic look;
        integer index;

        looks = looks + 1;
        for (index = 0; index < 23; index = index + 1)
            if ($isunknown(outputs[index])) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= REPORT_LIMIT)
                    $display("UNKNOWN output bit %0d of {SAMPLE_TOP, SAMPLE_IN, B, D, VALID} at %.1f ns",
                             index, $realtime);
            end
    endtask

    // Every change of an output and a point a quarter cycle after each
    // clock edge, from the first reset to the end.
    always @(outputs)
        if (armed)
            look;

    always @(clk)
        if (armed)
            #(HALF_PERIOD / 2) look;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %s at %.1f ns", what, $realtime);
    endtask

    task automatic check_reset_state(input string when);
        look;
        checks = checks + 1;
        if (outputs !== {1'b1, 1'b1, 10'd0, 10'd0, 1'b0})
            fail({"reset state ", when});
    endtask

    function automatic real code_centre(integer target);
        return vref * (target + 0.5 + 102.0) / 1228.0;
    endfunction

    // Waits for the next VALID, at most one frame, and counts the check.
    task automatic await_valid;
        integer cycles;

        cycles = 0;
        do begin
            @(posedge clk);
            cycles = cycles + 1;
        end while (valid !== 1'b1 && cycles < FRAME_LIMIT);
        checks = checks + 1;
    endtask

    task automatic check_conversion(input real level, input string when);
        vin = level;
        await_valid;
        if (valid !== 1'b1 || code !== adc.ideal_code(level, vref))
            fail($sformatf("code %s: VIN %.4f V gave %0d, expected %0d", when, level, code, adc.ideal_code(level, vref)));
    endtask

    // RESET IN EVERY CYCLE OF THE FRAME
    // Reset is asserted a quarter cycle into the high phase and released on
    // the next rising edge, away from the falling edge on which the registers move.
    task automatic reset_in_cycle(input integer cycle);
        await_valid;
        if (valid !== 1'b1)
            fail("no VALID ahead of a reset in the frame");

        repeat (cycle) @(negedge clk);
        @(posedge clk);
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #1 check_reset_state("while asserted");
        @(posedge clk);
        check_reset_state("before release");
        rst_n = 1'b1;
        check_conversion(code_centre(cycle * 64 + 21), "after a reset in the frame");
    endtask

    initial begin : steps
        integer cycle;

        vref = adc_params::value(adc_params::path_from_plusarg("adc_params"), "vref");

        // power-up with no reset, where the registers are still unknown
        repeat (3) @(posedge clk);

        // first reset, asynchronous, in the high phase
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        armed = 1'b1;
        #1 check_reset_state("at power-up");
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // conversions after reset
        check_conversion(code_centre(205), "first after reset");
        check_conversion(code_centre(819), "second after reset");
        check_conversion(code_centre(512), "third after reset");

        for (cycle = 0; cycle < 16; cycle = cycle + 1)
            reset_in_cycle(cycle);

        // one more frame watched for unknown outputs
        repeat (20) @(posedge clk);

        $display("looks = %0d", looks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
