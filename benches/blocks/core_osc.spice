* core_osc: the core with tailref, tank inductor and loads, at one tail code and range

* ---- include ------------------------------------------------------------------
.include ../../build/netlist/pair.spice
.include ../../build/netlist/gbias.spice
.include ../../build/netlist/tail.spice
.include ../../build/netlist/tailref.spice
.include ../../spice/core.spice
.include ../include/tank.spice
.include ../include/load.spice
.include ../include/kick.spice

* ---- options ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---- parameters ---------------------------------------------------------------
* vdd, vref: from the corner (signoff). code (0..31), range (1 high, 0 low): the bench's operating point.
* cbw: side (um) of the bench cmim per node for the rest of the tank (cap bank, detector, fixed cmim): 4.21 pF per
* node in all, less the pair's ~0.9 pF, its 0.1 pF wire load and the buffer input; tuned for 2.44 GHz at tt.
.param code=7 range=1
.param ten=20n tstop=300n
.param vddl={0.92*vdd}
.param cbw=45.8

* ---- sources ------------------------------------------------------------------
VSUP  vdd_s  0 {vdd}
RSUP  vdd_s  VDD 0.5
* VDDL stands in for the vddl block: 0.92 VDD through 100 ohm
VSL vddl_s 0 {vddl}
RSL vddl_s VDDL 100
* VREF through 1 kohm; rppd string 75k / 12.5k / 12.5k: TH = 0.297 V, TL = TH/2 (the detector's taps stand-in)
VSREF vref_s 0 {vref}
RSREF vref_s VREF 1k
XRA VREF TH 0 rppd w=0.5e-6 l=145.76e-6 m=1 b=0
XRB TH TL 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
XRC TL 0 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
* logic (dbuf outputs): 0..VDDL through 500 ohm, 200 ps edges; code bits static, EN rises at ten
VEN  en_s 0 PWL(0 0 {ten} 0 {ten+200p} {vddl})
REN  en_s EN 500
VENB enb_s 0 PWL(0 {vddl} {ten} {vddl} {ten+200p} 0)
RENB enb_s ENB 500
VRH rh_s 0 {range*vddl}
RRH rh_s RH 500
VRL rl_s 0 {(1-range)*vddl}
RRL rl_s RL 500
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)} b4={floor(code/16)}
VD0 d0_s 0 {b0*vddl}
RD0 d0_s D0 500
VD1 d1_s 0 {b1*vddl}
RD1 d1_s D1 500
VD2 d2_s 0 {b2*vddl}
RD2 d2_s D2 500
VD3 d3_s 0 {b3*vddl}
RD3 d3_s D3 500
VD4 d4_s 0 {b4*vddl}
RD4 d4_s D4 500
VD0B d0b_s 0 {(1-b0)*vddl}
RD0B d0b_s D0B 500
VD1B d1b_s 0 {(1-b1)*vddl}
RD1B d1b_s D1B 500
VD2B d2b_s 0 {(1-b2)*vddl}
RD2B d2b_s D2B 500
VD3B d3b_s 0 {(1-b3)*vddl}
RD3B d3b_s D3B 500
VD4B d4b_s 0 {(1-b4)*vddl}
RD4B d4b_s D4B 500

* ---- DUT ----------------------------------------------------------------------
XCORE LP LN IREF EN ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B RH RL VDD VDDL 0 core
* tailref: OTAO and PG joined (as in the level above)
XREF TH TL RH RL PG PG IREF VDDL 0 tailref
XTANK VDD LP LN tank_l
* rest of the tank per node: cap bank + detector + fixed cmim stand-in
XCBP LP 0 cap_cmim w={cbw*1e-6} l={cbw*1e-6} m=1
XCBN LN 0 cap_cmim w={cbw*1e-6} l={cbw*1e-6} m=1

* ---- measures (in control: some use others' results) -----------------------------
* ---- saves --------------------------------------------------------------------
.save v(LP) v(LN) v(xcore.tail) i(vsup) i(vsl) v(vdd_s) v(vddl_s)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
* EN rises at 20 ns, the kick 20 ns later; the window is the last 20 ns, 280-300 ns, unless said
tran 10p 300n 0 5p
let vd = v(lp) - v(ln)
* differential peak amplitude
meas tran amp_v max vd from=280n to=300n
* VDD current before EN (gbias alone) and in the window (tank centre tap = tail current, plus gbias); VDDL current
* (tailref, DAC) in the window
meas tran ibias avg i(vsup) from=10n to=19n
meas tran ivdd avg i(vsup) from=280n to=300n
meas tran ivddl avg i(vsl) from=280n to=300n
* from EN on: the lv DAC drains must stay below 1.32 V
meas tran vtail_max_v max v(xcore.tail) from=20n to=300n
* frequency over 20 periods from 275 ns
meas tran tf1 when vd=0 rise=1 td=275n
meas tran tf2 when vd=0 rise=21 td=275n
* from EN to 90 % of amp_v
let a90 = 0.9*amp_v
meas tran t90 when vd=$&a90 rise=1
let itail_ma = (ibias - ivdd)*1e3
let freq_ghz = 20/(tf2 - tf1)/1e9
let power_mw = -ivdd*v(vdd_s)[0]*1e3
let pvddl_mw = -ivddl*v(vddl_s)[0]*1e3
let t90_ns = (t90 - 20e-9)*1e9
echo "itail_ma = $&itail_ma"
echo "freq_ghz = $&freq_ghz"
echo "power_mw = $&power_mw"
echo "pvddl_mw = $&pvddl_mw"
echo "t90_ns = $&t90_ns"
.endc
.end
