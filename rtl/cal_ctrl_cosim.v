`timescale 1ns/1ps

module cal_ctrl_cosim #(
    parameter integer MAX_FIRST  = 6,
    parameter integer MAX_COUNTS = 4
) (
    // One vector each way, since vlnggen reorders separate ports: din = {sense, rst_n, clk},
    // dout = {fault, tick, count[10:0], done, hold, code[3:0]}.
    input  wire [2:0]  din,
    output wire [18:0] dout
);
    wire [3:0] code;
    wire       hold, done, fault;
    reg        tick = 1'b0;

    cal_ctrl #(.MAX_FIRST(MAX_FIRST), .MAX_COUNTS(MAX_COUNTS)) u_cal (
        .clk(din[0]), .rst_n(din[1]), .sense(din[2]), .code(code), .hold(hold), .done(done),
        .fault(fault));

    // tick toggles at each closed count; it and the count are read from the logic by name, so
    // this wrapper is for simulation only
    always @(posedge din[0])
        if (u_cal.state == u_cal.S_COUNT && u_cal.rise && u_cal.edges == u_cal.N_PER - 1) begin
            tick <= ~tick;
            $display("cal_ctrl: %0.3f us code %0d count %0d", $realtime / 1.0e3, code, u_cal.cnt);
        end

    wire [10:0] count = u_cal.last_count;
    assign dout = {fault, tick, count, done, hold, code};
endmodule
