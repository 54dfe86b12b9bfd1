// timbrel_thr: the detector and comparator as a threshold on a held peak, with its offset (continuous-time only).
`include "disciplines.vams"
`include "constants.vams"

// Ports: lp, ln   tank nodes, sensed only (ln is a Verilog-A keyword, so it is written as the escaped name \ln )
//        cmp      decision, 0..vlogic through r_out: high while the held peak is above thr + vos
// Held peak / differential amplitude A in steady state, 2.44 GHz sine, defaults (tests/model.test, thr-ratio):
// 0.9896 to 0.9959, 0.9927 on time average. Between peaks of |v| (T/2) the hold decays by T/(2 tau_dec) = 0.68 %;
// each peak recharges it to 0.996 A only, as |v| stays within 1 % of A for 18 ps, twice tau_att.
module timbrel_thr(lp, \ln , cmp);
    inout lp, \ln ;
    output cmp;
    electrical lp, \ln , cmp;
    electrical pk;                          // held peak of |V(lp,ln)| [V] (ngspice: v(INSTANCE#pk))

    // thr per range from the model bench's zero-mismatch detector run; vos from the offset bench's samples.
    parameter real thr     = 0.8 from (0:inf);      // [V] threshold as a differential amplitude: model bench
    parameter real vos     = 0;                     // [V] offset referred to amplitude (+: flips at a larger one)
    parameter real vlogic  = 1.1 from (0:inf);      // [V] CMP high level: the comparator's rail VDDLC, 0.92 VDD
    parameter real tau_att = 10e-12 from (0:inf);   // [s] attack: near each peak the hold follows |v| in picoseconds
    parameter real tau_dec = 30e-9 from (0:inf);    // [s] decay: 0.68 % a half period at 2.44 GHz; 5 % in 1.5 ns
    parameter real r_out   = 1.5e3 from (0:inf);    // [ohm] CMP's output resistance (the latch's output stage)
    parameter real vw      = 1e-3 from (0:inf);     // [V] decision width: CMP within 2 % of a rail 2 mV off thr

    localparam real vsm = 0.1e-3;           // [V] softplus width: with no signal the hold rests at 0.6 mV
    localparam real ch  = 1e-12;            // [F] scale of the hold's equation: its current stays below 0.1 A

    real a, x, att, vcmp;

    analog begin
        a = abs(V(lp, \ln ));                                        // |v|
        x = a - V(pk);
        if (x > 0)                                                   // att = softplus(|v| - pk), vsm ln(1 + e^(x/vsm)),
            att = x + vsm * $ln(1 + exp(-x / vsm));                  //   split at 0 so exp() never overflows
        else
            att = vsm * $ln(1 + exp(x / vsm));
        I(pk) <+ ch * (ddt(V(pk)) - att / tau_att + V(pk) / tau_dec); // dpk/dt = att/tau_att - pk/tau_dec
        vcmp = vlogic * 0.5 * (1 + tanh((V(pk) - thr - vos) / vw));   // vlogic 0.5 (1 + tanh((pk - thr - vos)/vw))
        I(cmp) <+ (V(cmp) - vcmp) / r_out;                           // cmp driven through r_out
    end
endmodule
