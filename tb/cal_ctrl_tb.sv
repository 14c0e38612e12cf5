// cal_ctrl_tb: self-checking Icarus bench of rtl/cal_ctrl.sv.
//
// A behavioural oscillator stands in for the PSSO loop: T(code) = T0 sqrt(Cfb(code)/C0) with
// Cfb(code) = 0.72 + 0.045 code (architecture.md, R7). After a code change the first half period
// runs on the mean of the old and new capacitance (a settling step that the skip must hide).
// For each untrimmed fsw at C0 it checks: code = 15 during reset, hold high from reset release to
// done and low after it, the code changes only just after a rising sense edge, done within 130 us
// of reset release, and the final code equals the search rule applied to the model (the largest
// code whose four periods last at most 256 cycles, that is fsw at or above 300 kHz).
// Closing line: "N passed, M failed"; exit status non-zero on any failure.

`timescale 1ns/1ps

module cal_ctrl_tb;

    localparam real TCLK     = 1.0e3 / 19.2;    // ns
    localparam real DONE_MAX = 130.0e3;         // ns from reset release (budget; limit 150 us)
    localparam real WINDOW   = 6 * TCLK;        // a code change must follow a rising sense edge
    localparam int  NCASE    = 8;

    logic       clk = 1'b0;
    logic       rst_n;                      // x at time 0, so the first drive to 0 is a negedge
    logic       sense = 1'b0;
    wire  [3:0] code;
    wire        hold, done;

    cal_ctrl dut (.clk(clk), .rst_n(rst_n), .sense(sense), .code(code), .hold(hold), .done(done));

    always #(TCLK / 2.0) clk = ~clk;

    // ---- model -------------------------------------------------------------------------------
    real f0_khz;                                // untrimmed fsw at C0 of this case
    real ceff;                                  // bank capacitance the loop runs on, units of C0

    function automatic real cfb(input int c);
        cfb = 0.72 + 0.045 * c;
    endfunction

    function automatic real period_ns(input real c, input real f0);
        period_ns = 1.0e6 / f0 * $sqrt(c);
    endfunction

    function automatic real cycles4(input int c, input real f0);   // ideal count of a trial
        cycles4 = 4.0 * period_ns(cfb(c), f0) / TCLK;
    endfunction

    // The search rule on the model: MSB first, keep a bit while the count is at most 256.
    function automatic int expected_code(input real f0);
        int c;
        c = 0;
        for (int b = 3; b >= 0; b--)
            if (cycles4(c | (1 << b), f0) <= 256.0) c = c | (1 << b);
        expected_code = c;
    endfunction

    // Oscillator: each half period is taken from the code the loop sees at its start.
    logic osc_on = 1'b0;
    int   code_seen = 15;
    initial begin
        ceff = cfb(15);
        forever begin
            if (!osc_on) begin
                sense = 1'b0;
                @(posedge osc_on);
                #(0.37 * period_ns(ceff, f0_khz));  // arbitrary phase against clk
            end
            if (code !== 4'bxxxx && code != code_seen) begin
                ceff = 0.5 * (cfb(code_seen) + cfb(code));  // first-half-period settling
                code_seen = code;
            end else begin
                ceff = cfb(code_seen);
            end
            #(period_ns(ceff, f0_khz) / 2.0);
            sense = ~sense;
        end
    end

    // ---- checks ------------------------------------------------------------------------------
    int   passed = 0, failed = 0;
    real  last_rise = -1.0e9;
    real  t_release;
    logic searching = 1'b0;                     // reset released, done not yet seen
    logic after_done = 1'b0;
    int   bad_code_in_reset, bad_code_change, bad_hold;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t, f0 %0.1f kHz: %s", $realtime, f0_khz, what);
        end
    endtask

    always @(posedge sense) last_rise = $realtime;

    always @(code) begin
        if (rst_n === 1'b1 && ($realtime - last_rise) > WINDOW) begin
            bad_code_change++;
            $display("  code changed to %0d at %0t, %0.0f ns after the last rising sense edge",
                     code, $realtime, $realtime - last_rise);
        end
    end

    always @(negedge clk) begin
        if (rst_n === 1'b0 && code !== 4'd15) bad_code_in_reset++;
        if (searching && ($realtime - t_release) > 4 * TCLK && hold !== 1'b1) bad_hold++;
        if (after_done && hold !== 1'b0) bad_hold++;
    end

    task automatic run_case(input real f0, input real reset_at_us);
        int   exp_c, alt_lo, alt_hi, final_code;
        real  t_done, c_e, c_e1;
        f0_khz = f0;
        bad_code_in_reset = 0; bad_code_change = 0; bad_hold = 0;
        searching = 0; after_done = 0;

        // reset through a stand-in for the supply ramp: oscillator already running
        rst_n = 1'b0;
        #1;
        check(code === 4'd15 && hold === 1'b0 && done === 1'b0, "outputs during reset");
        osc_on = 1'b1;
        #(20.0e3);
        check(code === 4'd15, "code = 15 before reset release");
        rst_n = 1'b1;
        t_release = $realtime;
        searching = 1'b1;

        if (reset_at_us > 0.0) begin                // reset asserted mid-search, then released
            #(reset_at_us * 1.0e3);
            searching = 1'b0;
            rst_n = 1'b0;
            #1;
            check(code === 4'd15 && hold === 1'b0 && done === 1'b0, "async reset mid-search");
            #(3.0e3);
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
        searching = 1'b0;
        final_code = code;
        check(done === 1'b1, "done rises");
        check(t_done <= DONE_MAX, $sformatf("done %0.1f us after reset release", t_done / 1.0e3));
        #(5 * TCLK);
        after_done = 1'b1;

        // expected code by the rule, with the neighbour accepted only where the ideal count of
        // the boundary code is within one cycle of 256 (the count's own quantisation)
        exp_c  = expected_code(f0);
        alt_lo = exp_c; alt_hi = exp_c;
        c_e    = cycles4(exp_c, f0);
        if (exp_c < 15) begin
            c_e1 = cycles4(exp_c + 1, f0);
            if (c_e1 < 257.0) alt_hi = exp_c + 1;
        end
        if (exp_c > 0 && c_e > 255.0) alt_lo = exp_c - 1;
        check(final_code >= alt_lo && final_code <= alt_hi,
              $sformatf("final code %0d, expected %0d", final_code, exp_c));

        #(30.0e3);                                  // the code stays after done
        check(code == final_code && done === 1'b1, "code and done stay");
        check(bad_code_in_reset == 0, $sformatf("code != 15 in reset (%0d)", bad_code_in_reset));
        check(bad_code_change == 0, $sformatf("code changes off a rising edge (%0d)", bad_code_change));
        check(bad_hold == 0, $sformatf("hold wrong (%0d samples)", bad_hold));

        $display("f0 %6.1f kHz: code %2d (expected %2d), fsw %6.1f kHz, last count %0d, done at %6.1f us",
                 f0, final_code, exp_c, 1.0e6 / period_ns(cfb(final_code), f0), dut.last_count,
                 t_done / 1.0e3);
        after_done = 1'b0;
        osc_on = 1'b0;
        code_seen = 15;
        ceff = cfb(15);
        rst_n = 1'b0;
        #(2.0e3);
    endtask

    // untrimmed fsw at C0, kHz: the plan's span and points between
    real cases [NCASE] = '{242.0, 260.0, 300.0, 340.0, 373.0, 281.0, 318.5, 356.0};

    initial begin
        $timeformat(-9, 1, " ns", 1);
        for (int i = 0; i < NCASE; i++) run_case(cases[i], 0.0);
        run_case(300.0, 37.0);                      // reset in the middle of a trial
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "cal_ctrl_tb failed");
        $finish;
    end

endmodule
