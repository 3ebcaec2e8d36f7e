// ----------------------------------------------------------------------------
// pll_ctrl.sv  start-up sequencer, calibration, lock and registers
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module pll_ctrl #(
    // Pump code thresholds on the count difference D = count(vhi) - count(vlo)
    // over 64 reference cycles. The crossover Icp R1 Kvco / (2 pi N) with
    // Kvco = D N fref / (64 (vhi - vlo)) asks for Icp = K / D, where
    // K = 2 pi 14 MHz 64 0.1813 V / (1.2 kohm 250 MHz) = 3.402 mA. Code c
    // (about 40 uA 1.15^c) is reached when D <= floor(K / (40 uA 1.15^(c - 0.5))),
    // so each threshold sits on the geometric middle of two codes. Field c - 1
    // holds the threshold of code c.
    parameter logic [15*8-1:0] ICP_THRESHOLD = {
        8'd11, 8'd12, 8'd14, 8'd17, 8'd19, 8'd22, 8'd25, 8'd29,
        8'd34, 8'd39, 8'd45, 8'd52, 8'd59, 8'd68, 8'd79
    },
    // duty SAR waits and code range, the same as duty_sar's own defaults,
    // which the co-simulation build uses
    parameter int SEARCH_WAIT = 1,
    parameter int TRACK_WAIT  = 3,
    parameter int CODE_MIN    = 29,
    parameter int CODE_MAX    = 108
) (
    input  logic       refclk,
    input  logic       fbclk,
    input  logic       sarclk,
    input  logic       rst_n,

    input  logic       reg_sel,
    input  logic       reg_write,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic       phase_ok,
    input  logic       cmp_up,
    input  logic       cmp_dn,
    input  logic       dcc_lost,

    output logic       bias_en,
    output logic       reg_en,
    output logic       pump_en,
    output logic       dcc_en,
    output logic       start,
    output logic [1:0] psel,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic [2:0] pdiv,
    output logic [1:0] sdiv,
    output logic [6:0] code,
    output logic       ready,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

    // sequence timing, in reference cycles
    localparam int BIAS_CYCLES    = 64;
    localparam int BAND_SETTLE    = 8;
    localparam int BAND_WINDOW    = 32;
    localparam int BAND_DRAIN     = 8;
    localparam int BAND_TRIAL     = BAND_SETTLE + BAND_WINDOW + BAND_DRAIN;
    localparam int GAIN_SETTLE    = 2;
    localparam int GAIN_WINDOW    = 64;
    localparam int GAIN_DRAIN     = 6;
    localparam int GAIN_STEP      = GAIN_SETTLE + GAIN_WINDOW + GAIN_DRAIN;
    localparam int LOCK_SETTLE    = 2;
    localparam int LOCK_CYCLES    = 64;
    localparam int LOCK_TIMEOUT   = 500;
    localparam int MONITOR_WINDOW = 256;
    localparam int PHASE_FAILS    = 4;

    // Two synchroniser edges and the compare edge count towards the eight
    // fbclk edges that the watchdog allows without a reference edge.
    localparam int WATCHDOG_EDGES = 8;
    localparam int WATCHDOG_IDLE  = WATCHDOG_EDGES - 3;

    localparam logic [1:0] PSEL_OFF  = 2'd0;
    localparam logic [1:0] PSEL_LOW  = 2'd1;
    localparam logic [1:0] PSEL_MID  = 2'd2;
    localparam logic [1:0] PSEL_HIGH = 2'd3;

    localparam logic [2:0] ADDR_CTRL     = 3'd0;
    localparam logic [2:0] ADDR_NDIV     = 3'd1;
    localparam logic [2:0] ADDR_BAND     = 3'd2;
    localparam logic [2:0] ADDR_ICP      = 3'd3;
    localparam logic [2:0] ADDR_STATUS   = 3'd4;
    localparam logic [2:0] ADDR_BAND_RD  = 3'd5;
    localparam logic [2:0] ADDR_DUTY     = 3'd6;
    localparam logic [2:0] ADDR_DUTY_OVR = 3'd7;

    localparam logic [3:0] CTRL_RESET  = 4'b0111;
    localparam logic [4:0] NDIV_RESET  = 5'd16;
    localparam logic [4:0] NDIV_MIN    = 5'd14;
    localparam logic [4:0] NDIV_MAX    = 5'd18;
    localparam logic [3:0] BAND_RESET  = 4'd8;
    localparam logic [3:0] ICP_RESET   = 4'd3;
    localparam logic [6:0] CODE_RESET  = 7'd64;

    localparam int COUNT_BITS = 10;

    // DUTY budget from the SAR's worst search, counted in SAR periods from
    // the registered dcc_en: one for the phase of sarclk, two through the
    // SAR's enable synchroniser, 7 bits of SEARCH_WAIT + 1 periods each (the
    // waits count from the code load; the first bit takes one period, so
    // this is an upper bound), TRACK_WAIT + 1 for the trim to settle
    // on the searched code through the first tracking decision, and four for
    // the hand-off of done (a load waits at most for the acknowledge's two
    // flops and one more edge). A SAR period is 64 ring cycles, 64 / N
    // reference cycles, longest at the lowest ring frequency, N = 14 at
    // 3.5 GHz (4.57 cycles). The reference side adds four cycles: the
    // request's three flops and dcc_en's register. Twice that is the
    // timeout. With SEARCH_WAIT = 1 and TRACK_WAIT = 3:
    // 3 + 14 + 4 + 4 = 25 periods, ceil(25 * 64 / 14) + 4 = 119 cycles,
    // timeout 238 cycles (0.95 us); with SEARCH_WAIT = 2: 32 periods, 151
    // cycles, timeout 302.
    localparam int DUTY_SAR_PERIODS = 3 + 7 * (SEARCH_WAIT + 1) + (TRACK_WAIT + 1) + 4;
    localparam int DUTY_BUDGET      = (DUTY_SAR_PERIODS * 64 + int'(NDIV_MIN) - 1) / int'(NDIV_MIN) + 4;
    localparam int DUTY_TIMEOUT     = 2 * DUTY_BUDGET;

    if (DUTY_TIMEOUT > 1024) begin : duty_timeout_check
        $error("pll_ctrl: the DUTY timeout does not fit the 10-bit timer");
    end

    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        BAND,
        GAIN,
        LOCK,
        DUTY,
        READY,
        LOST,
        FAIL
    } state_t;

    function automatic logic [COUNT_BITS-1:0] to_gray(input logic [COUNT_BITS-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [COUNT_BITS-1:0] from_gray(input logic [COUNT_BITS-1:0] value);
        logic [COUNT_BITS-1:0] result;
        result[COUNT_BITS-1] = value[COUNT_BITS-1];
        for (int k = COUNT_BITS - 2; k >= 0; k--) result[k] = result[k+1] ^ value[k];
        return result;
    endfunction

    function automatic logic [3:0] gain_code(input logic [COUNT_BITS-1:0] difference);
        logic [3:0] result;
        result = 4'd0;
        for (int c = 1; c < 16; c++)
            if (difference <= COUNT_BITS'(ICP_THRESHOLD[8*(c-1) +: 8])) result = result + 4'd1;
        return result;
    endfunction

    // ------------------------------------------------------------------------
    // Reset release in each domain
    // ------------------------------------------------------------------------

    logic [1:0] ref_reset_sync;
    logic [1:0] fb_reset_sync;
    logic [1:0] sar_reset_sync;
    logic       ref_reset_n;
    logic       fb_reset_n;
    logic       sar_reset_n;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    always_ff @(posedge fbclk or negedge rst_n) begin
        if (!rst_n) fb_reset_sync <= 2'b00;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};
    end

    always_ff @(posedge sarclk or negedge rst_n) begin
        if (!rst_n) sar_reset_sync <= 2'b00;
        else        sar_reset_sync <= {sar_reset_sync[0], 1'b1};
    end

    assign ref_reset_n = ref_reset_sync[1];
    assign fb_reset_n  = fb_reset_sync[1];
    assign sar_reset_n = sar_reset_sync[1];

    // ------------------------------------------------------------------------
    // Declarations
    // ------------------------------------------------------------------------

    // registers
    logic                  ctrl_enable;
    logic                  ctrl_auto_relock;
    logic                  ctrl_dcc_enable;
    logic                  ctrl_dcc_hold;
    logic [4:0]            ndiv;
    logic                  band_override;
    logic [3:0]            band_value;
    logic                  icp_override;
    logic [3:0]            icp_value;
    logic                  duty_override;
    logic [6:0]            duty_value;
    logic                  duty_toggle;
    logic                  refused;
    logic                  restart;
    logic                  lol_clear;
    logic                  lost_clear;

    // sequencer
    state_t                state;
    logic [9:0]            timer;
    logic [1:0]            trial_bit;
    logic [3:0]            band_code;
    logic                  gain_high;
    logic [COUNT_BITS-1:0] count_mark;
    logic [COUNT_BITS-1:0] low_count;
    logic [3:0]            measured_code;
    logic                  retry;
    logic [6:0]            ok_run;
    logic [2:0]            bad_run;
    logic                  duty_armed;
    logic                  lock_flag;
    logic                  lol_sticky;
    logic                  fail_flag;
    logic                  lost_sticky;

    // decoded and registered outputs
    logic                  bias_next;
    logic                  pump_next;
    logic                  dcc_next;
    logic                  start_next;
    logic                  gate_next;
    logic [1:0]            psel_next;
    logic                  ready_next;
    logic                  bias_q;
    logic                  pump_q;
    logic                  dcc_q;
    logic                  start_q;
    logic                  gate_q;
    logic [1:0]            psel_q;
    logic                  ready_q;
    logic [3:0]            band_q;
    logic [3:0]            icp_q;

    // crossings into the reference domain
    logic [1:0]            phase_sync;
    logic                  phase_good;
    logic [COUNT_BITS-1:0] count_sync [2];
    logic [COUNT_BITS-1:0] count_now;
    logic [COUNT_BITS-1:0] measured;
    logic [1:0]            watchdog_sync;
    logic                  watchdog_ack;
    logic                  watchdog_seen;
    logic [2:0]            beat;
    logic [2:0]            beat_gray;

    // feedback domain
    logic                  gate_sample;
    logic [COUNT_BITS-1:0] count_binary;
    logic [COUNT_BITS-1:0] count_gray;
    logic [2:0]            beat_sync [2];
    logic [2:0]            beat_last;
    logic                  beat_moved;
    logic [1:0]            arm_sync;
    logic [1:0]            ack_sync;
    logic [2:0]            idle_edges;
    logic                  watchdog_fire;

    // SAR domain
    logic [2:0]            override_sync;
    logic                  sar_override;
    logic [6:0]            sar_override_code;
    logic [6:0]            sar_readout;
    logic                  sar_done;
    logic                  sar_lost_seen;
    logic [6:0]            held_code;
    logic                  held_done;
    logic                  held_lost;
    logic                  held_request;
    logic [1:0]            held_ack_sync;
    logic [2:0]            request_sync;
    logic                  request_ack;
    logic [6:0]            duty_code;
    logic                  dcc_done;
    logic                  duty_lost;

    // ------------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------------

    logic [7:0] read_value;

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:     read_value = {4'd0, ctrl_dcc_hold, ctrl_dcc_enable, ctrl_auto_relock, ctrl_enable};
            ADDR_NDIV:     read_value = {3'd0, ndiv};
            ADDR_BAND:     read_value = {3'd0, band_override, band_value};
            ADDR_ICP:      read_value = {3'd0, icp_override, icp_value};
            ADDR_STATUS:   read_value = {1'b0, lost_sticky, refused, dcc_done, fail_flag, lol_sticky, lock_flag,
                                         ready_q};
            ADDR_BAND_RD:  read_value = {measured_code, band_q};
            ADDR_DUTY:     read_value = {1'b0, duty_code};
            default:       read_value = {duty_override, duty_value};
        endcase
    end

    always_ff @(posedge refclk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            {ctrl_dcc_hold, ctrl_dcc_enable, ctrl_auto_relock, ctrl_enable} <= CTRL_RESET;
            ndiv          <= NDIV_RESET;
            band_override <= 1'b0;
            band_value    <= BAND_RESET;
            icp_override  <= 1'b0;
            icp_value     <= ICP_RESET;
            duty_override <= 1'b0;
            duty_value    <= CODE_RESET;
            duty_toggle   <= 1'b0;
            refused       <= 1'b0;
            restart       <= 1'b0;
            lol_clear     <= 1'b0;
            lost_clear    <= 1'b0;
            reg_rdata     <= 8'd0;
        end else begin
            restart    <= 1'b0;
            lol_clear  <= 1'b0;
            lost_clear <= 1'b0;

            if (reg_sel && reg_write) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        {ctrl_dcc_hold, ctrl_dcc_enable, ctrl_auto_relock, ctrl_enable} <= reg_wdata[3:0];
                    end

                    ADDR_NDIV: begin
                        if (reg_wdata >= 8'(NDIV_MIN) && reg_wdata <= 8'(NDIV_MAX)) begin
                            ndiv    <= reg_wdata[4:0];
                            restart <= 1'b1;
                        end else begin
                            refused <= 1'b1;
                        end
                    end

                    ADDR_BAND: {band_override, band_value} <= reg_wdata[4:0];
                    ADDR_ICP:  {icp_override, icp_value}   <= reg_wdata[4:0];

                    // lol, the refusal flag and dcc_lost clear on a written one
                    ADDR_STATUS: begin
                        lol_clear  <= reg_wdata[2];
                        lost_clear <= reg_wdata[6];
                        if (reg_wdata[5]) refused <= 1'b0;
                    end

                    ADDR_DUTY_OVR: begin
                        {duty_override, duty_value} <= reg_wdata;
                        duty_toggle <= ~duty_toggle;
                    end

                    default: refused <= 1'b1;
                endcase
            end

            if (reg_sel && !reg_write) reg_rdata <= read_value;
        end
    end

    // ------------------------------------------------------------------------
    // Crossings into the reference domain
    // ------------------------------------------------------------------------

    always_ff @(posedge refclk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            phase_sync    <= 2'b00;
            count_sync[0] <= '0;
            count_sync[1] <= '0;
            watchdog_sync <= 2'b00;
            watchdog_ack  <= 1'b0;
            beat          <= 3'd0;
            beat_gray     <= 3'd0;
        end else begin
            phase_sync    <= {phase_sync[0], phase_ok};
            count_sync[0] <= count_gray;
            count_sync[1] <= count_sync[0];
            watchdog_sync <= {watchdog_sync[0], watchdog_fire};
            watchdog_ack  <= watchdog_sync[1];
            beat          <= beat + 3'd1;
            beat_gray     <= (beat + 3'd1) ^ ((beat + 3'd1) >> 1);
        end
    end

    assign phase_good    = phase_sync[1];
    assign count_now     = from_gray(count_sync[1]);
    assign measured      = count_now - count_mark;
    assign watchdog_seen = watchdog_sync[1];

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic active;
    assign active = (state == LOCK) || (state == DUTY) || (state == READY);

    always_ff @(posedge refclk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            state         <= IDLE;
            timer         <= '0;
            trial_bit     <= 2'd3;
            band_code     <= BAND_RESET;
            gain_high     <= 1'b0;
            count_mark    <= '0;
            low_count     <= '0;
            measured_code <= ICP_RESET;
            retry         <= 1'b0;
            ok_run        <= '0;
            bad_run       <= '0;
            duty_armed    <= 1'b0;
            lock_flag     <= 1'b0;
            lol_sticky    <= 1'b0;
            fail_flag     <= 1'b0;
            lost_sticky   <= 1'b0;
        end else begin
            timer <= timer + 10'd1;
            if (watchdog_seen)  lol_sticky <= 1'b1;
            else if (lol_clear) lol_sticky <= 1'b0;

            // The SAR holds lost_seen until it is disabled, so a written one
            // clears the bit only once the SAR has restarted, as lol holds
            // while the watchdog fires. The sequence goes on either way.
            if (duty_lost)       lost_sticky <= 1'b1;
            else if (lost_clear) lost_sticky <= 1'b0;

            if (!ctrl_enable) begin
                state     <= IDLE;
                lock_flag <= 1'b0;
                fail_flag <= 1'b0;
                retry     <= 1'b0;

            end else if (restart && state != IDLE && state != BIAS) begin
                state     <= BAND;
                timer     <= '0;
                trial_bit <= 2'd3;
                band_code <= 4'b1000;
                lock_flag <= 1'b0;
                fail_flag <= 1'b0;
                retry     <= 1'b0;

            end else if (watchdog_seen && active) begin
                lock_flag  <= 1'b0;
                timer      <= '0;
                retry      <= 1'b0;
                trial_bit  <= 2'd3;
                band_code  <= 4'b1000;
                if (ctrl_auto_relock) state <= BAND;
                else                  state <= LOST;

            end else begin
                case (state)
                    IDLE: begin
                        timer <= '0;
                        state <= BIAS;
                    end

                    BIAS: begin
                        if (timer == 10'(BIAS_CYCLES - 1)) begin
                            timer     <= '0;
                            trial_bit <= 2'd3;
                            band_code <= 4'b1000;
                            state     <= BAND;
                        end
                    end

                    // Binary band search at vmid. A trial is fast when fbclk
                    // reached the window's count before its closing reference
                    // edge. An equal count is decided by the order of those
                    // two edges, because the gate is sampled on fbclk.
                    BAND: begin
                        if (band_override) begin
                            if (timer == 10'(BAND_SETTLE - 1)) begin
                                timer     <= '0;
                                gain_high <= 1'b0;
                                state     <= GAIN;
                            end
                        end else begin
                            if (timer == 10'(BAND_SETTLE - 1)) count_mark <= count_now;
                            if (timer == 10'(BAND_TRIAL - 1)) begin
                                timer <= '0;
                                if (measured < COUNT_BITS'(BAND_WINDOW)) band_code[trial_bit] <= 1'b0;
                                if (trial_bit != 2'd0) begin
                                    band_code[trial_bit - 2'd1] <= 1'b1;
                                    trial_bit <= trial_bit - 2'd1;
                                end else begin
                                    gain_high <= 1'b0;
                                    state     <= GAIN;
                                end
                            end
                        end
                    end

                    // Counts at vlo and vhi. The ring is out of reach when N
                    // is not between them.
                    GAIN: begin
                        if (timer == 10'(GAIN_SETTLE - 1)) count_mark <= count_now;
                        if (timer == 10'(GAIN_STEP - 1)) begin
                            timer <= '0;
                            if (!gain_high) begin
                                low_count <= measured;
                                gain_high <= 1'b1;
                            end else if (low_count > COUNT_BITS'(GAIN_WINDOW)
                                         || measured < COUNT_BITS'(GAIN_WINDOW)
                                         || measured <= low_count) begin
                                fail_flag <= 1'b1;
                                state     <= FAIL;
                            end else begin
                                measured_code <= gain_code(measured - low_count);
                                ok_run        <= '0;
                                state         <= LOCK;
                            end
                        end
                    end

                    LOCK: begin
                        if (timer < 10'(LOCK_SETTLE + 2) || !phase_good) ok_run <= '0;
                        else                                             ok_run <= ok_run + 7'd1;

                        if (ok_run == 7'(LOCK_CYCLES - 1) && phase_good && timer >= 10'(LOCK_SETTLE + 2)) begin
                            lock_flag  <= 1'b1;
                            duty_armed <= 1'b0;
                            timer      <= '0;
                            state      <= DUTY;
                        end else if (timer == 10'(LOCK_TIMEOUT - 1)) begin
                            timer <= '0;
                            if (!retry) begin
                                retry     <= 1'b1;
                                trial_bit <= 2'd3;
                                band_code <= 4'b1000;
                                state     <= BAND;
                            end else begin
                                fail_flag <= 1'b1;
                                state     <= FAIL;
                            end
                        end
                    end

                    // A done flag counts only after it was seen low here, so
                    // a flag left from an earlier search cannot end this one.
                    // The timeout is the budget of the SAR's worst search
                    // (DUTY_TIMEOUT above).
                    DUTY: begin
                        if (!dcc_done) duty_armed <= 1'b1;
                        if (!ctrl_dcc_enable || (duty_armed && dcc_done)
                            || timer == 10'(DUTY_TIMEOUT - 1)) begin
                            timer      <= '0;
                            bad_run    <= '0;
                            count_mark <= count_now;
                            state      <= READY;
                        end
                    end

                    READY: begin
                        if (phase_good)                         bad_run <= '0;
                        else if (bad_run != 3'(PHASE_FAILS - 1)) bad_run <= bad_run + 3'd1;

                        if (timer == 10'(MONITOR_WINDOW - 1)) begin
                            timer      <= '0;
                            count_mark <= count_now;
                        end

                        if ((!phase_good && bad_run == 3'(PHASE_FAILS - 1))
                            || (timer == 10'(MONITOR_WINDOW - 1)
                                && (measured > COUNT_BITS'(MONITOR_WINDOW + 1)
                                    || measured < COUNT_BITS'(MONITOR_WINDOW - 1)))) begin
                            lol_sticky <= 1'b1;
                            lock_flag  <= 1'b0;
                            timer      <= '0;
                            retry      <= 1'b0;
                            trial_bit  <= 2'd3;
                            band_code  <= 4'b1000;
                            if (ctrl_auto_relock) state <= BAND;
                            else                  state <= LOST;
                        end
                    end

                    LOST: begin
                        if (ctrl_auto_relock) begin
                            timer     <= '0;
                            trial_bit <= 2'd3;
                            band_code <= 4'b1000;
                            state     <= BAND;
                        end
                    end

                    FAIL: timer <= '0;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Output decode
    // ------------------------------------------------------------------------

    always_comb begin
        bias_next  = 1'b1;
        pump_next  = 1'b0;
        dcc_next   = 1'b0;
        start_next = 1'b0;
        gate_next  = 1'b0;
        psel_next  = PSEL_MID;
        ready_next = 1'b0;

        case (state)
            IDLE: begin
                bias_next = 1'b0;
                psel_next = PSEL_OFF;
            end

            BAND: begin
                if (band_override) begin
                    psel_next = PSEL_LOW;
                end else begin
                    start_next = timer >= 10'(BAND_SETTLE);
                    gate_next  = timer >= 10'(BAND_SETTLE) && timer < 10'(BAND_SETTLE + BAND_WINDOW);
                    if (trial_bit == 2'd0 && timer >= 10'(BAND_SETTLE + BAND_WINDOW)) psel_next = PSEL_LOW;
                end
            end

            GAIN: begin
                start_next = timer >= 10'(GAIN_SETTLE);
                gate_next  = timer >= 10'(GAIN_SETTLE) && timer < 10'(GAIN_SETTLE + GAIN_WINDOW);
                if (timer < 10'(GAIN_SETTLE + GAIN_WINDOW)) psel_next = gain_high ? PSEL_HIGH : PSEL_LOW;
                else                                        psel_next = gain_high ? PSEL_MID : PSEL_HIGH;
            end

            LOCK: begin
                start_next = timer >= 10'(LOCK_SETTLE);
                pump_next  = start_next;
                gate_next  = start_next;
                if (start_next) psel_next = PSEL_OFF;
            end

            DUTY, READY, LOST: begin
                start_next = 1'b1;
                pump_next  = 1'b1;
                gate_next  = 1'b1;
                dcc_next   = ctrl_dcc_enable;
                psel_next  = PSEL_OFF;
                ready_next = state == READY;
            end

            FAIL: start_next = 1'b1;

            default: ;
        endcase
    end

    always_ff @(posedge refclk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            bias_q  <= 1'b0;
            pump_q  <= 1'b0;
            dcc_q   <= 1'b0;
            start_q <= 1'b0;
            gate_q  <= 1'b0;
            psel_q  <= PSEL_OFF;
            ready_q <= 1'b0;
            band_q  <= BAND_RESET;
            icp_q   <= ICP_RESET;
            pdiv    <= NDIV_RESET[4:2];
            sdiv    <= NDIV_RESET[1:0];
        end else begin
            bias_q  <= bias_next;
            pump_q  <= pump_next;
            dcc_q   <= dcc_next;
            start_q <= start_next;
            gate_q  <= gate_next;
            psel_q  <= psel_next;
            ready_q <= ready_next;
            band_q  <= band_override ? band_value : band_code;
            icp_q   <= icp_override ? icp_value : measured_code;
            pdiv    <= ndiv[4:2];
            sdiv    <= ndiv[1:0];
        end
    end

    // ------------------------------------------------------------------------
    // Feedback domain: gated count and reference watchdog
    // ------------------------------------------------------------------------

    // The gate is sampled once, so the order of fbclk against the reference
    // edge that closes the window decides the last count. A whole fbclk
    // period resolves the sample before the counter uses it.
    always_ff @(posedge fbclk or negedge fb_reset_n) begin
        if (!fb_reset_n) begin
            gate_sample  <= 1'b0;
            count_binary <= '0;
            count_gray   <= '0;
        end else begin
            gate_sample <= gate_q;
            if (gate_sample) begin
                count_binary <= count_binary + 1'b1;
                count_gray   <= to_gray(count_binary + 1'b1);
            end
        end
    end

    // watchdog
    always_ff @(posedge fbclk or negedge fb_reset_n) begin
        if (!fb_reset_n) begin
            beat_sync[0]  <= 3'd0;
            beat_sync[1]  <= 3'd0;
            beat_last     <= 3'd0;
            arm_sync      <= 2'b00;
            ack_sync      <= 2'b00;
            idle_edges    <= '0;
            watchdog_fire <= 1'b0;
        end else begin
            beat_sync[0] <= beat_gray;
            beat_sync[1] <= beat_sync[0];
            beat_last    <= beat_sync[1];
            arm_sync     <= {arm_sync[0], pump_q};
            ack_sync     <= {ack_sync[0], watchdog_ack};

            if (beat_moved || !arm_sync[1]) idle_edges <= '0;
            else if (idle_edges != 3'(WATCHDOG_IDLE)) idle_edges <= idle_edges + 3'd1;

            if (arm_sync[1] && !beat_moved && idle_edges == 3'(WATCHDOG_IDLE - 1)) watchdog_fire <= 1'b1;
            else if (ack_sync[1] && beat_moved)                                     watchdog_fire <= 1'b0;
        end
    end

    assign beat_moved = beat_sync[1] != beat_last;

    // ------------------------------------------------------------------------
    // SAR domain
    // ------------------------------------------------------------------------

    // override through a toggle
    always_ff @(posedge sarclk or negedge sar_reset_n) begin
        if (!sar_reset_n) begin
            override_sync     <= 3'b000;
            sar_override      <= 1'b0;
            sar_override_code <= CODE_RESET;
        end else begin
            override_sync <= {override_sync[1:0], duty_toggle};
            // A release keeps the last override code, because the SAR takes
            // the code for two more clocks while its own synchroniser drops.
            if (override_sync[2] != override_sync[1]) begin
                sar_override <= duty_override;
                if (duty_override) sar_override_code <= duty_value;
            end
        end
    end

    // dcc_lost is the lost-pulse detector's flag, a level on the SAR clock
    // with the comparator's latency, and goes to the SAR alone. STATUS takes
    // the SAR's lost_seen through the readout hand-off rather than the flag
    // itself, so it reports a lost pulse on a decision that the SAR acted on
    // while enabled, in the same word as the code that it bounded.
    duty_sar #(
        .SEARCH_WAIT (SEARCH_WAIT),
        .TRACK_WAIT  (TRACK_WAIT),
        .CODE_MIN    (CODE_MIN),
        .CODE_MAX    (CODE_MAX)
    ) sar (
        .clk       (sarclk),
        .rst_n     (rst_n),
        .enable    (dcc_q),
        .hold      (ctrl_dcc_hold),
        .up        (cmp_up),
        .dn        (cmp_dn),
        .lost      (dcc_lost),
        .ovr_en    (sar_override),
        .ovr_code  (sar_override_code),
        .code      (code),
        .done      (sar_done),
        .lost_seen (sar_lost_seen),
        .readout   (sar_readout)
    );

    // Readout hand-off. The SAR side loads the holding register only when
    // the last word was taken, and the reference side takes a word whenever
    // the request toggles, so it never waits on sarclk.
    always_ff @(posedge sarclk or negedge sar_reset_n) begin
        if (!sar_reset_n) begin
            held_code     <= CODE_RESET;
            held_done     <= 1'b0;
            held_lost     <= 1'b0;
            held_request  <= 1'b0;
            held_ack_sync <= 2'b00;
        end else begin
            held_ack_sync <= {held_ack_sync[0], request_ack};
            if (held_request == held_ack_sync[1]) begin
                held_code    <= sar_readout;
                held_done    <= sar_done;
                held_lost    <= sar_lost_seen;
                held_request <= ~held_request;
            end
        end
    end

    always_ff @(posedge refclk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            request_sync <= 3'b000;
            request_ack  <= 1'b0;
            duty_code    <= CODE_RESET;
            dcc_done     <= 1'b0;
            duty_lost    <= 1'b0;
        end else begin
            request_sync <= {request_sync[1:0], held_request};
            if (request_sync[2] != request_sync[1]) begin
                duty_code   <= held_code;
                dcc_done    <= held_done;
                duty_lost   <= held_lost;
                request_ack <= request_sync[1];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // The watchdog acts on the pump and status at once, from the fbclk
    // domain, because the reference domain has stopped.
    assign bias_en  = bias_q;
    assign reg_en   = bias_q;
    assign pump_en  = pump_q & ~watchdog_fire;
    assign dcc_en   = dcc_q;
    assign start    = start_q;
    assign psel     = psel_q;
    assign band     = band_q;
    assign icp      = icp_q;
    assign ready    = ready_q & ~watchdog_fire;
    assign lock     = lock_flag & ~watchdog_fire;
    assign lol      = lol_sticky | watchdog_fire;
    assign cal_fail = fail_flag;

endmodule
