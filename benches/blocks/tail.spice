* tail_dac: the tail DAC's DC transfer, V_DS sensitivity and currents (block tail)

* ---- include ------------------------------------------------------------------
.include ../../build/netlist/tail.spice
.include ../../build/netlist/tailref.spice

* ---- options ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---- parameters ---------------------------------------------------------------
* vdd, vref from the corner (signoff); code, en, vtail, vgu: set by the control section
.param vddl={0.92*vdd}
.param code=0 en=1 vtail=0.35 vgu=0.5

* ---- sources ------------------------------------------------------------------
* VDDL stands in for the vddl block: 0.92 VDD through 100 ohm; one source for the tail, so that its driver's current
* is read alone, one for the reference
VSLT vddlt_s 0 {vddl}
RSLT vddlt_s VDDLT 100
VSLR vddlr_s 0 {vddl}
RSLR vddlr_s VDDLR 100
* VREF through its 1 kohm source; rppd string 75k / 12.5k / 12.5k: TH = 0.297 V, TL = TH/2 (the detector's string)
VSREF vref_s 0 {vref}
RSREF vref_s VREF 1k
XRA VREF TH 0 rppd w=0.5e-6 l=145.76e-6 m=1 b=0
XRB TH TL 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
XRC TL 0 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
* range high: RH = VDDL, RL = 0 through 500 ohm
VRH rh_s 0 {vddl}
RRH rh_s RH 500
RRL 0 RL 500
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
* lone unit for V_DSsat: gate from VGU (set to the DAC's gate line by control), drain at 0.2 V
VGU gu 0 {vgu}
VDU du 0 0.2

* ---- DUT ----------------------------------------------------------------------
* the tail reference in the high range, OTA output joined to the pass gate as in the circuit; VIR reads IREF
XREF TH TL RH RL OTAO OTAO IREFO VDDLR 0 tailref
VIR IREFO IREF 0
XDAC TAIL IREF EN ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B VDDLT 0 tail
XU du gu 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 m=1

* ---- measures (operating points in control) -----------------------------------
* ---- saves --------------------------------------------------------------------
.save i(vtl) i(vir) i(vslt) v(xdac.ge)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
setplot const
let itl = vector(32)
let iv = vector(8)
let c = 0
* an operating point at each code, EN = 1, TAIL at vtail
while c < 32
  alterparam code = $&c
  reset
  op
  let const.itl[const.c] = -i(vtl)
  if const.c = 0
    let const.iv[0] = i(vir)
  end
  let const.c = const.c + 1
end
setplot const
let iref_ua = iv[0]*1e6
let iped_ma = itl[0]*1e3
let ifs_ma = itl[31]*1e3
let lsb = (itl[31] - itl[0])/31
let ilsb_ma = lsb*1e3
let ped_lsb = itl[0]/lsb
* systematic only: no mismatch in this run
let steps = itl[1,31] - itl[0,30]
let dnl = abs(steps/lsb - 1)
let dnl_max_lsb = vecmax(dnl)
echo "iref_ua = $&iref_ua"
echo "iped_ma = $&iped_ma"
echo "ifs_ma = $&ifs_ma"
echo "ilsb_ma = $&ilsb_ma"
echo "ped_lsb = $&ped_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
* rout: code 7, TAIL 0.25 V to 0.6 V, in % of the 0.25 V value
alterparam code = 7
alterparam vtail = 0.25
reset
op
let const.iv[1] = -i(vtl)
alterparam vtail = 0.6
reset
op
let rout_pct = (-i(vtl)/const.iv[1] - 1)*100
echo "rout_pct = $&rout_pct"
* V_DS sensitivity: code 16, TAIL 0.12 V to 0.5 V and to 0.35 V (the span at slow), in % of the 0.12 V value
alterparam code = 16
alterparam vtail = 0.12
reset
op
let const.iv[2] = -i(vtl)
alterparam vtail = 0.35
reset
op
let const.iv[3] = -i(vtl)
alterparam vtail = 0.5
reset
op
let vds_sens_pct = (-i(vtl)/const.iv[2] - 1)*100
let vds_sens_035_pct = (const.iv[3]/const.iv[2] - 1)*100
echo "vds_sens_pct = $&vds_sens_pct"
echo "vds_sens_035_pct = $&vds_sens_035_pct"
* the tail's VDDL current at code 16, TAIL 0.2 V (replica loop, line driver, pull-up); the lone unit's V_DSsat
* (the kit model's vdss) at that gate line
alterparam vtail = 0.2
reset
op
let idrv_ua = -i(vslt)*1e6
let vgeu = v(xdac.ge)
echo "idrv_ua = $&idrv_ua"
alterparam vgu = $&vgeu
reset
op
let vdsat_unit_v = @n.xu.nsg13_lv_nmos[vdss]
echo "vdsat_unit_v = $&vdsat_unit_v"
* EN = 0: standby current and the tail off (code 31)
alterparam code = 31
alterparam en = 0
reset
op
let ioff_ua = -i(vtl)*1e6
let istby_ua = -i(vslt)*1e6
echo "ioff_ua = $&ioff_ua"
echo "istby_ua = $&istby_ua"
.endc
.end
