// cal_ctrl_cosim: d_cosim wrapper of cal_ctrl for ngspice's ivlng (Icarus), bench wrapper only.
// One input vector and one output vector, so that the port order is the same for Icarus and for
// Verilator's vlnggen. d_cosim maps the first bit of its port list to the MSB of a vector:
//   din  = {sense, rst_n, clk}
//   dout = {count[10:0], done, hold, code[3:0]}   (count: the last completed count, debug only)
// Built by rtl/cal_ctrl.mk into build/cal_ctrl/cal_ctrl.vvp; used by benches/cal_ctrl_cosim.sp.

`timescale 1ns/1ps

module cal_ctrl_cosim (
    input  wire [2:0]  din,
    output wire [16:0] dout
);
    wire [3:0] code;
    wire       hold, done;

    cal_ctrl u_cal (.clk(din[0]), .rst_n(din[1]), .sense(din[2]), .code(code), .hold(hold),
                    .done(done));

    // hierarchical reference to the internal register: simulation wrapper only, not synthesised
    assign dout = {u_cal.last_count, done, hold, code};
endmodule
