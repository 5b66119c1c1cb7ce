`timescale 1ns / 1ps

module dialrange_cal_tb;

    localparam real CLOCK_NS = 20.0;
    localparam real TARGET_HZ = 4.545e6;
    localparam real COMPARE = 352.0;
    // reset release, the wait, six steps at their timeout and the final choice
    localparam int  DONE_CLOCKS = 2 + 256 + 6 * 1023 + 2;
    localparam int  QUIET_CLOCKS = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] range = 2'd1;
    logic [3:0] rsel;
    logic [4:0] trim;
    logic       cal;
    logic       done;
    logic       err;
    wire        osc;

    int failures = 0;
    int checks = 0;
    string case_name = "start";
    logic check_counts = 1'b1;
    int released_at = 0;
    int clocks = 0;

    always #(CLOCK_NS / 2) clk = ~clk;
    always @(posedge clk) clocks++;

    dialrange_cal dut (
        .clk(clk), .rst_n(rst_n), .osc(osc), .range(range),
        .rsel(rsel), .trim(trim), .cal(cal), .done(done), .err(err)
    );

    oscillator_model model (.code(trim), .osc(osc));

    task automatic check(input logic good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // gain law of the trim array in diode units
    function automatic real diode_units(input int code);
        real units;
        units = 7.69;
        if (!code[4]) units += 2.17;
        if (!code[3]) units += 1.09;
        if (!code[2]) units += 0.54;
        if (!code[1]) units += 0.27;
        if (!code[0]) units += 0.136;
        return units;
    endfunction

    // a part whose code `code` runs at `hertz`
    task automatic load_law(input int code, input real hertz);
        for (int trial = 0; trial < 32; trial++)
            model.period_ps[trial] = 1e12 * diode_units(trial) / (diode_units(code) * hertz);
        model.fixed_ps = 0.0;
    endtask

    // a part with whole tick counts, `step` ticks a code, `above` ticks at code + 1
    task automatic load_ticks(input int code, input int at_code, input int above, input int step);
        for (int trial = 0; trial < 32; trial++)
            model.period_ps[trial] = 1000.0 * CLOCK_NS / 32.0
                                     * (trial <= code ? at_code + step * (code - trial) : above - step * (trial - code - 1));
        model.fixed_ps = 0.0;
    endtask

    function automatic real ticks_at(input int code);
        return 32.0 * (model.fixed_ps > 0.0 ? model.fixed_ps : model.period_ps[code]) / (1000.0 * CLOCK_NS);
    endfunction

    function automatic real distance(input real ticks);
        return ticks > COMPARE ? ticks - COMPARE : COMPARE - ticks;
    endfunction

    // the code whose count lies nearest the compare point, the lower one on a tie
    function automatic int nearest_code();
        int best = 0;
        for (int trial = 1; trial < 32; trial++)
            if (distance(ticks_at(trial)) < distance(ticks_at(best)))
                best = trial;
        return best;
    endfunction

    // a target more than half an end step beyond code 0 or code 31
    function automatic logic beyond_ends(input int code);
        if (code == 0)
            return ticks_at(0) < COMPARE && 2.0 * distance(ticks_at(0)) > ticks_at(0) - ticks_at(1);
        if (code == 31)
            return ticks_at(31) > COMPARE && 2.0 * distance(ticks_at(31)) > ticks_at(30) - ticks_at(31);
        return 1'b0;
    endfunction

    // first step after the wait of 256 clocks and the two clocks of reset release
    logic first_step = 1'b0;
    int   since_release;
    always @(posedge dut.gclk)
        if (rst_n && first_step) begin
            since_release++;
            if (dut.closing || dut.expired) begin
                first_step = 1'b0;
                if (dut.expired)
                    check(since_release == 2 + 256 + 1023, $sformatf("first step timed out %0d clocks after release", since_release));
                else if (check_counts)
                    check(since_release >= 255.0 + 34.0 * ticks_at(dut.code) / 32.0
                          && since_release <= 262.0 + 35.0 * ticks_at(dut.code) / 32.0,
                          $sformatf("first step ended %0d clocks after release", since_release));
            end
        end

    // search steps for the comparison with search()
    int gated_edges = 0;
    always @(posedge dut.gclk) begin
        gated_edges++;
        if (rst_n && (dut.closing || dut.expired)) begin
            if (dut.expired)
                $display("step %0d timeout", dut.code);
            else begin
                $display("step %0d %0d", dut.code, dut.window);
                if (check_counts)
                    check(dut.window == $floor(ticks_at(dut.code)) || dut.window == $ceil(ticks_at(dut.code)),
                          $sformatf("code %0d counted %0d ticks where the model gives %.2f",
                                    dut.code, dut.window, ticks_at(dut.code)));
            end
        end
    end

    // compare rule: a count of 352 or more, or a timeout, keeps the trial bit
    logic       keep;
    logic [4:0] trial_code;
    logic [9:0] trial_ticks;
    logic [4:0] expected_code;
    always @(posedge dut.gclk)
        if (rst_n && (dut.closing || dut.expired) && dut.mask != 5'd0) begin
            trial_code = dut.code;
            trial_ticks = dut.window;
            keep = dut.expired || dut.window >= COMPARE;
            expected_code = keep ? dut.code : dut.code & ~dut.mask;
            if (!dut.mask[0])
                expected_code = expected_code | dut.mask >> 1;
            @(negedge clk);
            if (rst_n)
                check(trim === expected_code, $sformatf("after %0d ticks at code %0d the logic moved to code %0d, not %0d",
                                                        trial_ticks, trial_code, trim, expected_code));
        end

    // outputs while calibrating
    logic calibrating_ok = 1'b1;
    always @(negedge clk)
        if (rst_n && !done && calibrating_ok && (rsel !== 4'b0100 || cal !== 1'b1 || err === 1'bx)) begin
            calibrating_ok = 1'b0;
            check(1'b0, $sformatf("while calibrating rsel %b cal %b err %b", rsel, cal, err));
        end

    task automatic start_search(input real phase_ns, input logic oscillating);
        rst_n = 1'b0;
        model.running = 1'b0;
        repeat (4) @(posedge clk);
        check(trim === 5'd16 && cal === 1'b1 && done === 1'b0 && err === 1'b0 && rsel === 4'b0100,
              $sformatf("in reset trim %0d cal %b done %b err %b rsel %b", trim, cal, done, err, rsel));
        #(phase_ns);
        model.running = oscillating;
        @(negedge clk);
        rst_n = 1'b1;
        released_at = clocks;
        since_release = 0;
        first_step = 1'b1;
        calibrating_ok = 1'b1;
        $display("begin");
    endtask

    task automatic wait_done();
        while (!done && clocks - released_at < DONE_CLOCKS)
            @(posedge clk);
        check(done === 1'b1, $sformatf("done not set %0d clocks after reset release", DONE_CLOCKS));
        check(^{trim, err} !== 1'bx, $sformatf("code %b err %b at done", trim, err));
        if (done === 1'b1 && ^{trim, err} !== 1'bx)
            $display("result %0d %0d", trim, err);
    endtask

    // gated clock and outputs still, rsel on the host range
    task automatic check_idle();
        int edges;
        logic [4:0] code;
        logic flag;
        code = trim;
        flag = err;
        repeat (2) @(posedge clk);
        edges = gated_edges;
        repeat (QUIET_CLOCKS) @(posedge clk);
        edges = gated_edges - edges;
        check(edges == 0, $sformatf("%0d gated clock edges after done", edges));
        check(trim === code && err === flag && done === 1'b1 && cal === 1'b0, "outputs moved after done");
        check(rsel === 4'b0001 << range, $sformatf("rsel %b on range %0d after done", rsel, range));
    endtask

    task automatic run_case(input string name, input int expect_code, input logic expect_err, input real phase_ns,
                            input logic oscillating = 1'b1);
        case_name = name;
        $display("case %s", name);
        start_search(phase_ns, oscillating);
        wait_done();
        if (done === 1'b1) begin
            check(trim === expect_code[4:0], $sformatf("code %0d where %0d was expected", trim, expect_code));
            check(err === expect_err, $sformatf("err %b where %b was expected", err, expect_err));
            check_idle();
        end
    endtask

    // a part of the given law, judged against the nearest code
    task automatic run_part(input string name, input real phase_ns);
        int best = nearest_code();
        run_case(name, best, beyond_ends(best), phase_ns);
    endtask

    initial begin
        real step;
        real offset;
        int  exact [4];

        exact = '{16, 20, 31, 1};
        #1;

        // target at every code, a fifth of a step off towards alternate neighbours
        for (int code = 0; code < 32; code++) begin
            if (code % 2 == 0 && code < 31)
                offset = 0.2 * (diode_units(code) / diode_units(code + 1) - 1.0);
            else
                offset = -0.2 * (1.0 - diode_units(code) / diode_units(code - 1));
            load_law(code, TARGET_HZ * (1.0 + offset));
            check(nearest_code() == code, $sformatf("model puts the target off code %0d", code));
            run_part($sformatf("target_at_%0d", code), 1.3 * code);
        end

        // a count of exactly 352 keeps the bit
        foreach (exact[index]) begin
            load_law(exact[index], 32.0 / (COMPARE * CLOCK_NS * 1e-9));
            run_part($sformatf("compare_point_at_%0d", exact[index]), 3.3);
        end

        // wide step at mid-scale, the nearer code above and below the step
        for (int trial = 0; trial < 32; trial++)
            model.period_ps[trial] = 1e12 / (TARGET_HZ * (1.0 + (trial >= 16 ? 0.88 + 1.2 * (trial - 16)
                                                                                 : -2.06 + 1.2 * (trial - 15)) / 100.0));
        run_case("wide_step_upper", 16, 1'b0, 3.0);
        for (int trial = 0; trial < 32; trial++)
            model.period_ps[trial] = 1e12 / (TARGET_HZ * (1.0 + (trial >= 16 ? 2.06 + 1.2 * (trial - 16)
                                                                                 : -0.88 + 1.2 * (trial - 15)) / 100.0));
        run_case("wide_step_lower", 15, 1'b0, 7.0);

        // equal distances on whole counts: the lower code, and no err at exactly half an end step
        load_ticks(15, 356, 348, 8);
        run_case("tie_at_15", 15, 1'b0, 3.3);
        load_ticks(0, 356, 348, 8);
        run_case("tie_at_0", 0, 1'b0, 3.3);
        load_ticks(-1, 0, 348, 8);
        run_case("half_step_below_code_0", 0, 1'b0, 3.3);
        load_ticks(-1, 0, 347, 8);
        run_case("past_half_step_below_code_0", 0, 1'b1, 3.3);
        load_ticks(31, 356, 0, 8);
        run_case("half_step_above_code_31", 31, 1'b0, 3.3);
        load_ticks(31, 357, 0, 8);
        run_case("past_half_step_above_code_31", 31, 1'b1, 3.3);

        // target beyond either end
        step = diode_units(0) / diode_units(1) - 1.0;
        load_law(0, TARGET_HZ * (1.0 + 0.8 * step));
        run_case("below_code_0_by_0.8_step", 0, 1'b1, 5.0);
        load_law(0, TARGET_HZ * 1.03);
        run_case("below_code_0_by_3pct", 0, 1'b1, 11.0);
        step = diode_units(30) / diode_units(31) - 1.0;
        load_law(31, TARGET_HZ * (1.0 - 0.8 * step));
        run_case("above_code_31_by_0.8_step", 31, 1'b1, 2.0);
        load_law(31, TARGET_HZ * 0.97);
        run_case("above_code_31_by_3pct", 31, 1'b1, 13.0);

        // no oscillation: every step times out as slow
        model.level = 1'b0;
        run_case("open_pin_low", 31, 1'b1, 0.0, 1'b0);
        model.level = 1'b1;
        run_case("open_pin_high", 31, 1'b1, 0.0, 1'b0);
        model.level = 1'b0;

        // code 0 stalls on its second count
        load_law(0, TARGET_HZ * 1.05);
        model.period_ps[0] = 1e7;
        run_case("code_0_stalls", 0, 1'b1, 6.0);

        // too slow to finish a step in time
        model.fixed_ps = 1e12 / 1.5e6;
        run_case("slow_1.5MHz", 31, 1'b1, 4.0);

        // shorted pin, counted at its alias in the 50 MHz clock
        check_counts = 1'b0;
        load_law(0, 70e6);
        run_case("shorted_pin_70MHz", 0, 1'b1, 1.0);
        check_counts = 1'b1;

        // reset in the middle of a search
        load_law(20, TARGET_HZ);
        case_name = "reset_mid_search";
        $display("case %s", case_name);
        start_search(6.0, 1'b1);
        repeat (256 + 1500) @(posedge clk);
        check(done === 1'b0 && trim !== 5'd16, "search not under way before the reset");
        #3 rst_n = 1'b0;
        #1;
        check(trim === 5'd16 && cal === 1'b1 && done === 1'b0 && err === 1'b0 && rsel === 4'b0100,
              $sformatf("reset did not act at once: trim %0d cal %b done %b err %b rsel %b", trim, cal, done, err, rsel));
        run_case("reset_mid_search", 20, 1'b0, 9.0);

        // range change after done, then calibration again from a reset
        case_name = "range_after_done";
        for (int host = 0; host < 4; host++) begin
            range = host[1:0];
            check_idle();
        end
        range = 2'd3;
        load_law(9, TARGET_HZ);
        run_case("again_after_done", 9, 1'b0, 8.0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
