// -----------------------------------------------------------------------------
// enable_sequence.sv    channel 2 reset after three gated decisions
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module enable_sequence (
    input  logic clk2,
    input  logic rst_n,
    input  logic en2,
    output logic rst2_n
);

    localparam int unsigned DiscardedDecisions = 3;

    logic                          clear_n;
    logic                          started;
    logic [DiscardedDecisions-1:0] decided;

    assign clear_n = rst_n & en2;

    // -------------------------------------------------------------------------
    // Gated decisions
    // -------------------------------------------------------------------------

    // A decision counts only if its pulse began after the last clear, so an
    // en2 low pulse inside a gated pulse restarts the sequence from the next
    // decision.
    always_ff @(posedge clk2 or negedge clear_n) begin
        if (!clear_n)
            started <= 1'b0;
        else
            started <= 1'b1;
    end

    always_ff @(negedge clk2 or negedge clear_n) begin
        if (!clear_n)
            decided <= '0;
        else
            decided <= {decided[DiscardedDecisions-2:0], started};
    end

    // -------------------------------------------------------------------------
    // Release
    // -------------------------------------------------------------------------

    // rst2_n rises as the fourth gated decision begins. The filter then
    // samples that decision first, and the analog selects see the change
    // during a decision, never at the reset that loads them.
    always_ff @(posedge clk2 or negedge clear_n) begin
        if (!clear_n)
            rst2_n <= 1'b0;
        else
            rst2_n <= decided[DiscardedDecisions-1];
    end

endmodule
