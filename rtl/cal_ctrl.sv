`timescale 1ns/1ps

module cal_ctrl #(
    parameter int N_START    = 2,    // rising sense edges before the first trial
    parameter int N_PER      = 2,    // periods in one count: two counts make LIMIT's four periods
    // Four periods at 295.4 kHz. A bit is kept on four periods under 261 cycles (294.3 kHz) and
    // dropped on four over 260, and the built bank steps fsw by 1.031 (code 0 to 1) down to 1.016
    // (14 to 15), so the trim lands in 294.3 to 304.5 kHz wherever the bank reaches it. The wider
    // margin is left above, since an overshoot that outlasts a trial can only drop a bit wrongly.
    parameter int LIMIT      = 260,
    parameter int REACH_Q    = 5,    // a count's remaining change, in quarters of its last change
    parameter int MARGIN     = 2,    // cycles under the threshold that a trial's first count keeps on
    parameter int MAX_FIRST  = 6,    // most counts of the first trial, which also waits out start-up
    parameter int MAX_COUNTS = 4,    // most counts of a later trial
    parameter int CW         = 10,   // a count of 1024 cycles outlasts the watchdog
    // Cycles without a rising sense edge before the search ends at code 15 with fault: 53 us is
    // well past the latest first edge, about 30 us after a release early in the supply ramp, and
    // thirteen periods at the slowest untrimmed fsw.
    parameter int WATCHDOG   = 1024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sense,
    output logic [3:0] code,
    output logic       hold,
    output logic       done,
    output logic       fault
);

    // reset release synchroniser
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_q = rst_sync[1];

    // Sense synchroniser and rising edge. It resets high so that a sense already high at reset
    // release does not count as an edge.
    logic [2:0] sense_sync;
    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q) sense_sync <= 3'b111;
        else        sense_sync <= {sense_sync[1:0], sense};
    end
    wire rise = sense_sync[1] & ~sense_sync[2];

    typedef enum logic [1:0] {S_WAIT, S_APPLY, S_COUNT, S_DONE} state_t;
    state_t state;

    logic [2:0]    edges;
    logic [1:0]    bitpos;
    logic [2:0]    counts;
    logic [CW-1:0] cnt;
    logic [CW-1:0] last_count;
    logic          kept_last;
    logic [$clog2(WATCHDOG)-1:0] quiet;

    // Counts move during a trial for three reasons: the charge that a switched unit dumps and the
    // start-up tail make them fall, and a loop still settling when reset is released after a slow
    // supply ramp makes them rise or fall. So a count is trusted alone only far from the threshold,
    // and otherwise by where it is going:
    //  - a trial's first count keeps the bit only MARGIN cycles or more under the threshold;
    //  - a later count keeps it at or under the threshold less a cycle: a count that rose to it
    //    followed a first count within MARGIN of the threshold, so it has risen by a cycle at most
    //    (a rule that waited on that rise waited a count on the counter's own steps, and no case of
    //    the logic testbench decided otherwise with it);
    //  - a later count drops it over the threshold by more than REACH_Q quarters of its last fall
    //    and a cycle, so a flat or rising count over the threshold drops;
    //  - the trial's last count decides on its pair with the count before where it fell by a cycle
    //    at most, else on itself less REACH_Q quarters of its fall. A last count that rose can't
    //    keep: it is a trial's fourth or sixth, so the count before it kept nothing and was at or
    //    over the threshold, and no extrapolation of a rise is needed.
    // Largest drift tolerated: a fall that shrinks to REACH_Q / (REACH_Q + 4) = 5/9 or less from
    // one count to the next is covered by the extrapolation whatever its size, which is a period
    // relaxing exponentially with a time constant up to 11 us at 6.7 us a count (two periods near
    // 300 kHz); a rise is covered while what is still to come at the keeping count is under
    // MARGIN cycles for a first count and a cycle for a later one. The logic testbench decides
    // every f0 right with the period at release off by up to 5 % either way relaxing with 5 us,
    // and by up to 2 % either way relaxing with 15 us, and lists its misses for slower drift.
    wire [CW-1:0] cnt_next = (&cnt) ? cnt : cnt + 1'b1;
    wire          last_valid = (counts != 0);     // last_count ran at this trial's code
    wire [CW:0]   pair     = cnt + last_count;
    wire [CW-1:0] fall     = (last_valid && last_count > cnt) ? last_count - cnt : '0;
    wire          first_keep = !last_valid && 4 * (32'(cnt) + 1 + MARGIN) <= N_PER * LIMIT;
    wire          next_keep  = last_valid && 4 * (32'(cnt) + 1) <= N_PER * LIMIT;
    wire          above    = last_valid && 4 * 32'(cnt) > N_PER * LIMIT + REACH_Q * 32'(fall) + 4;
    wire          last     = 32'(counts) + 1 >= ((bitpos == 2'd3) ? MAX_FIRST : MAX_COUNTS);
    // the last count's estimate, in quarters of a count: itself less REACH_Q quarters of its fall
    // where the fall is more than the counter's own cycle
    wire          last_keep = (fall > 1) ? 4 * 32'(cnt) <= N_PER * LIMIT + REACH_Q * 32'(fall)
                                         : 32'(pair) <= LIMIT;
    wire          keep     = first_keep || next_keep || (last && last_valid && last_keep);
    wire          decide   = keep || above || last;

    wire [3:0]    mask     = 4'b0001 << bitpos;
    wire [3:0]    kept     = keep ? code : (code & ~mask);

    // A unit switched on pulls its floating bottom plate to VSS and steps F by the plate's
    // voltage. The plate holds F's swing from the moment it was switched off, so every trial code
    // goes out a quarter period after the rising edge, where F crosses its mean, not at the edge,
    // where F peaks. The quarter is taken from the count that just closed, or for the first trial
    // from the one period before it.
    wire [3:0]    trial    = (bitpos == 2'd3) ? 4'b1000
                           : ((kept_last ? code : (code & ~(mask << 1))) | mask);
    // a trial code always differs from the code before it, so it is pending until it goes out
    wire          pending  = (code != trial);
    wire          apply    = pending
                           && cnt >= ((bitpos == 2'd3) ? last_count / 4 : last_count / (4 * N_PER));

    // watchdog
    wire timeout = (state != S_DONE) && !rise && (quiet == WATCHDOG - 1);

    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q)                       quiet <= '0;
        else if (rise || state == S_DONE) quiet <= '0;
        else                              quiet <= quiet + 1'b1;
    end

    // Reset holds hold high with every bank unit on, so a reset after done mutes the inputs and
    // holds the legs in phase at once.
    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q) begin
            state      <= S_WAIT;
            code       <= 4'd15;
            hold       <= 1'b1;
            done       <= 1'b0;
            edges      <= '0;
            bitpos     <= 2'd3;
            counts     <= '0;
            cnt        <= '0;
            last_count <= '0;
            kept_last  <= 1'b0;
            fault      <= 1'b0;
        end else if (timeout) begin
            code    <= 4'd15;
            hold    <= 1'b0;
            done    <= 1'b1;
            fault   <= 1'b1;
            state   <= S_DONE;
        end else begin
            case (state)
                S_WAIT: begin
                    if (rise) begin
                        cnt <= CW'(1);
                        if (edges == 3'(N_START - 1)) begin
                            last_count <= cnt;
                            bitpos     <= 2'd3;
                            edges      <= '0;
                            counts     <= '0;
                            state      <= S_APPLY;
                        end else begin
                            edges <= edges + 1'b1;
                        end
                    end else begin
                        cnt <= cnt_next;
                    end
                end

                // The period in which the trial code goes out runs partly at the old code, so it
                // is left out and the trial's first count starts at the next rising edge.
                S_APPLY: begin
                    cnt <= cnt_next;
                    if (apply) begin
                        code <= trial;
                    end else if (rise && !pending) begin
                        cnt   <= CW'(1);
                        state <= S_COUNT;
                    end
                end

                // back-to-back counts
                S_COUNT: begin
                    if (rise && edges == 3'(N_PER - 1)) begin
                        edges      <= '0;
                        cnt        <= CW'(1);
                        last_count <= cnt;
                        if (!decide) begin
                            counts     <= counts + 1'b1;
                        end else if (bitpos == 2'd0) begin
                            code  <= kept;
                            hold  <= 1'b0;
                            done  <= 1'b1;
                            state <= S_DONE;
                        end else begin
                            kept_last  <= keep;
                            bitpos     <= bitpos - 1'b1;
                            counts     <= '0;
                            state      <= S_APPLY;
                        end
                    end else begin
                        if (rise) edges <= edges + 1'b1;
                        cnt <= cnt_next;
                    end
                end

                default: begin
                    hold <= 1'b0;
                    done <= 1'b1;
                end
            endcase
        end
    end

endmodule
