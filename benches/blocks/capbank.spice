* capbank_c: cap bank C, G and Q against code, switches under swing, switching times

* ---- include ------------------------------------------------------------------
.include build/netlist/capbank.spice
.include build/netlist/dbuf.spice
.include build/netlist/vddl.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* Set by the control section: cap (CAP code from t = 0), capn (the code after tsw), tsw (s), ah (tank amplitude per
* node, V peak: half the differential peak). ten, en0, range: read by sources.spice, unused here.
.param ten=1u en0=0 range=1 f0=2.44e9
.param cap=0 capn=0 tsw=1 ah=0

* ---- sources ------------------------------------------------------------------
* CAP[2:0] pins: 0/vddd through 500 ohm, as from the pads; each bit of cap, then of capn after tsw (200 ps edge).
VCAP0 cap0_s 0 PWL(0 {(cap - 2*floor(cap/2))*vddd} {tsw} {(cap - 2*floor(cap/2))*vddd}
+ {tsw+200p} {(capn - 2*floor(capn/2))*vddd})
RCAP0 cap0_s CAP0 500
VCAP1 cap1_s 0 PWL(0 {(floor(cap/2) - 2*floor(cap/4))*vddd} {tsw} {(floor(cap/2) - 2*floor(cap/4))*vddd}
+ {tsw+200p} {(floor(capn/2) - 2*floor(capn/4))*vddd})
RCAP1 cap1_s CAP1 500
VCAP2 cap2_s 0 PWL(0 {floor(cap/4)*vddd} {tsw} {floor(cap/4)*vddd} {tsw+200p} {floor(capn/4)*vddd})
RCAP2 cap2_s CAP2 500
* tank nodes: DC at VDD, differential AC (the .ac) and sine (the transients), through 1 ohm
VLP lp_s VDD DC 0 AC 0.5 0 SIN(0 {ah} {f0})
RLP lp_s LP 1
VLN ln_s VDD DC 0 AC 0.5 180 SIN(0 {-ah} {f0})
RLN ln_s LN 1

* ---- DUT ----------------------------------------------------------------------
XRAIL VDD VDDL 0 vddl
XD0 CAP0 B0 B0B VDDL 0 dbuf
XD1 CAP1 B1 B1B VDDL 0 dbuf
XD2 CAP2 B2 B2B VDDL 0 dbuf
XDUT LP LN B0 B1 B2 B0B B1B B2B VDD 0 capbank

* ---- saves --------------------------------------------------------------------
.save v(LP) i(VLP) v(VDD) v(CAP0) v(CAP1) v(CAP2)
+ v(xdut.pa0) v(xdut.pb0) v(xdut.g0) v(xdut.pa1) v(xdut.pb1) v(xdut.g1) v(xdut.pa2) v(xdut.pb2) v(xdut.g2)

* ---- control / measures -------------------------------------------------------
.control
set num_threads=1
let w0 = 2*pi*2.44e9
* mx, mn: the larger and the smaller of two values (elementwise on vectors)
define mx(a, b) (a + b + abs(a - b))/2
define mn(a, b) (a + b - abs(a - b))/2
* results kept across analyses live in the const plot: created here, before the first analysis
let cc = vector(8)
let gg = vector(8)
let yre = vector(10)
let yim = vector(10)
let vgsmin = vector(2)
let vpl_on_max_v = 0
let vpl_on_min_v = 0
let vj_off_min_v = 0
let hv0 = 0
let hv7 = 0
let ton = vector(3)
let toff = vector(3)
let tpl = vector(3)
let k = 0
let r = 0
let ia = 0
let ic = 0
let cv = 0
let av = 0
let b = 0
compose codes values 0 1 2 4 7
compose amps values 0.4 0.5
let tstp = 1/2.44e9/80
let tend = 60/2.44e9

* ---- AC: C and G per code, each bit's step and Q ----
* LP, LN driven +-0.5 V AC through 1 ohm; per node (to the virtual ground) Y = -i(VLP)/v(LP): C = Im(Y)/w0,
* G = Re(Y), fixed cmim included
let k = 0
while k < 8
  alterparam cap = $&k
  alterparam capn = $&k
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
let dc_b0_pf = cc[1] - cc[0]
echo "dc_b0_pf = $&dc_b0_pf"
let dc_b1_pf = cc[2] - cc[0]
echo "dc_b1_pf = $&dc_b1_pf"
let dc_b2_pf = cc[4] - cc[0]
echo "dc_b2_pf = $&dc_b2_pf"
* q_bN: the bit alone against code 0, dY = Y(bit) - Y(0): Im(dY)/Re(dY)
let q_b0 = w0*dc_b0_pf*1e-12/((gg[1] - gg[0])*1e-3)
echo "q_b0 = $&q_b0"
let q_b1 = w0*dc_b1_pf*1e-12/((gg[2] - gg[0])*1e-3)
echo "q_b1 = $&q_b1"
let q_b2 = w0*dc_b2_pf*1e-12/((gg[4] - gg[0])*1e-3)
echo "q_b2 = $&q_b2"
* the bank's differential loss at code 0: LP to LN is two nodes in series
let g_off_ms = gg[0]/2
echo "g_off_ms = $&g_off_ms"
let dc_lsb_pf = cc[1] - cc[0]
echo "dc_lsb_pf = $&dc_lsb_pf"
let dc_full_pf = cc[7] - cc[0]
echo "dc_full_pf = $&dc_full_pf"
* +- frequency range of the switched part about mid-code, against the 4.21 pF per-node tank
let tune_pct = 100*dc_full_pf/2/4.21/2
echo "tune_pct = $&tune_pct"
* each bit against its binary weight, LSB = dc_full_pf/7
let lsb = dc_full_pf/7
let e0 = abs(dc_b0_pf/lsb - 1)
let e1 = abs(dc_b1_pf/(2*lsb) - 1)
let e2 = abs(dc_b2_pf/(4*lsb) - 1)
let step_err_max_pct = 100*mx(mx(e0, e1), e2)
echo "step_err_max_pct = $&step_err_max_pct"
* code steps C(k+1) - C(k) in LSB: the least > 0 means C rises (f falls) monotonically with CAP
let st = vector(7)
let k = 0
while k < 7
  let st[k] = (cc[k+1] - cc[k])/lsb
  let k = k + 1
end
let mono_step_min_lsb = vecmin(st)
echo "mono_step_min_lsb = $&mono_step_min_lsb"
let dnl_max_lsb = vecmax(abs(st - 1))
echo "dnl_max_lsb = $&dnl_max_lsb"

* ---- transient, the tank swinging: codes 0, 1, 2, 4, 7 at 0.8 V and 1.0 V differential peak ----
* Drive VDD +- ah sin(w0 t) through 1 ohm, differential only. 80 points a cycle (at 40 the gear integration's own
* damping took 3 % off Q), 60 cycles; fundamentals of v(LP), i(VLP) by DFT over the last 24 cycles (1920 points).
let r = 0
while r < 10
  let ia = floor(r/5)
  let ic = r - 5*ia
  let cv = codes[ic]
  let av = amps[ia]
  alterparam cap = $&cv
  alterparam capn = $&cv
  alterparam ah = $&av
  reset
  tran $&tstp $&tend 0 $&tstp
  linearize v(lp) i(vlp) v(xdut.pa0) v(xdut.pb0) v(xdut.g0) v(xdut.pa1) v(xdut.pb1) v(xdut.g1) v(xdut.pa2) v(xdut.pb2) v(xdut.g2)
  let n1 = length(time) - 1
  let n0 = n1 - 1919
  let tw = time[n0,n1]
  let cw = cos(w0*tw)
  let sw = sin(w0*tw)
  let vw = v(lp)[n0,n1]
  let iw = i(vlp)[n0,n1]
  let vc = mean(vw*cw)
  let vs = mean(vw*sw)
  let icc = mean(iw*cw)
  let iss = mean(iw*sw)
  let vm2 = vc*vc + vs*vs
  let yre[r] = -(icc*vc + iss*vs)/vm2
  let yim[r] = -(icc*vs - iss*vc)/vm2
  let pa0 = v(xdut.pa0)[n0,n1]
  let pb0 = v(xdut.pb0)[n0,n1]
  let g0w = v(xdut.g0)[n0,n1]
  let pa1 = v(xdut.pa1)[n0,n1]
  let pb1 = v(xdut.pb1)[n0,n1]
  let g1w = v(xdut.g1)[n0,n1]
  let pa2 = v(xdut.pa2)[n0,n1]
  let pb2 = v(xdut.pb2)[n0,n1]
  let g2w = v(xdut.g2)[n0,n1]
  let pmax = mx(mx(mx(vecmax(pa0), vecmax(pb0)), mx(vecmax(pa1), vecmax(pb1))), mx(vecmax(pa2), vecmax(pb2)))
  let pmin = mn(mn(mn(vecmin(pa0), vecmin(pb0)), mn(vecmin(pa1), vecmin(pb1))), mn(vecmin(pa2), vecmin(pb2)))
  * across each switch (plate-plate) and from each plate to its gate: the largest over the bits
  let dpp = mx(mx(vecmax(abs(pa0 - pb0)), vecmax(abs(pa1 - pb1))), vecmax(abs(pa2 - pb2)))
  let dpg0 = mx(vecmax(abs(pa0 - g0w)), vecmax(abs(pb0 - g0w)))
  let dpg1 = mx(vecmax(abs(pa1 - g1w)), vecmax(abs(pb1 - g1w)))
  let dpg2 = mx(vecmax(abs(pa2 - g2w)), vecmax(abs(pb2 - g2w)))
  let hvw = mx(mx(mx(dpp, pmax), mx(dpg0, dpg1)), mx(dpg2, -pmin))
  if cv = 7
    * the least VGS of any switch: its gate minus the lower of its two plates (hv V_T at ss/-40 C ~0.86 V)
    let vg0 = vecmin(g0w - mn(pa0, pb0))
    let vg1 = vecmin(g1w - mn(pa1, pb1))
    let vg2 = vecmin(g2w - mn(pa2, pb2))
    let vgsmin[ia] = mn(mn(vg0, vg1), vg2)
    * at 1.0 V: the highest plate (how far the swing lifts a switch's source), the lowest (> -0.4 V: no junction on)
    if ia = 1
      let vpl_on_max_v = pmax
      let vpl_on_min_v = pmin
      let hv7 = hvw
    end
  end
  * code 0 at 1.0 V: the lowest plate (> 0: every junction stays reversed)
  if cv = 0
    if ia = 1
      let vj_off_min_v = pmin
      let hv0 = hvw
    end
  end
  let r = r + 1
end
* large-signal step and Q of each bit: bit N alone (runs 1, 2, 3 and 6, 7, 8) against code 0 (runs 0 and 5)
let q_b0_a08 = (yim[1] - yim[0])/(yre[1] - yre[0])
echo "q_b0_a08 = $&q_b0_a08"
let q_b1_a08 = (yim[2] - yim[0])/(yre[2] - yre[0])
echo "q_b1_a08 = $&q_b1_a08"
let q_b2_a08 = (yim[3] - yim[0])/(yre[3] - yre[0])
echo "q_b2_a08 = $&q_b2_a08"
let q_b0_a10 = (yim[6] - yim[5])/(yre[6] - yre[5])
echo "q_b0_a10 = $&q_b0_a10"
let q_b1_a10 = (yim[7] - yim[5])/(yre[7] - yre[5])
echo "q_b1_a10 = $&q_b1_a10"
let q_b2_a10 = (yim[8] - yim[5])/(yre[8] - yre[5])
echo "q_b2_a10 = $&q_b2_a10"
let dc_full_a08_pf = (yim[4] - yim[0])/w0*1e12
echo "dc_full_a08_pf = $&dc_full_a08_pf"
let dc_full_a10_pf = (yim[9] - yim[5])/w0*1e12
echo "dc_full_a10_pf = $&dc_full_a10_pf"
let vgs_on_min_a08_v = vgsmin[0]
echo "vgs_on_min_a08_v = $&vgs_on_min_a08_v"
let vgs_on_min_a10_v = vgsmin[1]
echo "vgs_on_min_a10_v = $&vgs_on_min_a10_v"
echo "vpl_on_max_v = $&vpl_on_max_v"
echo "vpl_on_min_v = $&vpl_on_min_v"
echo "vj_off_min_v = $&vj_off_min_v"
* the largest voltage across two terminals of the plates' hv devices, codes 0 and 7 at 1.0 V (limit 3.3 V)
let vhv_max_v = mx(hv0, hv7)
echo "vhv_max_v = $&vhv_max_v"

* ---- transient, no swing: switching times ----
* Run 0: CAP 3 -> 4 at 2 ns (bit 2 on, bits 0 and 1 off); run 1: CAP 4 -> 3. From the CAP pin's 50 % crossing,
* the worst bit: on, gate above 0.9 VDD and both plates below 50 mV; off, gate below 0.1 VDD; plate, both plates
* above 0.9 VDD. -1: a level never reached.
alterparam ah = 0
alterparam tsw = 2n
let r = 0
while r < 2
  if r = 0
    alterparam cap = 3
    alterparam capn = 4
  else
    alterparam cap = 4
    alterparam capn = 3
  end
  reset
  tran 20p 80n 0 20p
  meas tran vddv FIND v(VDD) AT=1n
  let vh = vddv/2
  let v90 = 0.9*vddv
  let v10 = 0.1*vddv
  let b = 0
  while b < 3
    * bit b switches on in this run if it is set in the new code
    let on = 0
    if r = 0
      if b = 2
        let on = 1
      end
    else
      if b < 2
        let on = 1
      end
    end
    let tg = -1
    let ta = -1
    let tb = -1
    if b = 0
      if on
        meas tran tg TRIG v(CAP0) VAL=$&vh RISE=1 TARG v(xdut.g0) VAL=$&v90 RISE=1
        meas tran ta TRIG v(CAP0) VAL=$&vh RISE=1 TARG v(xdut.pa0) VAL=0.05 FALL=1
        meas tran tb TRIG v(CAP0) VAL=$&vh RISE=1 TARG v(xdut.pb0) VAL=0.05 FALL=1
      else
        meas tran tg TRIG v(CAP0) VAL=$&vh FALL=1 TARG v(xdut.g0) VAL=$&v10 FALL=1
        meas tran ta TRIG v(CAP0) VAL=$&vh FALL=1 TARG v(xdut.pa0) VAL=$&v90 RISE=1
        meas tran tb TRIG v(CAP0) VAL=$&vh FALL=1 TARG v(xdut.pb0) VAL=$&v90 RISE=1
      end
    end
    if b = 1
      if on
        meas tran tg TRIG v(CAP1) VAL=$&vh RISE=1 TARG v(xdut.g1) VAL=$&v90 RISE=1
        meas tran ta TRIG v(CAP1) VAL=$&vh RISE=1 TARG v(xdut.pa1) VAL=0.05 FALL=1
        meas tran tb TRIG v(CAP1) VAL=$&vh RISE=1 TARG v(xdut.pb1) VAL=0.05 FALL=1
      else
        meas tran tg TRIG v(CAP1) VAL=$&vh FALL=1 TARG v(xdut.g1) VAL=$&v10 FALL=1
        meas tran ta TRIG v(CAP1) VAL=$&vh FALL=1 TARG v(xdut.pa1) VAL=$&v90 RISE=1
        meas tran tb TRIG v(CAP1) VAL=$&vh FALL=1 TARG v(xdut.pb1) VAL=$&v90 RISE=1
      end
    end
    if b = 2
      if on
        meas tran tg TRIG v(CAP2) VAL=$&vh RISE=1 TARG v(xdut.g2) VAL=$&v90 RISE=1
        meas tran ta TRIG v(CAP2) VAL=$&vh RISE=1 TARG v(xdut.pa2) VAL=0.05 FALL=1
        meas tran tb TRIG v(CAP2) VAL=$&vh RISE=1 TARG v(xdut.pb2) VAL=0.05 FALL=1
      else
        meas tran tg TRIG v(CAP2) VAL=$&vh FALL=1 TARG v(xdut.g2) VAL=$&v10 FALL=1
        meas tran ta TRIG v(CAP2) VAL=$&vh FALL=1 TARG v(xdut.pa2) VAL=$&v90 RISE=1
        meas tran tb TRIG v(CAP2) VAL=$&vh FALL=1 TARG v(xdut.pb2) VAL=$&v90 RISE=1
      end
    end
    let tp = mx(ta, tb)
    let tfound = mn(mn(tg, ta), tb)
    if on
      let ton[b] = mx(tg, tp)*1e9
      if tfound < 0
        let ton[b] = -1
      end
    else
      let toff[b] = tg*1e9
      let tpl[b] = tp*1e9
      if mn(ta, tb) < 0
        let tpl[b] = -1
      end
    end
    let b = b + 1
  end
  let r = r + 1
end
let t_on_ns = mx(mx(ton[0], ton[1]), ton[2])
let t_off_ns = mx(mx(toff[0], toff[1]), toff[2])
let t_plate_ns = mx(mx(tpl[0], tpl[1]), tpl[2])
if mn(mn(ton[0], ton[1]), ton[2]) < 0
  let t_on_ns = -1
end
if mn(mn(toff[0], toff[1]), toff[2]) < 0
  let t_off_ns = -1
end
if mn(mn(tpl[0], tpl[1]), tpl[2]) < 0
  let t_plate_ns = -1
end
echo "t_on_ns = $&t_on_ns"
echo "t_off_ns = $&t_off_ns"
echo "t_plate_ns = $&t_plate_ns"
.endc
.end
