// Successive-approximation register and frame sequencer for the 10-bit CDAC.
module sar_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       COMP,
    output logic       SAMPLE_TOP,
    output logic       SAMPLE_IN,
    output logic [9:0] B,
    output logic [9:0] D,
    output logic       VALID
);

    logic [3:0] cycle;
    logic [3:0] cycle_next;
    logic [9:0] trial;      // bit under test, one-hot
    logic [9:0] decided;    // B with the trial bit resolved

    assign cycle_next = cycle + 4'd1;
    assign decided    = (B & ~trial) | (COMP ? trial : 10'd0);

    // Every output moves on the falling edge, so the comparator has the
    // whole high phase to decide and the DAC the whole low phase to settle.
    // B is cleared one cycle after sampling starts, never on the same edge.
    // The CDAC ignores B only once SAMPLE_IN has reached its gates, and a
    // bit dropping first would pull its bottom plates to VSS for a moment.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cycle      <= 4'd0;
            trial      <= 10'd0;
            SAMPLE_TOP <= 1'b1;
            SAMPLE_IN  <= 1'b1;
            B          <= 10'd0;
            D          <= 10'd0;
            VALID      <= 1'b0;
        end else begin
            cycle      <= cycle_next;
            SAMPLE_TOP <= cycle_next <= 4'd2;
            SAMPLE_IN  <= cycle_next <= 4'd3;
            VALID      <= cycle_next == 4'd14;

            // TRIAL AND DECISION
            if (cycle_next == 4'd4) begin
                trial <= 10'b10_0000_0000;
                B     <= 10'b10_0000_0000;
            end else if (cycle_next >= 4'd5 && cycle_next <= 4'd14) begin
                trial <= trial >> 1;
                B     <= decided | (trial >> 1);
            end else if (cycle_next == 4'd1) begin
                trial <= 10'd0;
                B     <= 10'd0;
            end

            // RESULT
            if (cycle_next == 4'd14)
                D <= decided;
        end
    end

endmodule
