`timescale 1ns/1ps

module cal_ctrl_tb;

    localparam real TCLK     = 1.0e3 / 19.2;
    localparam real DONE_MAX = 130.0e3;
    localparam real WINDOW   = 6 * TCLK;
    localparam real LIMIT    = 266.0;
    localparam int  NF       = 8;
    localparam int  NTAU     = 3;
    localparam int  NDUMP    = 2;
    localparam int  WATCHDOG = 1024;
    localparam real SPEC_MAX = 150.0e3;
    localparam int  N_PER    = 2;
    localparam int  MAX_FIRST  = 6;
    localparam int  MAX_COUNTS = 4;

    logic       clk = 1'b0;
    logic       rst_n;                      // x at time 0, so the first drive to 0 is a negedge
    logic       sense = 1'b0;
    wire  [3:0] code;
    wire        hold, done, fault;

    cal_ctrl dut (.clk(clk), .rst_n(rst_n), .sense(sense), .code(code), .hold(hold), .done(done),
                  .fault(fault));

    always #(TCLK / 2.0) clk = ~clk;

    // loop model
    real f0_khz;
    real tau_us;
    real ceff;

    function automatic real cfb(input int c);
        cfb = 0.72 + 0.045 * c;
    endfunction

    function automatic real period_ns(input real c, input real f0);
        period_ns = 1.0e6 / f0 * $sqrt(c);
    endfunction

    function automatic real cycles4(input int c, input real f0);
        cycles4 = 4.0 * period_ns(cfb(c), f0) / TCLK;
    endfunction

    function automatic int expected_code(input real f0);
        int c;
        c = 0;
        for (int b = 3; b >= 0; b--)
            if (cycles4(c | (1 << b), f0) <= LIMIT) c = c | (1 << b);
        expected_code = c;
    endfunction

    // Each half period runs on the capacitance the loop has settled to at its start. A code change
    // moves it at once to the new value plus dump_frac of it (a switched-on unit's charge dump, which
    // the transistor runs show as an overshoot of the count), and the excess decays with tau_us.
    // The oscillation starts on start_frac more than code 15's capacitance, as the transistor loop
    // starts with periods up to three times its settled one.
    real dump_frac;
    real start_frac = 0.0;
    logic osc_on = 1'b0;
    logic osc_stop = 1'b0;
    logic stop_level = 1'b0;
    initial begin
        real half, target;
        int  code_seen;
        ceff = cfb(15);
        code_seen = 15;
        forever begin
            if (!osc_on) begin
                sense = 1'b0;
                ceff = cfb(15);
                code_seen = 15;
                wait (osc_on);
                ceff = cfb(15) * (1.0 + start_frac);
                #(0.37 * period_ns(ceff, f0_khz));
            end
            if (osc_stop) begin
                #(period_ns(ceff, f0_khz) / 2.0);
                sense = stop_level;
                wait (!osc_stop);
            end
            target = (code === 4'bxxxx) ? cfb(15) : cfb(code);
            if (code !== 4'bxxxx && code != code_seen) begin
                ceff = target * (1.0 + dump_frac);
                code_seen = code;
            end
            half = period_ns(ceff, f0_khz) / 2.0;
            #(half);
            ceff = target + (ceff - target) * $exp(-half / (tau_us * 1.0e3));
            sense = ~sense;
        end
    end

    // checks
    int   passed = 0, failed = 0;
    real  last_rise = -1.0e9;
    real  t_release;
    logic searching = 1'b0;
    logic after_done = 1'b0;
    logic expect_fault = 1'b0;
    int   bad_code_in_reset, bad_code_change, bad_hold, bad_decision, bad_fault, counted, trial_counts;
    real  t_first_count, cycles_counted;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t, f0 %0.1f kHz, tau %0.1f us, dump %0.2f: %s", $realtime, f0_khz, tau_us,
                     dump_frac, what);
        end
    endtask

    real rises [3] = '{-1.0e9, -1.0e9, -1.0e9};
    always @(posedge sense) begin
        last_rise = $realtime;
        rises[2] = rises[1];
        rises[1] = rises[0];
        rises[0] = $realtime;
    end

    // A trial code goes out a quarter period after a rising edge: the logic takes the quarter from
    // the count that just closed (two periods), and starts from the synchronised edge three cycles
    // late. The first trial's code goes out a quarter of the period before the first count after
    // the count's first edge, and the final code goes out with done, at the edge.
    real first_edge, first_period;
    always @(posedge clk)
        if (dut.state == dut.S_WAIT && dut.rise && dut.edges == dut.N_START - 1) begin
            first_edge = rises[0];
            first_period = rises[0] - rises[1];
        end

    always @(code) begin
        real t, dt, expected;
        t = $realtime;
        #0.001;
        if (rst_n === 1'b1 && !expect_fault) begin
            if (done === 1'b1) begin
                dt = t - last_rise;
                expected = 0.0;
            end else if (code == 4'd8 && dut.bitpos == 2'd3) begin
                dt = t - first_edge;
                expected = first_period / 4.0 + 3.0 * TCLK;
            end else begin
                dt = t - last_rise;
                expected = (rises[0] - rises[2]) / (4.0 * N_PER) + 3.0 * TCLK;
            end
            if (done === 1'b1 ? dt > WINDOW : $abs(dt - expected) > 3.0 * TCLK) begin
                bad_code_change++;
                $display("  code changed to %0d at %0t, %0.0f ns after its edge, %0.0f ns expected",
                         code, t, dt, expected);
            end
        end
    end

    always @(negedge clk) begin
        if (rst_n === 1'b0 && code !== 4'd15) bad_code_in_reset++;
        if (searching && ($realtime - t_release) > 4 * TCLK && hold !== 1'b1 && done !== 1'b1)
            bad_hold++;
        if (after_done && hold !== 1'b0) bad_hold++;
        if (rst_n !== 1'b1 && fault !== 1'b0) bad_fault++;
        if (rst_n === 1'b1 && !expect_fault && fault !== 1'b0) bad_fault++;
        if (rst_n === 1'b1 && fault === 1'b1 && done !== 1'b1) bad_fault++;
    end

    // A bit is kept or dropped on the side of the threshold where the trial code's settled
    // four-period count lies, unless that count is within a cycle and a half of it, and no trial
    // takes more counts than its bound.
    always @(posedge clk) begin
        if (searching && dut.state == dut.S_COUNT && dut.rise && dut.edges == dut.N_PER - 1) begin
            real settled;
            settled = cycles4(code, f0_khz);
            if (counted == 0) t_first_count = $realtime - real'(dut.cnt) * TCLK;
            counted++;
            trial_counts++;
            cycles_counted += real'(dut.cnt);
            if (!dut.pending && dut.decide) begin
                if ($abs(settled - LIMIT) > 1.5 && (dut.keep != (settled <= LIMIT))) begin
                    bad_decision++;
                    $display("  bit %0d of code %0d %s on counts %0d and %0d, settled count %0.1f",
                             dut.bitpos, code, dut.keep ? "kept" : "dropped", dut.last_count, dut.cnt,
                             settled);
                end
                if (trial_counts > ((dut.bitpos == 2'd3) ? MAX_FIRST : MAX_COUNTS)) begin
                    bad_decision++;
                    $display("  bit %0d of code %0d decided after %0d counts", dut.bitpos, code,
                             trial_counts);
                end
                trial_counts = 0;
            end
        end
    end

    task automatic run_case(input real f0, input real tau, input real dump, input real reset_at_us,
                            input real late_us = 0.0, input real start = 0.0, input real done_max_us = 0.0,
                            input bit ramp_edge = 1'b0);
        int   exp_c, alt_lo, alt_hi, final_code;
        real  t_done, t_counted;
        f0_khz = f0;
        tau_us = tau;
        dump_frac = dump;
        start_frac = start;
        bad_code_in_reset = 0; bad_code_change = 0; bad_hold = 0; bad_decision = 0; bad_fault = 0;
        counted = 0; trial_counts = 0; cycles_counted = 0.0;
        searching = 0; after_done = 0; expect_fault = 0;

        // Reset through a stand-in for the supply ramp. The oscillator is already running, or
        // starts late_us after reset release.
        rst_n = 1'b0;
        #1;
        check(code === 4'd15 && hold === 1'b0 && done === 1'b0 && fault === 1'b0, "outputs during reset");
        if (late_us == 0.0) osc_on = 1'b1;
        #(20.0e3);
        check(code === 4'd15, "code = 15 before reset release");
        rst_n = 1'b1;
        t_release = $realtime;
        searching = 1'b1;
        if (late_us > 0.0) begin
            if (ramp_edge) begin
                #(0.5e3);
                sense = 1'b1;
                #(late_us * 1.0e3 - 0.5e3);
            end else begin
                #(late_us * 1.0e3);
            end
            osc_on = 1'b1;
        end

        if (reset_at_us > 0.0) begin
            #(reset_at_us * 1.0e3);
            searching = 1'b0;
            rst_n = 1'b0;
            #1;
            check(code === 4'd15 && hold === 1'b0 && done === 1'b0, "async reset mid-search");
            #(3.0e3);
            counted = 0; trial_counts = 0; cycles_counted = 0.0;
            rst_n = 1'b1;
            t_release = $realtime;
            searching = 1'b1;
        end

        fork : wait_done
            begin @(posedge done); end
            begin #(200.0e3); end
        join_any
        disable wait_done;
        t_done = $realtime - t_release;
        #1;
        searching = 1'b0;
        final_code = code;
        check(done === 1'b1, "done rises");
        check(fault === 1'b0, "no fault at done");
        check(t_done <= ((done_max_us > 0.0) ? done_max_us * 1.0e3 : DONE_MAX + late_us * 1.0e3),
              $sformatf("done %0.1f us after reset release", t_done / 1.0e3));
        #(5 * TCLK);
        after_done = 1'b1;

        // the rule on the settled model; a neighbour only where a boundary count is within a
        // cycle and a half of the threshold
        exp_c  = expected_code(f0);
        alt_lo = exp_c; alt_hi = exp_c;
        if (exp_c < 15 && cycles4(exp_c + 1, f0) < LIMIT + 1.5) alt_hi = exp_c + 1;
        if (exp_c > 0 && cycles4(exp_c, f0) > LIMIT - 1.5) alt_lo = exp_c - 1;
        check(final_code >= alt_lo && final_code <= alt_hi,
              $sformatf("final code %0d, expected %0d", final_code, exp_c));

        // counts run back to back from the first to done
        t_counted = cycles_counted * TCLK;
        check(counted >= 4 && $abs((t_release + t_done - t_first_count) - t_counted) < (counted + 2) * 3 * TCLK,
              $sformatf("%0d counts of %0.1f us in all, from the first count to done %0.1f us",
                        counted, t_counted / 1.0e3, (t_release + t_done - t_first_count) / 1.0e3));

        #(30.0e3);
        check(code == final_code && done === 1'b1, "code and done stay");
        check(bad_code_in_reset == 0, $sformatf("code != 15 in reset (%0d)", bad_code_in_reset));
        check(bad_code_change == 0, $sformatf("code changes off a rising edge (%0d)", bad_code_change));
        check(bad_hold == 0, $sformatf("hold wrong (%0d samples)", bad_hold));
        check(bad_decision == 0, $sformatf("bits decided on an inconclusive count (%0d)", bad_decision));
        check(bad_fault == 0, $sformatf("fault wrong (%0d samples)", bad_fault));

        $display("f0 %6.1f kHz, tau %4.1f us, dump %4.2f: code %2d (expected %2d), fsw %6.1f kHz, %0d counts, done at %6.1f us",
                 f0, tau, dump, final_code, exp_c, 1.0e6 / period_ns(cfb(final_code), f0), counted,
                 t_done / 1.0e3);
        after_done = 1'b0;
        osc_on = 1'b0;
        rst_n = 1'b0;
        #(2.0e3);
    endtask

    // The oscillation never starts (stop_us < 0), or stops stop_us after reset release with sense
    // resting at level. Done must follow the last rising edge, or the release, by the watchdog's
    // count plus the synchroniser's few cycles, never sooner.
    task automatic run_watchdog(input real f0, input real stop_us, input logic level);
        real   t_done, t_quiet;
        string what;
        f0_khz = f0;
        tau_us = 2.0;
        dump_frac = 0.05;
        stop_level = level;
        bad_code_in_reset = 0; bad_hold = 0; bad_fault = 0;
        searching = 0; after_done = 0; expect_fault = 1;

        rst_n = 1'b0;
        #1;
        check(code === 4'd15 && hold === 1'b0 && done === 1'b0 && fault === 1'b0, "outputs during reset");
        if (stop_us >= 0.0) osc_on = 1'b1;
        else sense = level;
        #(20.0e3);
        rst_n = 1'b1;
        t_release = $realtime;
        searching = 1'b1;
        if (stop_us >= 0.0) begin
            #(stop_us * 1.0e3);
            check(dut.state == dut.S_COUNT, "search running when the oscillation stops");
            osc_stop = 1'b1;
        end

        fork : wait_watchdog
            begin @(posedge done); end
            begin #(200.0e3); end
        join_any
        disable wait_watchdog;
        t_done  = $realtime - t_release;
        t_quiet = $realtime - ((last_rise > t_release) ? last_rise : t_release);
        #1;
        searching = 1'b0;
        check(done === 1'b1, "done rises without oscillation");
        check(fault === 1'b1 && code === 4'd15 && hold === 1'b0,
              $sformatf("watchdog outputs: fault %b, code %0d, hold %b", fault, code, hold));
        check(t_quiet >= WATCHDOG * TCLK && t_quiet <= (WATCHDOG + 6) * TCLK,
              $sformatf("done %0.2f us after the last rising edge or the release", t_quiet / 1.0e3));
        if (stop_us < 0.0)
            check(t_done <= SPEC_MAX, $sformatf("done %0.1f us after reset release", t_done / 1.0e3));

        #(5 * TCLK);
        after_done = 1'b1;
        #(30.0e3);
        check(done === 1'b1 && fault === 1'b1 && code === 4'd15, "watchdog outputs stay");
        check(bad_code_in_reset == 0, $sformatf("code != 15 in reset (%0d)", bad_code_in_reset));
        check(bad_hold == 0, $sformatf("hold wrong (%0d samples)", bad_hold));
        check(bad_fault == 0, $sformatf("fault wrong (%0d samples)", bad_fault));

        if (stop_us < 0.0) what = "no oscillation";
        else what = $sformatf("stopped at %0.1f us, sense %b", stop_us, level);
        $display("watchdog, f0 %6.1f kHz, %s: done at %6.1f us, %0.2f us after the last edge",
                 f0, what, t_done / 1.0e3, t_quiet / 1.0e3);
        after_done = 1'b0;
        expect_fault = 1'b0;
        osc_on = 1'b0;
        osc_stop = 1'b0;
        sense = 1'b0;
        rst_n = 1'b0;
        #(2.0e3);
    endtask

    // untrimmed fsw at C0 in kHz, settling constants in us and charge dumps as a share of Cfb
    real fs    [NF]    = '{242.0, 260.0, 300.0, 340.0, 373.0, 281.0, 318.5, 356.0};
    real taus  [NTAU]  = '{0.3, 4.0, 9.0};
    real dumps [NDUMP] = '{0.02, 0.07};

    initial begin
        $timeformat(-9, 1, " ns", 1);
        for (int k = 0; k < NDUMP; k++)
            for (int j = 0; j < NTAU; j++)
                for (int i = 0; i < NF; i++) run_case(fs[i], taus[j], dumps[k], 0.0);
        run_case(300.0, 2.0, 0.07, 37.0);

        // oscillation starting late, at the slowest fsw
        run_case(242.0, 4.0, 0.07, 0.0, 30.0);
        run_case(242.0, 4.0, 0.07, 0.0, 45.0);

        // Start-up as the transistor loop shows it: the first periods up to 1.7 times the settled
        // one, settling with 10 us, 10 to 15 us after a release at 20 us of the supply ramp, 25 to
        // 30 us after one at 5 us. Done within 135 us and 150 us of the release.
        for (int i = 0; i < NF; i++) begin
            run_case(fs[i], 10.0, 0.07, 0.0, 15.0, 2.0, 135.0);
            run_case(fs[i], 10.0, 0.07, 0.0, 30.0, 2.0, 150.0);
        end

        // Sense rises with VDDD just after an early release and stays high until the loop's first
        // edge, so the first trial's period spans most of the start-up.
        run_case(242.0, 10.0, 0.07, 0.0, 30.0, 2.0, 150.0, 1'b1);
        run_case(300.0, 10.0, 0.07, 0.0, 30.0, 2.0, 150.0, 1'b1);

        // watchdog
        run_watchdog(300.0, -1.0, 1'b0);
        run_watchdog(300.0, -1.0, 1'b1);
        run_watchdog(300.0, 15.0, 1'b0);
        run_watchdog(300.0, 40.0, 1'b1);
        run_watchdog(242.0, 45.0, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "cal_ctrl_tb failed");
        $finish;
    end

endmodule
