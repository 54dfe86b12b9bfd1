* tank_g: the tank's loads at f0 and the pair's negative conductance against them

* ---- include ------------------------------------------------------------------
.include build/netlist/pair.spice
.include build/netlist/gbias.spice
.include build/netlist/tail.spice
.include build/netlist/tailref.spice
.include build/netlist/capbank.spice
.include build/netlist/detector.spice
.include build/netlist/comparator.spice
.include build/netlist/vddl.spice
.include build/netlist/vdddl.spice
.include build/netlist/por.spice
.include build/netlist/dbuf.spice
.include spice/core.spice
.include spice/timbrel.spice
.include benches/include/tank.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* vdd, vddd, vref: from the corner (signoff). cap: cap-bank code of the loads (mid-range). code, range, en: the core
* world's tail code, range and enable, stepped by the control section.
.param cap=3 code=16 range=1 en=0 f0=2.44e9
.param c0={cap - 2*floor(cap/2)} c1={floor(cap/2) - 2*floor(cap/4)} c2={floor(cap/4)}
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)} b4={floor(code/16)}

* ---- sources and bench worlds -------------------------------------------------
* Each block in a world of its own (supply, vddl, dbufs on its pins), so that no block's AC current reaches
* another's measurement; each driven differentially at f0 about its DC level, the tank nodes at VDD.
* A static logic pin at level LV (0 or 1) of VDDD, through 500 ohm (the pad driver), as PIN.
.subckt pin PIN lv=0
V s 0 {lv*vddd}
R s PIN 500
.ends pin
* Differential drive about VDD at f0: P and N at VDD DC, +-0.5 V AC.
.subckt drive P N
VP P 0 DC {vdd} AC 0.5 0
VN N 0 DC {vdd} AC 0.5 180
.ends drive

* Core world: core with its tail reference (taps from a detector held at DC), pins through dbufs as in the top.
VSUPC vddc 0 {vdd}
VREFC vrefc_s 0 {vref}
RREFC vrefc_s vrefc 1k
XRLC vddc vddlc 0 vddl
XPEN ENP pin lv={en}
XPRG RGP pin lv={range}
XPB0 D0P pin lv={b0}
XPB1 D1P pin lv={b1}
XPB2 D2P pin lv={b2}
XPB3 D3P pin lv={b3}
XPB4 D4P pin lv={b4}
XBEN ENP ENL ENB vddlc 0 dbuf
XBRG RGP RH RL vddlc 0 dbuf
XBD0 D0P D0 D0B vddlc 0 dbuf
XBD1 D1P D1 D1B vddlc 0 dbuf
XBD2 D2P D2 D2B vddlc 0 dbuf
XBD3 D3P D3 D3B vddlc 0 dbuf
XBD4 D4P D4 D4B vddlc 0 dbuf
XDRC LPC LNC drive
XCORE LPC LNC IREF ENL ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B RH RL vddc vddlc 0 core
XTREF TH TL RH RL OTAO OTAO IREF vddlc 0 tailref
XDETC vddc vddc vrefc RH RL PKC REFC TH TL vddc vddlc 0 detector

* Cap-bank world: bank with its fixed cmim, bits through dbufs.
VSUPK vddk 0 {vdd}
XRLK vddk vddlk 0 vddl
XPK0 K0P pin lv={c0}
XPK1 K1P pin lv={c1}
XPK2 K2P pin lv={c2}
XBK0 K0P K0 K0B vddlk 0 dbuf
XBK1 K1P K1 K1B vddlk 0 dbuf
XBK2 K2P K2 K2B vddlk 0 dbuf
XDRK LPK LNK drive
XCAP LPK LNK K0 K1 K2 K0B K1B K2B vddk 0 capbank

* Detector world: detector on VREF through 1 kohm, RANGE through a dbuf.
VSUPE vdde 0 {vdd}
VREFE vrefe_s 0 {vref}
RREFE vrefe_s vrefe 1k
XRLE vdde vddle 0 vddl
XPRE REP pin lv={range}
XBRE REP RHE RLE vddle 0 dbuf
XDRE LPE LNE drive
XDET LPE LNE vrefe RHE RLE PKE REFE THE TLE vdde vddle 0 detector

* Buffer-load world and inductor world.
XDRB LPB LNB drive
.include benches/include/load.spice
XLDPB LPB vbuf vbias 0 buf_load
XLDNB LNB vbuf vbias 0 buf_load
XDRI LPI LNI drive
XIND vddi LPI LNI tank_l
VSUPI vddi 0 {vdd}

* Whole-top world: the IP as the cal benches see it with the tail off, 1 A AC from LN into LP.
VSUPT vddt_s 0 {vdd}
RSUPT vddt_s vddt 0.5
VSUPDT vdddt 0 {vddd}
VREFT vreft_s 0 {vref}
RREFT vreft_s vreft 1k
XPTEN TEN pin lv=0
XPTRG TRG pin lv={range}
XPTK0 TK0 pin lv={c0}
XPTK1 TK1 pin lv={c1}
XPTK2 TK2 pin lv={c2}
XPTCK TCK pin lv=0
XPTC0 TC0 pin lv=0
XPTC1 TC1 pin lv=0
XPTC2 TC2 pin lv=0
XPTC3 TC3 pin lv=0
XPTC4 TC4 pin lv=1
XTOP vddt 0 vdddt vddddlt vreft LPT LNT TEN TRG TK0 TK1 TK2 TCK TC0 TC1 TC2 TC3 TC4 TCMP TENL TRGL TKL0 TKL1 TKL2
+ TCKL TPORN timbrel
XTANKT vddt LPT LNT tank_l
XLDPT LPT vbuf vbias 0 buf_load
XLDNT LNT vbuf vbias 0 buf_load
IACT LNT LPT DC 0 AC 1

* ---- measures (control section) -----------------------------------------------
* ---- saves --------------------------------------------------------------------
.save v(xcore.tail) v(LPT) v(LNT) i(v.xdrc.vp) i(v.xdrc.vn) i(v.xdrk.vp) i(v.xdrk.vn) i(v.xdre.vp) i(v.xdre.vn)
+ i(v.xdrb.vp) i(v.xdrb.vn) i(v.xdri.vp) i(v.xdri.vn)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
let w0 = 2*pi*2.44e9
* tail off: every load. Differential Y = (i_P - i_N)/2 / (v_P - v_N), between LP and LN (half the per-node figure):
* G = Re(Y) in mS, C = Im(Y)/w0 in pF; the whole top G = Re(1/Z) from its 1 A drive
ac lin 1 2.44e9 2.44e9
let yc = -(i(v.xdrc.vp) - i(v.xdrc.vn))/2
let yk = -(i(v.xdrk.vp) - i(v.xdrk.vn))/2
let ye = -(i(v.xdre.vp) - i(v.xdre.vn))/2
let yb = -(i(v.xdrb.vp) - i(v.xdrb.vn))/2
let yi = -(i(v.xdri.vp) - i(v.xdri.vn))/2
let yt = 1/(v(LPT) - v(LNT))
let g_ind_ms = real(yi)*1e3
let g_cap_ms = real(yk)*1e3
let c_cap_pf = imag(yk)/w0*1e12
let g_core_off_ms = real(yc)*1e3
let c_core_off_pf = imag(yc)/w0*1e12
let g_det_ms = real(ye)*1e3
let c_det_pf = imag(ye)/w0*1e12
let g_load_ms = real(yb)*1e3
let g_top_off_ms = real(yt)*1e3
let rdiff_ohm = 1e3/g_top_off_ms
* the rest: the top's estimated wire loads and what couples between blocks
let g_rest_ms = g_top_off_ms - g_ind_ms - g_cap_ms - g_core_off_ms - g_det_ms - g_load_ms
let g_tank_ms = g_top_off_ms - g_core_off_ms
set gtank = $&g_tank_ms
echo "g_ind_ms = $&g_ind_ms"
echo "g_cap_ms = $&g_cap_ms"
echo "c_cap_pf = $&c_cap_pf"
echo "g_core_off_ms = $&g_core_off_ms"
echo "c_core_off_pf = $&c_core_off_pf"
echo "g_det_ms = $&g_det_ms"
echo "c_det_pf = $&c_det_pf"
echo "g_load_ms = $&g_load_ms"
echo "g_rest_ms = $&g_rest_ms"
echo "g_top_off_ms = $&g_top_off_ms"
echo "rdiff_ohm = $&rdiff_ohm"
* tail on, balanced operating point (no oscillation): the core's conductance at codes 16 and 31 in each range,
* negative with gain; gm_ratio = -g_on / (the loaded tank without the core): the core starts from the kick above 1
* (the plan: >= 1.5 at slow); vtail: the DAC's V_DS at the start
alterparam en = 1
foreach rng 1 0
  alterparam range = $rng
  foreach cd 16 31
    alterparam code = $cd
    reset
    op
    let vt = v(xcore.tail)
    set vtail = $&vt
    ac lin 1 2.44e9 2.44e9
    let yon = -(i(v.xdrc.vp) - i(v.xdrc.vn))/2
    let gon = real(yon)*1e3
    let ratio = -gon/$gtank
    if $rng = 1
      echo "g_on_high_c{$cd}_ms = $&gon"
      echo "gm_ratio_high_c{$cd} = $&ratio"
      echo "vtail_high_c{$cd}_v = $vtail"
    else
      echo "g_on_low_c{$cd}_ms = $&gon"
      echo "gm_ratio_low_c{$cd} = $&ratio"
      echo "vtail_low_c{$cd}_v = $vtail"
    end
  end
end
.endc
.end
