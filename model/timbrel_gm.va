// timbrel_gm: the pair and tail DAC as a tanh negative-resistance cell across the tank (continuous-time only).
`include "disciplines.vams"
`include "constants.vams"

// Ports: lp, ln   tank nodes (ln is a Verilog-A keyword, so it is written as the escaped name \ln )
//        en       EN level [V]: high turns the tail on, after the lag tau_en
//        d0..d4   the search logic's CODE bits as voltages, d4 = MSB
// The control ports draw no current; the cell's only current flows from lp to ln.
module timbrel_gm(lp, \ln , en, d0, d1, d2, d3, d4);
    inout lp, \ln ;
    input en, d0, d1, d2, d3, d4;
    electrical lp, \ln , en, d0, d1, d2, d3, d4;
    electrical sen;                         // s_en, the lagged EN: 0 (off) .. 1 V (on) (ngspice: v(INSTANCE#sen))

    // Per corner and range, from the model bench's block runs (pair and tail DAC on the loaded tank). gm is the
    // pair's differential negative conductance, half a device's gm. Defaults: the typical high range on the
    // architecture's budget, I_tail = (17 + code) x 0.163 mA; imax = (pi/4) eta I_tail with eta = A/(I_tail R_diff)
    // = 0.72 (first circuit, tt); gm = (gm/I_D) I_tail / 4 with gm/I_D = 8.8 /V (IC 8).
    parameter real gm0      = 6.1e-3;               // [S] -dI/dv at v = 0, code 0: from the model bench's block runs
    parameter real gm_lsb   = 0.36e-3;              // [S] gm step per code: from the model bench's block runs
    parameter real imax0    = 1.57e-3 from (0:inf); // [A] current limit, code 0: from the model bench's block runs
    parameter real imax_lsb = 92e-6;                // [A] imax step per code: from the model bench's block runs
    parameter real cpar     = 0 from [0:inf);       // [F] C of pair and tail: from the model bench's block runs
    parameter real gpar     = 0 from [0:inf);       // [S] loss with the tail off: from the model bench's block runs
    parameter real vth      = 0.5;                  // [V] EN and bit threshold, half the logic rail: model bench
    parameter real vw       = 10e-3 from (0:inf);   // [V] smooth-bit width: a bit 0.5 V off vth is 0 or 1 to 1e-40
    parameter real tau_en   = 5e-9 from (0:inf);    // [s] tail turn-on after EN: from the model bench's block runs

    localparam real imin = 1e-9;            // [A] floor of imax: a code past the fit's end cannot make imax <= 0
    localparam real gsen = 1e-3;            // [S] scale of the s_en equation (its current is mA, like the tank's)

    real v, b0, b1, b2, b3, b4, code, en_b, gm, imax;

    analog begin
        v    = V(lp, \ln );                                         // v = V(lp,ln)
        b0   = 0.5 * (1 + tanh((V(d0) - vth) / vw));                 // b_k = 0.5 (1 + tanh((V(dk) - vth)/vw))
        b1   = 0.5 * (1 + tanh((V(d1) - vth) / vw));
        b2   = 0.5 * (1 + tanh((V(d2) - vth) / vw));
        b3   = 0.5 * (1 + tanh((V(d3) - vth) / vw));
        b4   = 0.5 * (1 + tanh((V(d4) - vth) / vw));
        code = b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4;              // code = sum_k 2^k b_k
        en_b = 0.5 * (1 + tanh((V(en) - vth) / vw));                 // EN as a smooth bit
        I(sen) <+ gsen * (V(sen) - en_b + tau_en * ddt(V(sen)));     // tau_en ds_en/dt + s_en = en_b
        gm   = gm0 + gm_lsb * code;                                  // gm(code) = gm0 + gm_lsb code
        imax = max(imax0 + imax_lsb * code, imin);                   // imax(code) = imax0 + imax_lsb code, kept > 0
        I(lp, \ln ) <+ gpar * v + cpar * ddt(v)                      // I(lp,ln) = gpar v + cpar dv/dt
                       - V(sen) * imax * tanh(gm * v / imax);        //            - s_en imax tanh(gm v / imax)
    end
endmodule
