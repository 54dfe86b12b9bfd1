// tiny: HOLD_LAST is missing
module m;
  localparam logic [4:0] CODE_FIRST = 5'd16;
  localparam logic [2:0] STEP_LAST  = 3'd4;
endmodule
