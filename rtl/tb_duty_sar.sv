// ----------------------------------------------------------------------------
// tb_duty_sar.sv  duty SAR around a behavioural duty loop
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

// The cases with fixed search trails take the clamp to hold codes 32 to 96,
// as the corrector's range of at least 20% each way at 0.6% a code needs.
module tb_duty_sar;

    localparam int  PERIOD       = 16000;
    localparam real LSB_PCT      = 0.6;
    localparam real TRIM_LSB     = 2.0;
    localparam real WINDOW_LSB   = 1.0;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       hold;
    logic       up;
    logic       dn;
    logic       lost;
    logic       ovr_en;
    logic [6:0] ovr_code;
    logic [6:0] code;
    logic       done;
    logic       lost_seen;
    logic [6:0] readout;

    real        duty_in;
    int         lost_low;
    int         lost_high;
    logic       lost_model;
    logic       lost_stale;
    bit         stale_lost;
    int         stale_flags;
    int         lost_entries;
    int         outside_codes;
    bit         watch_clamp;
    int         passed;
    int         failed;
    int         errors;
    int         unknown_outputs;
    bit         watch_unknown;
    real        sign [2];
    bit         record;
    logic [6:0] trail [8];
    int         trail_length;
    int         readout_changes;
    logic [6:0] last_code;
    logic [6:0] last_readout;

    // Rising edges from enable to done: two through the enable synchroniser,
    // the first decision, six more bits of SEARCH_WAIT + 1 edges each, and
    // one edge for enable's phase.
    int         search_limit;

    duty_sar dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .hold     (hold),
        .up       (up),
        .dn       (dn),
        .lost     (lost),
        .ovr_en   (ovr_en),
        .ovr_code (ovr_code),
        .code     (code),
        .done     (done),
        .lost_seen(lost_seen),
        .readout  (readout)
    );

    always #(PERIOD/2) clk = ~clk;

    // duty loop model
    function automatic real residual(input logic [6:0] value);
        return (duty_in + (real'(value) - 64.0) * LSB_PCT - 50.0) / LSB_PCT;
    endfunction

    function automatic real duty_out(input logic [6:0] value);
        real r;
        real trim;
        r = residual(value);
        trim = (r > TRIM_LSB) ? TRIM_LSB : ((r < -TRIM_LSB) ? -TRIM_LSB : r);
        return 50.0 + (r - trim) * LSB_PCT;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Codes at or below lost_low and at or above lost_high lose pulses: out
    // runs at half the ring frequency with 50% duty, which the comparator
    // cannot tell from a corrected clock.
    function automatic bit loses(input logic [6:0] value);
        return int'(value) <= lost_low || int'(value) >= lost_high;
    endfunction

    // The window comparator decides on the rising edge from the code of the
    // period before, like the latched comparator on sarclk, and the lost
    // flag comes with the same latency.
    always @(posedge clk) begin
        up         <= !loses(code) && residual(code) < -WINDOW_LSB;
        dn         <= !loses(code) && residual(code) > WINDOW_LSB;
        lost_model <= loses(code);
    end

    // A forced lost flag on every edge whose decision the SAR skips as stale,
    // set from the SAR's wait count half a period before that edge.
    always @(negedge clk)
        lost_stale <= stale_lost && dut.state != 2'd0 && dut.wait_count != '0;

    assign lost = stale_lost ? lost_stale : lost_model;

    // unknown outputs, codes outside the clamp, entries into codes that lose
    // pulses, code changes and readout changes, on the rising edge, half a
    // period after the code leaves
    always @(posedge clk) begin
        if (watch_unknown && ($isunknown(code) || $isunknown(done) || $isunknown(lost_seen)
                              || $isunknown(readout)))
            unknown_outputs <= unknown_outputs + 1;
        if (watch_clamp && (int'(code) < dut.CODE_MIN || int'(code) > dut.CODE_MAX))
            outside_codes <= outside_codes + 1;
        if (code != last_code && loses(code)) lost_entries <= lost_entries + 1;
        if (stale_lost && lost) stale_flags <= stale_flags + 1;
        if (record && code != last_code) begin
            if (trail_length < 8) trail[trail_length] <= code;
            trail_length <= trail_length + 1;
        end
        if (record && readout != last_readout) readout_changes <= readout_changes + 1;
        last_code    <= code;
        last_readout <= readout;
    end

    // bookkeeping
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            errors++;
            if (errors <= 4) $display("    %0t ps: %s (code %0d, readout %0d, done %0b, lost_seen %0b)",
                                      $time, what, code, readout, done, lost_seen);
        end
    endtask

    task automatic finish_case(input string name);
        if (errors == 0) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %0d errors", name, errors);
        end
        errors = 0;
    endtask

    // Waits for count rising edges and past the falling edge after the last,
    // on which the SAR's code leaves.
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(3*PERIOD/4);
    endtask

    task automatic reset_between_edges();
        @(negedge clk);
        #(PERIOD/4);
        rst_n = 1'b0;
        #1000;
        check(code === 7'd64 && done === 1'b0 && lost_seen === 1'b0 && readout === 7'd64,
              "outputs not at reset values");
        clocks(3);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Raises enable and counts rising edges until done.
    task automatic search(input int limit);
        int taken;
        @(negedge clk);
        enable = 1'b1;
        taken = 0;
        while (done !== 1'b1 && taken < limit + 4) begin
            @(posedge clk);
            #1;
            taken++;
        end
        check(taken <= limit, $sformatf("search took %0d clocks", taken));
        // the last code leaves on the falling edge
        @(negedge clk);
        #1;
    endtask

    // input duty whose ideal code is target, in codes
    function automatic real duty_for(input real target);
        return 50.0 - (target - 64.0) * LSB_PCT;
    endfunction

    task automatic check_settled(input string where);
        check(magnitude(residual(code)) <= WINDOW_LSB + 1e-9,
              $sformatf("%s: residual %.2f LSB", where, residual(code)));
        check(magnitude(duty_out(code) - 50.0) < 1e-9,
              $sformatf("%s: output duty %.3f%%", where, duty_out(code)));
    endtask

    // expected holds the codes that the search applies, first code highest
    task automatic search_case(input string name, input real duty, input int steps,
                               input logic [6:0][6:0] expected);
        duty_in = duty;
        enable  = 1'b0;
        reset_between_edges();
        clocks(3);
        trail_length = 0;
        readout_changes = 0;
        record = 1'b1;
        search(search_limit);
        @(negedge clk);
        #1;
        record = 1'b0;
        check_settled(name);
        check(trail_length == steps, $sformatf("%0d code changes, expected %0d",
                                               trail_length, steps));
        for (int i = 0; i < steps && i < trail_length; i++)
            check(trail[i] == expected[6-i], $sformatf("step %0d to %0d, expected %0d",
                                                       i, trail[i], expected[6-i]));
        clocks(2);
        check(readout == code, "readout differs from the held code");
        check(readout_changes == 0, "readout moved during the search");
        finish_case(name);
    endtask

    initial begin
        int         taken;
        logic [6:0] previous;
        logic [6:0] held_code;
        logic [6:0] held_readout;
        logic [6:0] target;
        logic [6:0] lowest;
        logic [6:0] highest;
        real        aim;
        int         lost_top;
        int         lost_bottom;

        search_limit = 4 + 6 * (dut.SEARCH_WAIT + 1);
        clk = 1'b0;
        rst_n = 1'b1;
        enable = 1'b0;
        hold = 1'b0;
        ovr_en = 1'b0;
        ovr_code = 7'd0;
        duty_in = 50.0;
        passed = 0;
        failed = 0;
        errors = 0;
        unknown_outputs = 0;
        watch_unknown = 1'b0;
        sign = '{1.0, -1.0};
        record = 1'b0;
        trail_length = 0;
        readout_changes = 0;
        lost_low = -1;
        lost_high = 128;
        // codes that lose pulses in the lost cases, four inside each end of
        // the clamp
        lost_top = dut.CODE_MAX - 4;
        lost_bottom = dut.CODE_MIN + 4;
        lost_model = 1'b0;
        lost_stale = 1'b0;
        stale_lost = 1'b0;
        stale_flags = 0;
        lost_entries = 0;
        outside_codes = 0;
        watch_clamp = 1'b0;

        // reset values
        clocks(2);
        reset_between_edges();
        watch_unknown = 1'b1;
        watch_clamp = 1'b1;
        clocks(4);
        check(code == 7'd64 && done == 1'b0 && lost_seen == 1'b0 && readout == 7'd64, "idle after reset");
        finish_case("reset values");

        // binary search from both ends of the input range
        search_case("search from 35.1%", 35.1, 6, {7'd96, 7'd80, 7'd88, 7'd92, 7'd90, 7'd89, 7'd0});
        search_case("search from 64.9%", 64.9, 7, {7'd32, 7'd48, 7'd40, 7'd44, 7'd42, 7'd41, 7'd40});

        // every input from 35 to 65% in 0.1% steps
        for (int step = 0; step <= 300; step++) begin
            duty_in = 35.0 + 0.1 * step;
            enable  = 1'b0;
            clocks(3);
            search(search_limit);
            check_settled($sformatf("input %.1f%%", duty_in));
        end
        finish_case("search over 35 to 65%");

        // every target from 0.45 codes below the clamp to 0.45 above it in
        // steps of 0.3 codes, each ended within one code
        for (int step = 0; step * 3 <= (dut.CODE_MAX - dut.CODE_MIN) * 10 + 9; step++) begin
            aim = real'(dut.CODE_MIN) - 0.45 + 0.3 * step;
            duty_in = duty_for(aim);
            enable  = 1'b0;
            clocks(3);
            search(search_limit);
            check_settled($sformatf("target %.2f", aim));
            check(lost_seen == 1'b0, "lost_seen without a lost pulse");
        end
        finish_case("search to every target inside the clamp");

        // A residual inside the dead band must hold the code.
        enable = 1'b0;
        duty_in = 50.0 + 0.4 * LSB_PCT;
        clocks(3);
        search(search_limit);
        check(code == 7'd64, "search did not end at 64");
        foreach (sign[i]) begin
            held_code = code;
            held_readout = readout;
            duty_in = 50.0 - (real'(code) - 64.0) * LSB_PCT + sign[i] * 0.4 * LSB_PCT;
            repeat (64) begin
                clocks(1);
                check(code == held_code && readout == held_readout,
                      $sformatf("code moved inside the dead band (%.1f LSB)", residual(held_code)));
            end
            check_settled("dead band");
        end
        finish_case("dead band holds the code (0.4 LSB)");

        // A residual of 1.4 LSB moves the code once and then holds.
        foreach (sign[i]) begin
            held_code = code;
            target = (sign[i] > 0.0) ? held_code - 7'd1 : held_code + 7'd1;
            duty_in = 50.0 - (real'(code) - 64.0) * LSB_PCT + sign[i] * 1.4 * LSB_PCT;
            clocks(dut.TRACK_WAIT + 4);
            check(code == target, "no single step");
            repeat (64) begin
                clocks(1);
                check(code == target, "code moved after its step");
            end
            check_settled("single step");
        end
        finish_case("tracking steps once out of the dead band");

        // slow drift of 1 LSB in 30 clocks, up and back
        held_code = code;
        previous = code;
        repeat (300) begin
            duty_in += LSB_PCT / 30.0;
            clocks(1);
            check(code == previous || code == previous - 7'd1, "code did not follow a rising duty");
            check(magnitude(duty_out(code) - 50.0) < 1e-9, "output duty left 50% on a rising duty");
            previous = code;
        end
        check(int'(held_code) - int'(code) >= 9, "code did not follow ten LSB of drift");
        repeat (300) begin
            duty_in -= LSB_PCT / 30.0;
            clocks(1);
            check(code == previous || code == previous + 7'd1, "code did not follow a falling duty");
            check(magnitude(duty_out(code) - 50.0) < 1e-9, "output duty left 50% on a falling duty");
            previous = code;
        end
        finish_case("tracking a slow drift");

        // override, then tracking from the override code
        target = code;
        ovr_code = 7'(dut.CODE_MIN + 6);
        @(negedge clk);
        ovr_en = 1'b1;
        clocks(3);
        check(code == ovr_code, "override code not applied");
        repeat (20) begin
            clocks(1);
            check(code == ovr_code && readout == ovr_code, "override code not held");
        end
        @(negedge clk);
        ovr_en = 1'b0;
        previous = code;
        taken = 0;
        while (magnitude(residual(code)) > WINDOW_LSB && taken < 400) begin
            clocks(1);
            check(code == previous || code == previous + 7'd1, "code did not step up by one");
            previous = code;
            taken++;
        end
        check(taken <= (int'(target) - dut.CODE_MIN - 6) * (dut.TRACK_WAIT + 1) + 8,
              $sformatf("tracking back from override took %0d clocks", taken));
        check(done == 1'b1, "done fell during override");
        check_settled("after override");
        enable = 1'b0;
        ovr_code = 7'(dut.CODE_MAX);
        ovr_en = 1'b1;
        clocks(4);
        check(int'(code) == dut.CODE_MAX && done == 1'b0, "override while disabled");
        ovr_en = 1'b0;
        clocks(4);
        check(code == 7'd64, "disabled code after override");
        finish_case("override");

        // override codes beyond the clamp are held at its ends, enabled or not
        for (int enabled_case = 0; enabled_case < 2; enabled_case++) begin
            enable = 1'b0;
            duty_in = 50.0;
            clocks(3);
            if (enabled_case == 1) search(search_limit);
            foreach (sign[i]) begin
                ovr_code = (sign[i] > 0.0) ? 7'd127 : 7'd0;
                target = (sign[i] > 0.0) ? 7'(dut.CODE_MAX) : 7'(dut.CODE_MIN);
                @(negedge clk);
                ovr_en = 1'b1;
                clocks(3);
                repeat (10) begin
                    clocks(1);
                    check(code == target && readout == target,
                          $sformatf("override %0d not held at %0d", ovr_code, target));
                end
                if ((sign[i] > 0.0) ? dut.CODE_MAX < 127 : dut.CODE_MIN > 0) begin
                    ovr_code = (sign[i] > 0.0) ? 7'(dut.CODE_MAX + 1) : 7'(dut.CODE_MIN - 1);
                    clocks(3);
                    check(code == target, $sformatf("override %0d not held at %0d", ovr_code, target));
                end
                @(negedge clk);
                ovr_en = 1'b0;
                clocks(4);
            end
        end
        enable = 1'b0;
        clocks(3);
        finish_case("override held inside the clamp");

        // hold during a search and during tracking
        duty_in = 41.0;
        @(negedge clk);
        enable = 1'b1;
        clocks(6);
        hold = 1'b1;
        clocks(3);
        held_code = code;
        repeat (30) begin
            clocks(1);
            check(code == held_code && done == 1'b0, "code moved while held in search");
        end
        hold = 1'b0;
        taken = 0;
        while (done !== 1'b1 && taken < 20) begin
            clocks(1);
            taken++;
        end
        check(done == 1'b1, "search did not finish after hold");
        check_settled("hold in search");
        hold = 1'b1;
        clocks(3);
        held_code = code;
        repeat (60) begin
            duty_in += LSB_PCT / 20.0;
            clocks(1);
            check(code == held_code, "code moved while held in tracking");
        end
        hold = 1'b0;
        clocks(4 * (dut.TRACK_WAIT + 1) + 4);
        check_settled("hold in tracking");
        finish_case("hold");

        // reset in the middle of a search
        enable = 1'b0;
        duty_in = 60.0;
        clocks(3);
        @(negedge clk);
        enable = 1'b1;
        clocks(7);
        reset_between_edges();
        check(done == 1'b0, "done after reset");
        taken = 0;
        while (done !== 1'b1 && taken < search_limit + 2) begin
            clocks(1);
            taken++;
        end
        check(taken <= search_limit + 2, $sformatf("search after reset took %0d clocks", taken));
        check_settled("reset in search");
        finish_case("reset in the middle of a search");

        // disable and search again
        enable = 1'b0;
        clocks(3);
        check(code == 7'd64 && done == 1'b0, "disabled SAR not at mid code");
        duty_in = 45.0;
        search(search_limit);
        check_settled("second search");
        finish_case("enable restarts the search");

        // inputs beyond the range: the search and tracking stop at the clamp
        foreach (sign[i]) begin
            enable = 1'b0;
            duty_in = 50.0 + sign[i] * 40.0;
            target = (sign[i] > 0.0) ? 7'(dut.CODE_MIN) : 7'(dut.CODE_MAX);
            clocks(3);
            lowest = 7'd127;
            highest = 7'd0;
            @(negedge clk);
            enable = 1'b1;
            repeat (search_limit + 40) begin
                clocks(1);
                if (code < lowest) lowest = code;
                if (code > highest) highest = code;
            end
            check(code == target, "search did not end at the end of the clamp");
            check(int'(lowest) >= dut.CODE_MIN && int'(highest) <= dut.CODE_MAX,
                  $sformatf("codes %0d to %0d outside the clamp", lowest, highest));
            check(done == 1'b1 && lost_seen == 1'b0, "done or lost_seen wrong at the clamp");
        end
        finish_case("search toward each end stops at CODE_MIN and CODE_MAX");

        // A search into codes that lose pulses comes back and ends inside,
        // within one code of the target, at the upper and at the lower end.
        foreach (sign[i]) begin
            enable = 1'b0;
            clocks(3);
            lost_low  = (sign[i] > 0.0) ? -1 : lost_bottom;
            lost_high = (sign[i] > 0.0) ? lost_top : 128;
            aim = (sign[i] > 0.0) ? lost_top - 3.7 : lost_bottom + 2.2;
            duty_in = duty_for(aim);
            lost_entries = 0;
            search(search_limit);
            check(lost_entries > 0, "the search met no code that loses pulses");
            check(lost_seen == 1'b1, "lost_seen not set");
            check(!loses(code), "search ended on a code that loses pulses");
            check_settled("search into lost codes");
            lost_entries = 0;
            held_code = code;
            repeat (60) begin
                clocks(1);
                check(code == held_code && lost_seen == 1'b1, "code or lost_seen moved after the search");
            end
            check(lost_entries == 0, "tracking entered a code that loses pulses");
        end
        finish_case("search into codes that lose pulses ends inside");

        // A target beyond codes that lose pulses ends on the last code that
        // keeps them, at each end.
        foreach (sign[i]) begin
            enable = 1'b0;
            clocks(3);
            lost_low  = (sign[i] > 0.0) ? -1 : lost_bottom;
            lost_high = (sign[i] > 0.0) ? lost_top : 128;
            aim = (sign[i] > 0.0) ? lost_top + 2.0 : lost_bottom - 2.0;
            target = (sign[i] > 0.0) ? 7'(lost_top - 1) : 7'(lost_bottom + 1);
            duty_in = duty_for(aim);
            search(search_limit);
            lost_entries = 0;
            repeat (60) begin
                clocks(1);
                check(code == target, $sformatf("code %0d, expected %0d", code, target));
            end
            check(lost_entries == 0 && lost_seen == 1'b1, "code re-entered a lost code or no lost_seen");
        end
        finish_case("target beyond lost codes ends on the last code that keeps pulses");

        // Tracking a drift into codes that lose pulses enters the first of
        // them once, steps back and stays at the bound; an override beyond
        // the bound is held at it too. The codes lose pulses from the end of
        // the search on.
        foreach (sign[i]) begin
            enable = 1'b0;
            clocks(3);
            lost_low = -1;
            lost_high = 128;
            aim = (sign[i] > 0.0) ? lost_top - 14.0 : lost_bottom + 14.0;
            target = (sign[i] > 0.0) ? 7'(lost_top - 1) : 7'(lost_bottom + 1);
            duty_in = duty_for(aim);
            search(search_limit);
            lost_low  = (sign[i] > 0.0) ? -1 : lost_bottom;
            lost_high = (sign[i] > 0.0) ? lost_top : 128;
            lost_entries = 0;
            check(lost_seen == 1'b0 && !loses(code), "the search ended on a lost code");
            repeat (800) begin
                aim += sign[i] / 30.0;
                duty_in = duty_for(aim);
                clocks(1);
            end
            check(code == target, $sformatf("tracking held %0d, expected %0d", code, target));
            check(lost_entries == 1, $sformatf("%0d entries into lost codes", lost_entries));
            check(lost_seen == 1'b1, "lost_seen not set in tracking");
            ovr_code = (sign[i] > 0.0) ? 7'd127 : 7'd0;
            @(negedge clk);
            ovr_en = 1'b1;
            clocks(4);
            check(code == target, "override not held at the bound");
            @(negedge clk);
            ovr_en = 1'b0;
            repeat (40) clocks(1);
            check(code == target && lost_entries == 1, "tracking left the bound after the override");
        end
        finish_case("tracking stops at the bound");

        // Lost flags on every skipped decision change nothing: the search
        // keeps its trail, tracking follows a drift, lost_seen stays low.
        lost_low = -1;
        lost_high = 128;
        enable = 1'b0;
        stale_lost = 1'b1;
        stale_flags = 0;
        search_case("search with lost flags on stale decisions", 35.1, 6,
                    {7'd96, 7'd80, 7'd88, 7'd92, 7'd90, 7'd89, 7'd0});
        previous = code;
        repeat (300) begin
            duty_in += LSB_PCT / 30.0;
            clocks(1);
            check(code == previous || code == previous - 7'd1, "code did not follow a rising duty");
            check(magnitude(duty_out(code) - 50.0) < 1e-9, "output duty left 50%");
            previous = code;
        end
        check(lost_seen == 1'b0, "lost_seen set by a stale decision");
        check(stale_flags >= 20, $sformatf("only %0d stale lost flags", stale_flags));
        stale_lost = 1'b0;
        finish_case("lost on a stale decision is ignored");

        // lost_seen and the bounds clear on a new enable and on reset
        for (int by_reset = 0; by_reset < 2; by_reset++) begin
            enable = 1'b0;
            clocks(3);
            lost_high = lost_top;
            duty_in = duty_for(lost_top + 2.0);
            search(search_limit);
            check(lost_seen == 1'b1 && int'(code) == lost_top - 1, "lost bound not set");
            lost_high = 128;
            if (by_reset == 1) begin
                reset_between_edges();
                check(lost_seen == 1'b0, "lost_seen after reset");
            end else begin
                enable = 1'b0;
                clocks(3);
                check(lost_seen == 1'b0, "lost_seen after disable");
            end
            enable = 1'b0;
            clocks(3);
            search(search_limit);
            check(lost_seen == 1'b0, "lost_seen in a search without lost codes");
            check_settled(by_reset == 1 ? "after reset" : "after a new enable");
        end
        finish_case("lost_seen and bounds clear on a new enable and on reset");

        check(unknown_outputs == 0, $sformatf("%0d clocks with unknown outputs", unknown_outputs));
        finish_case("no unknown output after reset");

        check(outside_codes == 0, $sformatf("%0d clocks with a code outside the clamp", outside_codes));
        finish_case("no code outside the clamp");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "duty SAR bench failed");
        $finish;
    end

endmodule
