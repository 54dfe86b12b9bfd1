* tail_dac: DC transfer of the tail current DAC. IREF from a bench current source (the high range's typical
* reference, 44.9 uA from tailref at tt), TAIL held at vtail through a 0 V ammeter, EN = 1, the code swept 0..31
* (op at each code). Logic levels 0..VDDL through 500 ohm.
* Prints: iped_ma (code 0: the 17-unit pedestal), ifs_ma (code 31), ilsb_ma ((I31 - I0)/31), ped_lsb (I0 / LSB),
* dnl_max_lsb (max |I(c+1) - I(c) - LSB| / LSB over the codes; systematic only, no mismatch in this run),
* ioff_ua (EN = 0, code 31: the tail off), rout_pct (code 7: current change from TAIL 0.25 V to 0.6 V, %).

* ---- include ------------------------------------------------------------------
.include ../../build/netlist/tail.spice

* ---- options ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---- parameters ---------------------------------------------------------------
* code, en, vtail: set by the control section
.param vdd=1.2
.param vddl={0.92*vdd}
.param code=0 en=1 vtail=0.35
.param iref=44.9u

* ---- sources ------------------------------------------------------------------
VSL vddl_s 0 {vddl}
RSL vddl_s VDDL 100
IREF 0 IREF {iref}
VEN en_s 0 {en*vddl}
REN en_s EN 500
VENB enb_s 0 {(1-en)*vddl}
RENB enb_s ENB 500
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
VTL TAIL 0 {vtail}

* ---- DUT ----------------------------------------------------------------------
XDAC TAIL IREF EN ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B VDDL 0 tail

* ---- measures -----------------------------------------------------------------
* ---- saves --------------------------------------------------------------------
.save i(vtl)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
setplot const
let itl = vector(32)
let i7a = vector(1)
let c = 0
while c < 32
  alterparam code = $&c
  reset
  op
  let const.itl[const.c] = -i(vtl)
  let const.c = const.c + 1
end
setplot const
let iped_ma = itl[0]*1e3
let ifs_ma = itl[31]*1e3
let lsb = (itl[31] - itl[0])/31
let ilsb_ma = lsb*1e3
let ped_lsb = itl[0]/lsb
let steps = itl[1,31] - itl[0,30]
let dnl = abs(steps/lsb - 1)
let dnl_max_lsb = vecmax(dnl)
echo "iped_ma = $&iped_ma"
echo "ifs_ma = $&ifs_ma"
echo "ilsb_ma = $&ilsb_ma"
echo "ped_lsb = $&ped_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
alterparam code = 7
reset
op
let const.i7a[0] = -i(vtl)
alterparam vtail = 0.6
reset
op
let rout_pct = (-i(vtl)/const.i7a - 1)*100
echo "rout_pct = $&rout_pct"
alterparam code = 31
alterparam en = 0
reset
op
let ioff_ua = -i(vtl)*1e6
echo "ioff_ua = $&ioff_ua"
.endc
.end
