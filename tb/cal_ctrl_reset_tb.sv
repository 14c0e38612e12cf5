`timescale 1ns/1ps

module cal_ctrl_reset_tb;

    localparam real TCLK = 1.0e3 / 19.2;

    logic       clk = 1'b0;
    logic       rst_n;                      // x at time 0, so the first drive to 0 is a negedge
    logic       sense;
    wire  [3:0] code;
    wire        hold, done, fault;

    cal_ctrl dut (.clk(clk), .rst_n(rst_n), .sense(sense), .code(code), .hold(hold), .done(done),
                  .fault(fault));

    always #(TCLK / 2.0) clk = ~clk;

    // sense near 294 kHz
    logic osc_on = 1'b0;
    always begin
        wait (osc_on);
        #(1.7e3);
        if (osc_on) sense = ~sense;
    end

    // Every output is sampled at every clock edge and at every change once reset has been
    // asserted. A sample at an edge reads the values held up to that edge, and a change is read
    // 1 ps later, since at time 0 the outputs are x until the reset asserted in that same step
    // reaches them. The test is a reduction XOR because this Icarus returns 1 from $isunknown on
    // a concatenation of nets that are all known.
    int   passed = 0, failed = 0;
    logic armed = 1'b0;
    int   samples, unknown, released_in_reset;
    wire  outputs_unknown = (^{code, hold, done, fault}) === 1'bx;

    always @(clk) begin
        if (armed) begin
            samples++;
            if (outputs_unknown) unknown++;
        end
    end

    // In reset hold is high and the code is 15, read 1 ps after each clock edge and after reset
    // is asserted, once the asynchronous reset has reached the outputs.
    always @(clk or negedge rst_n) begin
        #0.001;
        if (armed && rst_n === 1'b0 && (hold !== 1'b1 || code !== 4'd15)) released_in_reset++;
    end

    always @(outputs_unknown) begin
        #0.001;
        if (armed && outputs_unknown) unknown++;
    end

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    task automatic close_phase(input string what, input int least);
        check(samples >= least && unknown == 0,
              $sformatf("%s: %0d unknown outputs in %0d clock edges", what, unknown, samples));
        check(released_in_reset == 0,
              $sformatf("%s: hold low or code not 15 in reset at %0d samples", what, released_in_reset));
        samples = 0;
        unknown = 0;
        released_in_reset = 0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        samples = 0;
        unknown = 0;
        released_in_reset = 0;

        // power-on reset with sense low, then no oscillation until the watchdog ends the search
        rst_n = 1'b0;
        sense = 1'b0;
        armed = 1'b1;
        #(10.0e3);
        rst_n = 1'b1;
        #(80.0e3);
        close_phase("reset from time 0, sense low", 1500);

        // sense toggling through reset and release, then a whole search
        #(0.3 * TCLK);
        rst_n = 1'b0;
        osc_on = 1'b1;
        #(10.0e3);
        rst_n = 1'b1;
        #(150.0e3);
        close_phase("sense toggling through reset", 3000);

        // x on sense in reset until release, then oscillation
        osc_on = 1'b0;
        #(0.6 * TCLK);
        rst_n = 1'b0;
        sense = 1'bx;
        #(10.0e3);
        sense = 1'b0;
        rst_n = 1'b1;
        osc_on = 1'b1;
        #(150.0e3);
        close_phase("sense unknown until release, then toggling", 3000);

        // x on sense in reset until release, then low
        osc_on = 1'b0;
        rst_n = 1'b0;
        sense = 1'bx;
        #(10.0e3);
        sense = 1'b0;
        rst_n = 1'b1;
        #(80.0e3);
        close_phase("sense unknown until release, then low", 1500);

        // a reset pulse shorter than a clock in the middle of a search, and a release on an edge
        osc_on = 1'b1;
        rst_n = 1'b0;
        #(5.0e3);
        rst_n = 1'b1;
        #(40.0e3);
        rst_n = 1'b0;
        #(0.2 * TCLK);
        rst_n = 1'b1;
        #(40.0e3);
        rst_n = 1'b0;
        @(posedge clk);
        @(posedge clk);
        rst_n = 1'b1;
        #(150.0e3);
        close_phase("short reset and a release on a clock edge", 4000);

        // reset after done, held with the oscillation stopped
        check(done === 1'b1 && hold === 1'b0, "done before the last reset");
        rst_n = 1'b0;
        osc_on = 1'b0;
        #1;
        check(hold === 1'b1 && done === 1'b0 && code === 4'd15, "hold high at once in a reset after done");
        #(20.0e3);
        close_phase("reset after done", 300);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "cal_ctrl_reset_tb failed");
        $finish;
    end

endmodule
