// ----------------------------------------------------------------------------
// duty_sar.sv  duty-cycle SAR, binary search then tracking
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

// The window comparator decides on the rising sarclk edge and holds its
// decision for one period, so the decision sampled here was taken on the code
// of the period before. The code leaves on the falling edge and the edge
// array loads it there, half a period after the update, so the first decision
// on a new code is taken half a period after its load and sampled here one
// edge later. The waits count from the load: SEARCH_WAIT and TRACK_WAIT skip
// the stale decision after every code change, and a wait of W gives the
// analog trim W - 1/2 SAR periods from the load to the decision used.
// TRACK_WAIT also keeps a tracking step from following another at once.
//
// Every code that the SAR applies lies within CODE_MIN to CODE_MAX: search
// trials, tracking steps and override codes. The range holds the codes that
// map inputs of 35 to 65% at every corner (32 to 105 in the monitor bench)
// with three codes to spare; the extremes bench shows where the edge array
// still loses pulses inside it, which the lost flag backs. The lost flag from the lost-pulse detector says that
// out missed a ring edge in the previous period; it has the comparator's
// latency and is skipped with it. A lost flag on a decision that is used moves
// the code one step back towards the mid code, bounds the code short of the
// one that lost pulses until reset or a new enable, and sets lost_seen.
module duty_sar #(
    parameter int SEARCH_WAIT = 1,
    parameter int TRACK_WAIT  = 3,
    parameter int CODE_MIN    = 29,
    parameter int CODE_MAX    = 108
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       hold,
    input  logic       up,
    input  logic       dn,
    input  logic       lost,
    input  logic       ovr_en,
    input  logic [6:0] ovr_code,
    output logic [6:0] code,
    output logic       done,
    output logic       lost_seen,
    output logic [6:0] readout
);

    localparam logic [6:0] MID_CODE = 7'd64;
    localparam logic [6:0] LOW_CODE = 7'(CODE_MIN);
    localparam logic [6:0] HIGH_CODE = 7'(CODE_MAX);
    localparam int WAIT_BITS = 4;

    // The mid code is the reset code and the first trial, so the range must
    // hold it.
    if (CODE_MIN < 0 || CODE_MIN > 64 || CODE_MAX < 64 || CODE_MAX > 127) begin : code_range_check
        $error("duty_sar: CODE_MIN to CODE_MAX must hold code 64 within 0 to 127");
    end

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        TRACK
    } state_t;

    logic [1:0]           reset_sync;
    logic                 reset_n;
    logic [1:0]           enable_sync;
    logic [1:0]           hold_sync;
    logic [1:0]           override_sync;
    logic                 enabled;
    logic                 held;
    logic                 overridden;
    state_t               state;
    logic [2:0]           bit_index;
    logic [WAIT_BITS-1:0] wait_count;
    logic [6:0]           trial;
    logic [6:0]           sar_code;
    logic [6:0]           low_bound;
    logic [6:0]           high_bound;
    logic                 raise;
    logic                 lower;
    logic                 clear;
    logic                 upper_half;
    logic                 bound_moves;
    logic [6:0]           low_next;
    logic [6:0]           high_next;
    logic [6:0]           first_trial;
    logic [6:0]           next_trial;
    logic [6:0]           back_code;
    logic [6:0]           step_code;
    logic [6:0]           override_code;

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // controls from the register clock
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_sync   <= 2'b00;
            hold_sync     <= 2'b00;
            override_sync <= 2'b00;
        end else begin
            enable_sync   <= {enable_sync[0], enable};
            hold_sync     <= {hold_sync[0], hold};
            override_sync <= {override_sync[0], ovr_en};
        end
    end
    assign enabled    = enable_sync[1];
    assign held       = hold_sync[1];
    assign overridden = override_sync[1];

    // A decision of both up and dn cannot come from a window comparator and
    // is treated like no decision.
    assign raise = up & ~dn;
    assign lower = dn & ~up;

    // One search step keeps the trial bit on up or on no decision, clears it
    // on dn and sets the next lower bit as the new trial. A residual without
    // a decision lies inside the dead band, so either choice of the trial bit
    // ends within one code of the target.
    function automatic logic [6:0] search_step(input logic [6:0] trial_code, input logic [2:0] index,
                                               input logic clear_bit);
        logic [6:0] next;
        next = trial_code;
        if (clear_bit) next[index] = 1'b0;
        if (index != 3'd0) next[index-3'd1] = 1'b1;
        return next;
    endfunction

    function automatic logic [6:0] limit(input logic [6:0] value, input logic [6:0] low,
                                         input logic [6:0] high);
        if (value > high) return high;
        if (value < low)  return low;
        return value;
    endfunction

    // Lost pulses on a used decision. The code steps back towards the mid
    // code: in the search the trial bit is decided as if the comparator had
    // said so (kept below 64, cleared at or above it), in tracking the code
    // moves by one. The code next to the one that lost pulses becomes the
    // bound on that side, unless no code would be left between the bounds.
    assign upper_half  = sar_code >= MID_CODE;
    assign clear       = lost ? upper_half : lower;
    assign back_code   = upper_half ? sar_code - 7'd1 : sar_code + 7'd1;
    assign bound_moves = lost && (upper_half ? sar_code > low_bound : sar_code < high_bound);
    assign low_next    = (bound_moves && !upper_half) ? back_code : low_bound;
    assign high_next   = (bound_moves && upper_half) ? back_code : high_bound;

    // The search runs on an unlimited trial, and the code applied is the
    // trial held inside the bounds. For a target inside the bounds a decision
    // at the held code agrees with one at the trial, except for a target in
    // the dead band at the upper bound: there the trial bit is kept and every
    // later trial is held at that bound. Either way the search ends within
    // one code of the target.
    assign first_trial = search_step(MID_CODE, 3'd6, clear);
    assign next_trial  = search_step(trial, bit_index, clear);

    // the code of a search decision, and an override code, inside the bounds
    always_comb begin
        if (state == IDLE) step_code = limit(first_trial, low_next, high_next);
        else               step_code = limit(next_trial, low_next, high_next);
        if (enabled) override_code = limit(ovr_code, low_bound, high_bound);
        else         override_code = limit(ovr_code, LOW_CODE, HIGH_CODE);
    end

    // search and tracking
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            bit_index  <= 3'd6;
            wait_count <= '0;
            trial      <= MID_CODE;
            sar_code   <= MID_CODE;
            low_bound  <= LOW_CODE;
            high_bound <= HIGH_CODE;
            done       <= 1'b0;
            lost_seen  <= 1'b0;
        end else if (overridden) begin
            sar_code   <= override_code;
            done       <= enabled;
            wait_count <= WAIT_BITS'(TRACK_WAIT);
            if (enabled) begin
                state      <= TRACK;
            end else begin
                state      <= IDLE;
                bit_index  <= 3'd6;
                trial      <= MID_CODE;
                low_bound  <= LOW_CODE;
                high_bound <= HIGH_CODE;
                lost_seen  <= 1'b0;
            end
        end else if (!enabled) begin
            state      <= IDLE;
            bit_index  <= 3'd6;
            wait_count <= '0;
            trial      <= MID_CODE;
            sar_code   <= MID_CODE;
            low_bound  <= LOW_CODE;
            high_bound <= HIGH_CODE;
            done       <= 1'b0;
            lost_seen  <= 1'b0;
        end else if (!held) begin
            case (state)
                // The mid code has stood through the enable synchroniser,
                // so the first decision needs no wait.
                IDLE: begin
                    trial      <= first_trial;
                    sar_code   <= step_code;
                    low_bound  <= low_next;
                    high_bound <= high_next;
                    if (lost) lost_seen <= 1'b1;
                    bit_index  <= 3'd5;
                    wait_count <= WAIT_BITS'(SEARCH_WAIT);
                    state      <= SEARCH;
                end

                SEARCH: begin
                    if (wait_count != '0) begin
                        wait_count <= wait_count - 1'b1;
                    end else begin
                        trial      <= next_trial;
                        sar_code   <= step_code;
                        low_bound  <= low_next;
                        high_bound <= high_next;
                        if (lost) lost_seen <= 1'b1;
                        if (bit_index == 3'd0) begin
                            state      <= TRACK;
                            done       <= 1'b1;
                            wait_count <= WAIT_BITS'(TRACK_WAIT);
                        end else begin
                            bit_index  <= bit_index - 3'd1;
                            wait_count <= WAIT_BITS'(SEARCH_WAIT);
                        end
                    end
                end

                TRACK: begin
                    if (wait_count != '0) begin
                        wait_count <= wait_count - 1'b1;
                    end else if (lost) begin
                        if (bound_moves) sar_code <= back_code;
                        low_bound  <= low_next;
                        high_bound <= high_next;
                        lost_seen  <= 1'b1;
                        wait_count <= WAIT_BITS'(TRACK_WAIT);
                    end else if (raise && sar_code < high_bound) begin
                        sar_code   <= sar_code + 7'd1;
                        wait_count <= WAIT_BITS'(TRACK_WAIT);
                    end else if (lower && sar_code > low_bound) begin
                        sar_code   <= sar_code - 7'd1;
                        wait_count <= WAIT_BITS'(TRACK_WAIT);
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Readout takes the code only outside a search, so a monitor never reads
    // a partly searched code.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)             readout <= MID_CODE;
        else if (state != SEARCH) readout <= sar_code;
    end

    // Code capture
    // The code lines change on the falling edge of clk, half a SAR period
    // after each update, and the edge array loads them only on a strobe that
    // it makes from this edge in its own clock, so it never takes a code
    // while the lines change.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) code <= MID_CODE;
        else          code <= sar_code;
    end

endmodule
