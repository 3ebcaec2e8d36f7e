// ----------------------------------------------------------------------------
// tb_reset_pll_ctrl.sv  unknown outputs of pll_ctrl under reset
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tb_reset_pll_ctrl;

    localparam int REF_PERIOD = 4000;
    localparam int FB_PERIOD  = 4300;
    localparam int SAR_PERIOD = 16000;
    localparam int SAMPLES    = 64;

    logic       refclk;
    logic       fbclk;
    logic       sarclk;
    logic       rst_n;
    logic       reg_sel;
    logic       reg_write;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       phase_ok;
    logic       cmp_up;
    logic       cmp_dn;
    logic       dcc_lost;

    logic [7:0] reg_rdata;
    logic       bias_en;
    logic       reg_en;
    logic       pump_en;
    logic       dcc_en;
    logic       start;
    logic [1:0] psel;
    logic [3:0] band;
    logic [3:0] icp;
    logic [2:0] pdiv;
    logic [1:0] sdiv;
    logic [6:0] code;
    logic       ready;
    logic       lock;
    logic       lol;
    logic       cal_fail;

    pll_ctrl dut (.*);

    // Every output bit in one word, with the SAR's lost_seen and the STATUS
    // bit that it sets, which leave only through a register read.
    localparam int OUTPUT_BITS = 8 + 5 + 2 + 4 + 4 + 3 + 2 + 7 + 4 + 2;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;

    assign outputs = {reg_rdata, bias_en, reg_en, pump_en, dcc_en, start, psel, band, icp,
                      pdiv, sdiv, code, ready, lock, lol, cal_fail, dut.sar.lost_seen, dut.lost_sticky};

    // clocks
    initial begin
        refclk = 1'b0;
        forever #(REF_PERIOD/2) refclk = ~refclk;
    end

    initial begin
        fbclk = 1'b0;
        forever #(FB_PERIOD/2) fbclk = ~fbclk;
    end

    initial begin
        sarclk = 1'b0;
        forever #(SAR_PERIOD/2) sarclk = ~sarclk;
    end

    // unknown inputs, then reset
    initial begin
        reg_sel   = 'x;
        reg_write = 'x;
        reg_addr  = 'x;
        reg_wdata = 'x;
        phase_ok  = 'x;
        cmp_up    = 'x;
        cmp_dn    = 'x;
        dcc_lost  = 'x;
        rst_n     = 'x;
        unknown   = '0;

        #(10 * REF_PERIOD);
        rst_n = 1'b0;

        // Sample on both reference edges once every domain has seen reset,
        // so a bit that is only briefly unknown is counted too.
        #(2 * SAR_PERIOD);
        for (int sample = 0; sample < SAMPLES; sample++) begin
            @(refclk);
            #(REF_PERIOD/4);
            for (int k = 0; k < OUTPUT_BITS; k++)
                if ($isunknown(outputs[k])) unknown[k] = 1'b1;
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("output_bits = %0d", OUTPUT_BITS);
        $display("reset test finished");
        $finish;
    end

endmodule
