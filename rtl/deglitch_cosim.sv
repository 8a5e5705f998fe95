// -----------------------------------------------------------------------------
// deglitch_cosim.sv    d_cosim wrapper of the deglitch filter
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the first node of an a-device vector onto the most
// significant bit, so the node lists follow the table from top to bottom.
//
//   bit      node    signal
//   in[3]    1st     clk
//   in[2]    2nd     rst_n
//   in[1]    3rd     above_uv
//   in[0]    4th     above_ov
//   out[1]   1st     pgood
//   out[0]   2nd     clock_seen, toggles on every rising clk edge

module deglitch_cosim (
    input  logic [3:0] in,
    output logic [1:0] out
);

    // -------------------------------------------------------------------------
    // Filter
    // -------------------------------------------------------------------------

    logic pgood;

    deglitch filter (
        .clk      (in[3]),
        .rst_n    (in[2]),
        .above_uv (in[1]),
        .above_ov (in[0]),
        .pgood    (pgood)
    );

    // -------------------------------------------------------------------------
    // Clock edge check
    // -------------------------------------------------------------------------

    // Every rising edge that the filter sees is counted over the first 20
    // cycles of 100 ns. A bridge that passes an unknown state between 0 and 1
    // shows up here as 40 edges. The bridge settling at time zero is no clock
    // edge, so it is left out.
    localparam time CountWindowNs = 2000;

    logic clock_seen;
    int   clock_edges;

    always @(posedge in[3]) begin
        clock_seen <= ~clock_seen;
        if ($time > 0 && $time < CountWindowNs)
            clock_edges <= clock_edges + 1;
    end

    initial begin
        clock_seen  = 1'b0;
        clock_edges = 0;
        #(CountWindowNs);
        // Start on a new line, because ngspice ends its progress lines with a bare
        // carriage return.
        $display("\nfilter_clock_edges = %0d", clock_edges);
    end

    assign out = {pgood, clock_seen};

endmodule
