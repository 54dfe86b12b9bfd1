// timbrel_cal_cosim: timbrel_cal for ngspice's d_cosim (make cosim).

`timescale 1ns / 1ps

// One vector each way: vlnggen orders separate ports its own way. d_cosim lists a vector's bits MSB first.
module timbrel_cal_cosim (
    input  logic [7:0] din,   // por_n clk en range_i cap_i[2:0] cmp
    output logic [5:0] dout   // done code[4:0]
);

  timbrel_cal u_cal (
      .clk    (din[6]),
      .en     (din[5]),
      .por_n  (din[7]),
      .range_i(din[4]),
      .cap_i  (din[3:1]),
      .cmp    (din[0]),
      .code   (dout[4:0]),
      .done   (dout[5])
  );

endmodule
