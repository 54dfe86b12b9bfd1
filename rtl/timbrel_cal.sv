// timbrel_cal: successive-approximation search for the tail code (amplitude calibration).
// Each trial holds CODE for three rising CLK edges and reads CMP at the third, clearing the bit under trial when
// CMP = 1 (amplitude above the threshold); trials run MSB first, so DONE rises 2 + 15 edges after EN rises
// (1.7 us at 10 MHz). EN low, or POR_N low (the power-on reset, xschem/por.sch), resets every flop asynchronously:
// CODE = 16, DONE = 0. The release of both passes EN's two flops, RANGE and CAP each pass two flops, and a change
// of RANGE or CAP restarts the search. So with EN high through power-up, DONE stays low until a search has run
// after POR_N rises.

`timescale 1ns / 1ps

module timbrel_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       por_n,  // power-on reset, active low: low while the logic's rail comes up
    input  logic       range_i,
    input  logic [2:0] cap_i,
    input  logic       cmp,    // settled >= 45 ns before the edge that reads it: no synchroniser
    output logic [4:0] code,
    output logic       done
);

  typedef enum logic {
    S_TRIAL = 1'b0,  // a trial code is on CODE, held three cycles
    S_DONE  = 1'b1   // the LSB trial is decided: CODE is the result
  } state_t;

  localparam logic [4:0] CODE_FIRST = 5'd16;  // first trial, and CODE while in reset (EN or POR_N low)
  localparam logic [1:0] HOLD_LAST  = 2'd2;   // CMP read at the third edge: decided 250 ns after the code moved
  localparam logic [2:0] STEP_LAST  = 3'd4;   // trial number of the LSB trial

  // ---- EN and POR_N: asynchronous assertion, synchronised release (two flops) ----
  logic arst_n;  // EN high and the power-on reset released
  logic en_s1_q, en_s2_q;
  logic rst_n;   // reset of the search, active low: arst_n is low or its rise is not yet through both flops

  assign arst_n = en & por_n;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      en_s1_q <= 1'b0;
      en_s2_q <= 1'b0;
    end else begin
      en_s1_q <= 1'b1;
      en_s2_q <= en_s1_q;
    end
  end

  assign rst_n = en_s2_q;

  // ---- RANGE and CAP: two flops; a restart when the stages differ ----
  // Stage 1 settles for a whole cycle before it is read. Both stages clear with EN or POR_N and catch up with the
  // pins before the search leaves reset, so pin levels set while in reset cause no restart.
  logic [3:0] rc_s1_q, rc_s2_q;
  logic       restart;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      rc_s1_q <= '0;
      rc_s2_q <= '0;
    end else begin
      rc_s1_q <= {range_i, cap_i};
      rc_s2_q <= rc_s1_q;
    end
  end

  assign restart = (rc_s1_q != rc_s2_q);

  // ---- search state ----
  state_t     state_q, state_d;
  logic [1:0] hold_q, hold_d;      // rising edges since CODE moved, 0..2: CMP is read at HOLD_LAST
  logic [2:0] step_q, step_d;      // trial number 0..4; trial k tries bit 4-k
  logic [4:0] code_x_q, code_x_d;  // CODE with its MSB inverted: the all-zero reset state is CODE = 16
  logic [4:0] code_now, trial_bit, kept;

  always_comb begin
    code_now  = code_x_q ^ CODE_FIRST;
    trial_bit = CODE_FIRST >> step_q;
    kept      = cmp ? (code_now & ~trial_bit) : code_now;  // CMP = 1: amplitude above threshold, drop the bit

    state_d   = state_q;
    hold_d    = hold_q;
    step_d    = step_q;
    code_x_d  = code_x_q;

    if (restart) begin
      state_d  = S_TRIAL;
      hold_d   = '0;
      step_d   = '0;
      code_x_d = '0;
    end else begin
      case (state_q)
        S_TRIAL: begin
          if (hold_q != HOLD_LAST) begin
            hold_d = hold_q + 2'd1;
          end else if (step_q == STEP_LAST) begin
            hold_d   = '0;
            code_x_d = kept ^ CODE_FIRST;
            state_d  = S_DONE;
          end else begin
            hold_d   = '0;
            step_d   = step_q + 3'd1;
            code_x_d = (kept | (trial_bit >> 1)) ^ CODE_FIRST;
          end
        end
        S_DONE: begin
          // hold the result until EN or POR_N falls or RANGE/CAP move
        end
        default: state_d = S_TRIAL;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q  <= S_TRIAL;
      hold_q   <= '0;
      step_q   <= '0;
      code_x_q <= '0;
    end else begin
      state_q  <= state_d;
      hold_q   <= hold_d;
      step_q   <= step_d;
      code_x_q <= code_x_d;
    end
  end

  assign code = code_x_q ^ CODE_FIRST;
  assign done = (state_q == S_DONE);

endmodule
