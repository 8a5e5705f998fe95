// -----------------------------------------------------------------------------
// filter2_cosim.sv    d_cosim wrapper of the two-channel filter
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the first node of an a-device vector onto the most
// significant bit, so the node lists follow the table from top to bottom.
//
//   bit      node    signal
//   in[7]    1st     clk
//   in[6]    2nd     rst_n
//   in[5]    3rd     en2
//   in[4]    4th     clk2
//   in[3]    5th     above_uv
//   in[2]    6th     above_ov
//   in[1]    7th     above_uv2
//   in[0]    8th     above_ov2
//   out[3]   1st     pgood
//   out[2]   2nd     pgood2
//   out[1]   3rd     rst2_n
//   out[0]   4th     clock_seen, toggles on every rising clk edge

module filter2_cosim (
    input  logic [7:0] in,
    output logic [3:0] out
);

    // -------------------------------------------------------------------------
    // Filter
    // -------------------------------------------------------------------------

    logic pgood;
    logic pgood2;
    logic rst2_n;

    filter2 filter (
        .clk       (in[7]),
        .rst_n     (in[6]),
        .en2       (in[5]),
        .clk2      (in[4]),
        .above_uv  (in[3]),
        .above_ov  (in[2]),
        .above_uv2 (in[1]),
        .above_ov2 (in[0]),
        .pgood     (pgood),
        .pgood2    (pgood2),
        .rst2_n    (rst2_n)
    );

    // -------------------------------------------------------------------------
    // Clock edge check
    // -------------------------------------------------------------------------

    // Rising clk edges and falling clk2 edges are counted over the first 20
    // cycles of 100 ns. A bridge that passes an unknown state between 0 and 1
    // doubles either count. The bridges settling at time zero give no edge, so
    // time zero is left out.
    localparam time CountWindowNs = 2000;

    logic clock_seen;
    int   clock_edges;
    int   decision_edges;

    always @(posedge in[7]) begin
        clock_seen <= ~clock_seen;
        if ($time > 0 && $time < CountWindowNs)
            clock_edges <= clock_edges + 1;
    end

    always @(negedge in[4]) begin
        if ($time > 0 && $time < CountWindowNs)
            decision_edges <= decision_edges + 1;
    end

    initial begin
        clock_seen     = 1'b0;
        clock_edges    = 0;
        decision_edges = 0;
        #(CountWindowNs);
        // Start on a new line, because ngspice ends its progress lines with a
        // bare carriage return.
        $display("\nfilter_clock_edges = %0d", clock_edges);
        $display("gated_decision_edges = %0d", decision_edges);
    end

    assign out = {pgood, pgood2, rst2_n, clock_seen};

endmodule
