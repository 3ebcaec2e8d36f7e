// ----------------------------------------------------------------------------
// duty_sar_cosim_top.sv  duty SAR with scalar ports for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim maps its input and output vectors onto the ports in order and a
// bus MSB first, so every port here is one bit. The override is tied off, and
// the code range is the module's own.
module duty_sar_cosim_top (
    input  logic sarclk,
    input  logic rst_n,
    input  logic enable,
    input  logic hold,
    input  logic up,
    input  logic dn,
    input  logic lost,
    output logic c0,
    output logic c1,
    output logic c2,
    output logic c3,
    output logic c4,
    output logic c5,
    output logic c6,
    output logic done,
    output logic lost_seen
);

    logic [6:0] code;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0] readout;
    /* verilator lint_on UNUSEDSIGNAL */

    duty_sar sar (
        .clk      (sarclk),
        .rst_n    (rst_n),
        .enable   (enable),
        .hold     (hold),
        .up       (up),
        .dn       (dn),
        .lost     (lost),
        .ovr_en   (1'b0),
        .ovr_code (7'd0),
        .code     (code),
        .done     (done),
        .lost_seen(lost_seen),
        .readout  (readout)
    );

    // The bridge reads the outputs at time zero, before the reset has
    // reached the code, so they start at the reset code. A run that starts
    // with the logic in reset holds that code on its analog lines already.
    logic [6:0] code_out;
    initial code_out = 7'd64;
    always @(code) code_out = code;

    assign {c6, c5, c4, c3, c2, c1, c0} = code_out;

endmodule
