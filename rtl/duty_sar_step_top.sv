// ----------------------------------------------------------------------------
// duty_sar_step_top.sv  duty SAR stepped through its override for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

// The SAR runs on the forward clock divided by four, so each code stands for
// four clock periods. The override walks 0 to 127 one code a SAR clock, then
// jumps to 0, to 127 and back to 0, each for two SAR clocks. The outputs hold
// code 0 until the walk starts, because the SAR resets to its mid code and the
// transistor deck finds its operating point only at code 0. The walk measures
// the array's whole code range, from which the SAR's CODE_MIN and CODE_MAX are
// set, so its own SAR holds the override inside 0 to 127 alone.
module duty_sar_step_top #(
    parameter int START_WAIT = 8,
    parameter int CODE_MIN   = 0,
    parameter int CODE_MAX   = 127
) (
    input  logic ck,
    input  logic rst_n,
    output logic c0,
    output logic c1,
    output logic c2,
    output logic c3,
    output logic c4,
    output logic c5,
    output logic c6
);

    logic [1:0] divider;
    logic       sarclk;
    logic [7:0] wait_count;
    logic [8:0] step;
    logic [6:0] ovr_code;
    logic [6:0] code;
    logic       walking;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       done;
    logic       lost_seen;
    logic [6:0] readout;
    /* verilator lint_on UNUSEDSIGNAL */

    // SAR clock and override walk
    // Everything here runs on ck, which toggles while rst_n is low, so every
    // register leaves reset known. The walk moves while sarclk is low.
    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            divider    <= 2'd0;
            wait_count <= 8'(START_WAIT);
            step       <= '0;
            walking    <= 1'b0;
        end else begin
            divider <= divider + 2'd1;
            if (divider == 2'd3) begin
                if (wait_count != '0) wait_count <= wait_count - 8'd1;
                else if (step != 9'd133) step <= step + 9'd1;
                if (wait_count == 8'd1) walking <= 1'b1;
            end
        end
    end
    assign sarclk = divider[1];

    always_comb begin
        if (step < 9'd128)      ovr_code = step[6:0];
        else if (step < 9'd130) ovr_code = 7'd0;
        else if (step < 9'd132) ovr_code = 7'd127;
        else                    ovr_code = 7'd0;
    end

    duty_sar #(
        .CODE_MIN (CODE_MIN),
        .CODE_MAX (CODE_MAX)
    ) sar (
        .clk      (sarclk),
        .rst_n    (rst_n),
        .enable   (1'b0),
        .hold     (1'b0),
        .up       (1'b0),
        .dn       (1'b0),
        .lost     (1'b0),
        .ovr_en   (1'b1),
        .ovr_code (ovr_code),
        .code     (code),
        .done     (done),
        .lost_seen(lost_seen),
        .readout  (readout)
    );

    assign {c6, c5, c4, c3, c2, c1, c0} = walking ? code : 7'd0;

endmodule
