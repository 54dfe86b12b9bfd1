// tiny: the search's constants
module m;
  localparam logic [4:0] CODE_FIRST = 5'd16;
  localparam logic [1:0] HOLD_LAST  = 2'd2;
  localparam logic [2:0] STEP_LAST  = 3'd4;
endmodule
