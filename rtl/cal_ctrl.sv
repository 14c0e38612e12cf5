// cal_ctrl: start-up trim of the PSSO switching frequency (architecture.md, Calibration; R2, R3).
//
// Successive approximation over the 4-bit feedback capacitor bank, MSB first. A larger code adds
// bank capacitance and lowers fsw, so a trial bit is kept while four SENSE periods last at most
// 256 cycles of the 19.2 MHz clock (fsw at or above 300 kHz) and cleared otherwise.
//
// Reset (rst_n low, asserted asynchronously) holds code = 15 so that every bank unit is on through
// the supply ramp and reset and no bottom plate floats (R3); hold = 0, done = 0. After reset release
// hold = 1 (Rh across Rk, R2) until the search ends; then hold = 0, done = 1 and the code stays.
// The code changes only at a rising SENSE edge and each trial skips SKIP periods before its count.
// Bench: tb/cal_ctrl_tb.sv (Icarus); benches/cal_ctrl_cosim.sp (d_cosim in ngspice).

`timescale 1ns/1ps

module cal_ctrl #(
    parameter int SKIP     = 2,     // periods skipped after a code change before the count (R3)
    parameter int N_START  = 3,     // rising SENSE edges seen before the first trial
    parameter int N_PER    = 4,     // periods counted per trial
    parameter int LIMIT    = 256,   // cycles of four periods at exactly 300 kHz and 19.2 MHz
    parameter int CW       = 11     // count width: 2047 cycles, 107 kHz before saturation
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sense,
    output logic [3:0] code,
    output logic       hold,
    output logic       done
);

    // Reset: asynchronous assert, release synchronised to clk.
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_q = rst_sync[1];

    // sense is asynchronous to clk: two synchroniser flops, one more for the edge.
    logic [2:0] sense_sync;
    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q) sense_sync <= 3'b000;
        else        sense_sync <= {sense_sync[1:0], sense};
    end
    wire rise = sense_sync[1] & ~sense_sync[2];

    typedef enum logic [2:0] {S_WAIT, S_SKIP, S_COUNT, S_DONE} state_t;
    state_t state;

    logic [2:0]    edges;       // rising edges seen in the current phase (at most 7)
    logic [1:0]    bitpos;      // bit under test
    logic [CW-1:0] cnt;         // clock cycles since the count's first edge, saturating
    logic [CW-1:0] last_count;  // the last completed count, for the benches' report

    wire [CW-1:0] cnt_next = (&cnt) ? cnt : cnt + 1'b1;
    wire [3:0]    mask     = 4'b0001 << bitpos;
    wire          keep     = (cnt <= CW'(LIMIT));

    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q) begin
            state      <= S_WAIT;
            code       <= 4'd15;
            hold       <= 1'b0;
            done       <= 1'b0;
            edges      <= '0;
            bitpos     <= 2'd3;
            cnt        <= '0;
            last_count <= '0;
        end else begin
            case (state)
                S_WAIT: begin                       // wait for the loop to oscillate
                    hold <= 1'b1;
                    if (rise) begin
                        if (edges == 3'(N_START - 1)) begin
                            code   <= 4'b1000;      // first trial: MSB set, lower bits clear
                            bitpos <= 2'd3;
                            edges  <= '0;
                            state  <= S_SKIP;
                        end else begin
                            edges <= edges + 1'b1;
                        end
                    end
                end
                S_SKIP: begin                       // let the loop settle on the new code
                    if (rise) begin
                        if (edges == 3'(SKIP - 1)) begin
                            edges <= '0;
                            cnt   <= CW'(1);
                            state <= S_COUNT;
                        end else begin
                            edges <= edges + 1'b1;
                        end
                    end
                end
                S_COUNT: begin                      // cycles over N_PER periods
                    if (rise && edges == 3'(N_PER - 1)) begin
                        last_count <= cnt;
                        edges      <= '0;
                        if (bitpos == 2'd0) begin
                            code  <= keep ? code : (code & ~mask);
                            hold  <= 1'b0;
                            done  <= 1'b1;
                            state <= S_DONE;
                        end else begin
                            // decide this bit and set the next trial at the same edge
                            code   <= (keep ? code : (code & ~mask)) | (mask >> 1);
                            bitpos <= bitpos - 1'b1;
                            state  <= S_SKIP;
                        end
                    end else begin
                        if (rise) edges <= edges + 1'b1;
                        cnt <= cnt_next;
                    end
                end
                default: begin                      // S_DONE: the code stays
                    hold <= 1'b0;
                    done <= 1'b1;
                end
            endcase
        end
    end

endmodule
