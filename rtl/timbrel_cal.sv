// timbrel_cal: Timbrel's amplitude-calibration search (successive approximation over the 5-bit tail code).
//
// Ports
//   clk      10 MHz calibration clock (100 ns period, 50 % duty).
//   en       EN pin. Low: the search is held in reset ASYNCHRONOUSLY (CODE = 16, DONE = 0, synchronisers
//            cleared), whatever the clock does. Only the release is synchronised (two flops), so a search
//            starts at the second rising CLK edge after EN rises.
//   range_i  RANGE pin, cap_i[2:0] CAP pins: asynchronous, each through two flops. The logic does not use
//            their values, only their changes: a change while EN is high restarts the search.
//   cmp      comparator output, 1 when the amplitude is above the threshold. The comparator decides on the
//            falling CLK edge and holds its decision while CLK is high; it is settled >= 45 ns before the
//            rising edge that samples it, so it needs no synchroniser.
//   code     CODE[4:0], the tail code (trial or result). Flop outputs (MSB through one inverter).
//   done     DONE, high once the LSB trial has been decided; a flop output.
//
// In cycle terms (E = a rising CLK edge):
//   EN low            : CODE = 16 (the first trial, so the tail turns on with gain), DONE = 0.
//   EN rises          : the release passes two flops; the search state leaves reset after the second E.
//   each trial        : the code holds for three E. At the first and second E it waits; at the third E (the
//                       code has held 300 ns; the comparator decided at the falling edge before it, 250 ns
//                       after the code moved) it reads CMP, clears the bit under trial if CMP = 1, and sets the
//                       next bit. Trials run MSB first: bit 4, 3, 2, 1, 0 (5 trials, 15 E).
//   after the LSB trial: CODE holds the result, DONE = 1. The result is the largest code whose amplitude is
//                       not above the threshold (amplitude rising with code).
//   RANGE or CAP moves while EN is high (searching or done): the first E after the move samples it into the
//                       first synchroniser stage; at the next E the two stages differ and the search restarts
//                       (CODE 16, DONE 0), so DONE is low within two cycles of the move.
//   From EN rising to DONE: 2 + 15 E, at most 1.7 us at 10 MHz.
//
// Every flop of the search resets to 0 (reset-only flops); CODE's MSB is kept inverted (code_x_q) so that the
// all-zero state is the rest state with CODE = 16. A two-state simulator that starts its flops at 0 therefore
// starts at rest too.

`timescale 1ns / 1ps

module timbrel_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       range_i,
    input  logic [2:0] cap_i,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done
);

  typedef enum logic {
    S_TRIAL = 1'b0,  // a trial code is on CODE, held three cycles
    S_DONE  = 1'b1   // the LSB trial is decided: CODE is the result
  } state_t;

  localparam logic [4:0] CODE_FIRST = 5'd16;  // first trial, and CODE while EN is low
  localparam logic [1:0] HOLD_LAST  = 2'd2;   // hold count at the third rising edge of a trial
  localparam logic [2:0] STEP_LAST  = 3'd4;   // trial number of the LSB trial

  // ---- EN: asynchronous assertion, synchronised release (two flops) ----
  logic en_s1_q, en_s2_q;
  logic rst_n;  // reset of the search, active low: EN is low or its rise is not yet through both flops

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_s1_q <= 1'b0;
      en_s2_q <= 1'b0;
    end else begin
      en_s1_q <= 1'b1;
      en_s2_q <= en_s1_q;
    end
  end

  assign rst_n = en_s2_q;

  // ---- RANGE and CAP: two flops; a restart when the stages differ ----
  // The first stage has a whole cycle (100 ns) to settle before the restart logic and the second stage read it.
  // Both are cleared by EN itself, so they have caught up with RANGE and CAP by the time the search leaves reset
  // (two edges later): the pin levels set while EN was low cause no restart.
  logic [3:0] rc_s1_q, rc_s2_q;
  logic       restart;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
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
  logic [4:0] code_x_q, code_x_d;  // CODE with its MSB inverted (rest state all zero)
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
          // hold the result until EN falls or RANGE/CAP move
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
