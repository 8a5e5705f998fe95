// -----------------------------------------------------------------------------
// deglitch.sv    power-good deglitch filter
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module deglitch (
    input  logic clk,
    input  logic rst_n,
    input  logic above_uv,
    input  logic above_ov,
    output logic pgood
);

    // -------------------------------------------------------------------------
    // Sample counts
    // -------------------------------------------------------------------------

    localparam int unsigned DeassertSamples = 4;
    localparam int unsigned AssertSamples   = 8;
    localparam int unsigned CountWidth      = $clog2(AssertSamples);

    localparam logic [CountWidth-1:0] DeassertLast = CountWidth'(DeassertSamples - 1);
    localparam logic [CountWidth-1:0] AssertLast   = CountWidth'(AssertSamples - 1);

    // -------------------------------------------------------------------------
    // Filter
    // -------------------------------------------------------------------------

    logic                  in_window;
    logic                  disagrees;
    logic [CountWidth-1:0] count;
    logic [CountWidth-1:0] last;

    assign in_window = above_uv & ~above_ov;
    assign disagrees = in_window ^ pgood;
    assign last      = pgood ? DeassertLast : AssertLast;

    // count holds the number of consecutive earlier samples that disagreed
    // with pgood, so a sample that agrees restarts it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pgood <= 1'b0;
            count <= '0;
        end else if (!disagrees) begin
            count <= '0;
        end else if (count == last) begin
            pgood <= in_window;
            count <= '0;
        end else begin
            count <= count + 1'b1;
        end
    end

endmodule
