`timescale 1ns/1ps

module cal_ctrl #(
    parameter int N_START    = 2,    // rising sense edges before the first trial
    parameter int N_PER      = 4,    // periods in one count
    parameter int LIMIT      = 266,  // four periods at 288.7 kHz: the middle of a code step
    parameter int MIN_COUNTS = 1,    // counts a trial takes at least
    parameter int MAX_FIRST  = 3,    // most counts of the first trial, which also waits out start-up
    parameter int MAX_COUNTS = 2,    // most counts of a later trial
    parameter int REACH_Q    = 2,    // the count's remaining move, in quarters of the last change
    parameter int CW         = 11,
    // Cycles without a rising sense edge before the search ends at code 15 with fault: 53 us is
    // twice the latest first edge after reset release (25 us) and thirteen periods at the slowest
    // untrimmed fsw, and done then still comes within 150 us of reset release.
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
    logic          last_valid;
    logic [$clog2(WATCHDOG)-1:0] quiet;

    // A count can still move by REACH_Q quarters of the last change, either way: the loop settles
    // with about 10 us after start-up and after a code change, and a unit switched on dumps its
    // floating plate's charge onto F, so the first count after a change may overshoot.
    wire [CW-1:0] cnt_next = (&cnt) ? cnt : cnt + 1'b1;
    wire [CW:0]   change   = (cnt > last_count) ? {1'b0, cnt - last_count} : {1'b0, last_count - cnt};
    wire [CW:0]   distance = (cnt > CW'(LIMIT)) ? {1'b0, cnt - CW'(LIMIT)} : {1'b0, CW'(LIMIT) - cnt};
    wire          keep     = (cnt <= CW'(LIMIT));
    wire [CW+3:0] reach    = REACH_Q * change;
    wire          enough   = (32'(counts) + 1 >= MIN_COUNTS);
    wire          agree    = last_valid && (change <= 1);
    wire          clear    = last_valid && (4 * distance > reach + 4);
    wire          last     = 32'(counts) + 1 >= ((bitpos == 2'd3) ? MAX_FIRST : MAX_COUNTS);
    wire          decide   = enough && (agree || clear || last);

    wire [3:0]    mask     = 4'b0001 << bitpos;
    wire [3:0]    kept     = keep ? code : (code & ~mask);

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
            last_valid <= 1'b0;
            fault      <= 1'b0;
        end else if (timeout) begin
            code  <= 4'd15;
            hold  <= 1'b0;
            done  <= 1'b1;
            fault <= 1'b1;
            state <= S_DONE;
        end else begin
            case (state)
                S_WAIT: begin
                    hold <= 1'b1;
                    if (rise) begin
                        if (edges == 3'(N_START - 1)) begin
                            code   <= 4'b1000;
                            bitpos <= 2'd3;
                            edges  <= '0;
                            counts <= '0;
                            cnt    <= CW'(1);
                            state  <= S_COUNT;
                        end else begin
                            edges <= edges + 1'b1;
                        end
                    end
                end

                // back-to-back counts; the code changes only at the edge that closes a count
                S_COUNT: begin
                    if (rise && edges == 3'(N_PER - 1)) begin
                        edges      <= '0;
                        cnt        <= CW'(1);
                        last_count <= cnt;
                        last_valid <= 1'b1;
                        if (!decide) begin
                            counts <= counts + 1'b1;
                        end else if (bitpos == 2'd0) begin
                            code  <= kept;
                            hold  <= 1'b0;
                            done  <= 1'b1;
                            state <= S_DONE;
                        end else begin
                            code   <= kept | (mask >> 1);
                            bitpos <= bitpos - 1'b1;
                            counts <= '0;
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
