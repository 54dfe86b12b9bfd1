* capbank_c: cap bank capacitance and loss per node against code, AC at 2.44 GHz (block capbank)
* Figures: c_code0_pf .. c_code7_pf (capacitance per node, fixed pair included), g_code0_ms .. g_code7_ms (conductance
*          per node, switch and bias-resistor loss), dc_lsb_pf (code 1 - code 0), dc_full_pf (code 7 - code 0),
*          tune_pct (+- frequency range of the switched part about mid-code, against the 4.21 pF per-node tank).
* Method: LP and LN held at VDD (DC) and driven differentially (+-0.5 V AC) through 1 ohm; per-node admittance
* Y = i/v(LP) at 2.44 GHz; C = Im(Y)/w, G = Re(Y). Bits come through dbufs on VDDL, as in the circuit.

* ---- include ------------------------------------------------------------------
.include build/netlist/capbank.spice
.include build/netlist/dbuf.spice
.include build/netlist/vddl.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* cap: code 0..7, stepped by the control section. ten, en0, range: read by sources.spice, unused here.
.param ten=1u en0=0 range=1 cap=0

* ---- sources ------------------------------------------------------------------
* CAP[2:0] pins: static levels 0/vddd through 500 ohm, as from the pads.
VCAP0 cap0_s 0 {(cap - 2*floor(cap/2))*vddd}
RCAP0 cap0_s CAP0 500
VCAP1 cap1_s 0 {(floor(cap/2) - 2*floor(cap/4))*vddd}
RCAP1 cap1_s CAP1 500
VCAP2 cap2_s 0 {floor(cap/4)*vddd}
RCAP2 cap2_s CAP2 500
* tank-node drive: DC at VDD, differential AC, through 1 ohm
VLP lp_s VDD DC 0 AC 0.5 0
RLP lp_s LP 1
VLN ln_s VDD DC 0 AC 0.5 180
RLN ln_s LN 1

* ---- DUT ----------------------------------------------------------------------
XRAIL VDD VDDL 0 vddl
XD0 CAP0 B0 B0B VDDL 0 dbuf
XD1 CAP1 B1 B1B VDDL 0 dbuf
XD2 CAP2 B2 B2B VDDL 0 dbuf
XDUT LP LN B0 B1 B2 B0B B1B B2B VDD 0 capbank

* ---- saves --------------------------------------------------------------------
.save v(LP) i(VLP)

* ---- control / measures -------------------------------------------------------
.control
set num_threads=1
let w0 = 2*pi*2.44e9
let cc = vector(8)
let gg = vector(8)
let k = 0
while k < 8
  alterparam cap = $&k
  reset
  ac lin 1 2.44e9 2.44e9
  let y = -i(VLP)/v(LP)
  let cc[k] = imag(y)/w0*1e12
  let gg[k] = real(y)*1e3
  let k = k + 1
end
let c_code0_pf = cc[0]
echo "c_code0_pf = $&c_code0_pf"
let c_code1_pf = cc[1]
echo "c_code1_pf = $&c_code1_pf"
let c_code2_pf = cc[2]
echo "c_code2_pf = $&c_code2_pf"
let c_code3_pf = cc[3]
echo "c_code3_pf = $&c_code3_pf"
let c_code4_pf = cc[4]
echo "c_code4_pf = $&c_code4_pf"
let c_code5_pf = cc[5]
echo "c_code5_pf = $&c_code5_pf"
let c_code6_pf = cc[6]
echo "c_code6_pf = $&c_code6_pf"
let c_code7_pf = cc[7]
echo "c_code7_pf = $&c_code7_pf"
let g_code0_ms = gg[0]
echo "g_code0_ms = $&g_code0_ms"
let g_code1_ms = gg[1]
echo "g_code1_ms = $&g_code1_ms"
let g_code2_ms = gg[2]
echo "g_code2_ms = $&g_code2_ms"
let g_code3_ms = gg[3]
echo "g_code3_ms = $&g_code3_ms"
let g_code4_ms = gg[4]
echo "g_code4_ms = $&g_code4_ms"
let g_code5_ms = gg[5]
echo "g_code5_ms = $&g_code5_ms"
let g_code6_ms = gg[6]
echo "g_code6_ms = $&g_code6_ms"
let g_code7_ms = gg[7]
echo "g_code7_ms = $&g_code7_ms"
let dc_lsb_pf = cc[1] - cc[0]
let dc_full_pf = cc[7] - cc[0]
let tune_pct = 100*dc_full_pf/2/4.21/2
echo "dc_lsb_pf = $&dc_lsb_pf"
echo "dc_full_pf = $&dc_full_pf"
echo "tune_pct = $&tune_pct"
.endc
.end
