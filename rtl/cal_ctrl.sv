`timescale 1ns/1ps

module cal_ctrl #(
    parameter int N_START    = 2,    // rising sense edges before the first trial
    parameter int N_PER      = 2,    // periods in one count: two counts make LIMIT's four periods
    parameter int LIMIT      = 266,  // four periods at 288.7 kHz: the middle of a code step
    parameter int REACH_Q    = 5,    // the count's remaining fall, in quarters of its last fall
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

    typedef enum logic [1:0] {S_WAIT, S_COUNT, S_DONE} state_t;
    state_t state;

    logic [2:0]    edges;
    logic [1:0]    bitpos;
    logic [2:0]    counts;
    logic [CW-1:0] cnt;
    logic [CW-1:0] last_count;
    logic          pending;
    logic          kept_last;
    logic [$clog2(WATCHDOG)-1:0] quiet;

    // Counts fall towards their settled value after start-up and after a code change alike, so a
    // count at or below the threshold keeps the bit at once. A drop waits until the count stays
    // above the threshold by more than REACH_Q quarters of its last fall, or for the trial's last
    // count, where the last two counts decide together.
    wire [CW-1:0] cnt_next = (&cnt) ? cnt : cnt + 1'b1;
    wire          last_valid = (counts != 0);     // last_count ran at this trial's code
    wire [CW:0]   pair     = cnt + last_count;
    wire [CW-1:0] fall     = (last_valid && last_count > cnt) ? last_count - cnt : '0;
    wire          below    = 4 * (32'(cnt) + 1) <= N_PER * LIMIT;
    wire          keep     = below || (last_valid && 32'(pair) <= LIMIT);
    wire          above    = last_valid && 4 * 32'(cnt) > N_PER * LIMIT + REACH_Q * 32'(fall) + 4;
    wire          last     = 32'(counts) + 1 >= ((bitpos == 2'd3) ? MAX_FIRST : MAX_COUNTS);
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
    wire          apply    = pending
                           && cnt >= ((bitpos == 2'd3) ? last_count / 4 : last_count / (4 * N_PER));

    // watchdog
    wire timeout = (state != S_DONE) && !rise && (quiet == WATCHDOG - 1);

    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q)                       quiet <= '0;
        else if (rise || state == S_DONE) quiet <= '0;
        else                              quiet <= quiet + 1'b1;
    end

    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q) begin
            state      <= S_WAIT;
            code       <= 4'd15;
            hold       <= 1'b0;
            done       <= 1'b0;
            edges      <= '0;
            bitpos     <= 2'd3;
            counts     <= '0;
            cnt        <= '0;
            last_count <= '0;
            pending    <= 1'b0;
            kept_last  <= 1'b0;
            fault      <= 1'b0;
        end else if (timeout) begin
            code    <= 4'd15;
            hold    <= 1'b0;
            done    <= 1'b1;
            fault   <= 1'b1;
            pending <= 1'b0;
            state   <= S_DONE;
        end else begin
            case (state)
                S_WAIT: begin
                    hold <= 1'b1;
                    if (rise) begin
                        cnt <= CW'(1);
                        if (edges == 3'(N_START - 1)) begin
                            last_count <= cnt;
                            pending    <= 1'b1;
                            bitpos     <= 2'd3;
                            edges      <= '0;
                            counts     <= '0;
                            state      <= S_COUNT;
                        end else begin
                            edges <= edges + 1'b1;
                        end
                    end else begin
                        cnt <= cnt_next;
                    end
                end

                // back-to-back counts
                S_COUNT: begin
                    if (rise && edges == 3'(N_PER - 1)) begin
                        edges      <= '0;
                        cnt        <= CW'(1);
                        last_count <= cnt;
                        if (pending) begin
                            // the count closed before its code went out
                            code       <= trial;
                            pending    <= 1'b0;
                            counts     <= '0;
                        end else if (!decide) begin
                            counts     <= counts + 1'b1;
                        end else if (bitpos == 2'd0) begin
                            code  <= kept;
                            hold  <= 1'b0;
                            done  <= 1'b1;
                            state <= S_DONE;
                        end else begin
                            kept_last  <= keep;
                            pending    <= 1'b1;
                            bitpos     <= bitpos - 1'b1;
                            counts     <= '0;
                        end
                    end else begin
                        if (rise) edges <= edges + 1'b1;
                        if (apply) begin
                            code    <= trial;
                            pending <= 1'b0;
                        end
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
