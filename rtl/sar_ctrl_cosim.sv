// Co-simulation wrapper that gives sar_ctrl one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  wire [2:0]  in_vec,    // CLK, RST_N, COMP
    output wire [22:0] out_vec    // SAMPLE_TOP, SAMPLE_IN, B9..B0, D9..D0, VALID
);

    wire       sample_top;
    wire       sample_in;
    wire [9:0] bits;
    wire [9:0] code;
    wire       valid;
    integer    codes_file;

    sar_ctrl ctrl (
        .CLK       (in_vec[2]),
        .RST_N     (in_vec[1]),
        .COMP      (in_vec[0]),
        .SAMPLE_TOP(sample_top),
        .SAMPLE_IN (sample_in),
        .B         (bits),
        .D         (code),
        .VALID     (valid)
    );

    assign out_vec = {sample_top, sample_in, bits, code, valid};

    // CODE LOG AND ACTIVITY DUMP
    initial begin
        codes_file = $fopen("sar_codes.txt", "w");
        $dumpfile("sar_ctrl.vcd");
        $dumpvars(0, ctrl);
    end

    always @(posedge valid) begin
        $fdisplay(codes_file, "%0.3f %0d", $realtime, code);
        $fflush(codes_file);
    end

endmodule
