// timbrel_cal_cosim: timbrel_cal with one input vector and one output vector, for ngspice's d_cosim
// (built by `make cosim` with `ngspice vlnggen`, which orders a module's ports its own way; single vectors
// keep the bit order fixed). d_cosim lists each vector's bits MSB first, so an instance reads
//   a_cal [CLK EN RANGE CAP2 CAP1 CAP0 CMP] [DONE CODE4 CODE3 CODE2 CODE1 CODE0] model
//
//   din[6] clk   din[5] en   din[4] range_i   din[3:1] cap_i[2:0]   din[0] cmp
//   dout[5] done   dout[4:0] code[4:0]

`timescale 1ns / 1ps

module timbrel_cal_cosim (
    input  logic [6:0] din,
    output logic [5:0] dout
);

  timbrel_cal u_cal (
      .clk    (din[6]),
      .en     (din[5]),
      .range_i(din[4]),
      .cap_i  (din[3:1]),
      .cmp    (din[0]),
      .code   (dout[4:0]),
      .done   (dout[5])
  );

endmodule
