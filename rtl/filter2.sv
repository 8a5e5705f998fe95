// -----------------------------------------------------------------------------
// filter2.sv    two-channel deglitch filter with channel 2 enable
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module filter2 (
    input  logic clk,
    input  logic rst_n,
    input  logic en2,
    input  logic clk2,
    input  logic above_uv,
    input  logic above_ov,
    input  logic above_uv2,
    input  logic above_ov2,
    output logic pgood,
    output logic pgood2,
    output logic rst2_n
);

    // -------------------------------------------------------------------------
    // Channel 1
    // -------------------------------------------------------------------------

    deglitch channel1 (
        .clk      (clk),
        .rst_n    (rst_n),
        .above_uv (above_uv),
        .above_ov (above_ov),
        .pgood    (pgood)
    );

    // -------------------------------------------------------------------------
    // Channel 2
    // -------------------------------------------------------------------------

    enable_sequence sequence2 (
        .clk2   (clk2),
        .rst_n  (rst_n),
        .en2    (en2),
        .rst2_n (rst2_n)
    );

    deglitch channel2 (
        .clk      (clk),
        .rst_n    (rst2_n),
        .above_uv (above_uv2),
        .above_ov (above_ov2),
        .pgood    (pgood2)
    );

endmodule
