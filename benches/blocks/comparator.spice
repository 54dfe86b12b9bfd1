* comparator_dec: the comparator's decision, polarity and settling (block comparator)

* ---- include ------------------------------------------------------------------
.include build/netlist/comparator.spice
.include build/netlist/detector.spice
.include build/netlist/dbuf.spice
.include build/netlist/vddl.spice
.include build/netlist/vddlc.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* vcm: input common mode (stepped by the control section); ten, en0, range: read by sources.spice, unused here.
.param ten=1u en0=0 range=1 vcm=0.4

* ---- sources ------------------------------------------------------------------
* PK and REF from the bench through 10 kohm into 1 pF (the detector's hold capacitors): settle in ~50 ns.
VDIF dif 0 PWL(0 -2m 140n -2m 140.2n 2m 240n 2m 240.2n -2m)
BPK pk_s 0 V = {vcm} + v(dif)/2
BREF ref_s 0 V = {vcm} - v(dif)/2
RPK pk_s PK 10k
RREF ref_s REF 10k
CPK PK 0 1p
CREF REF 0 1p
* CLK pin (sources.spice: 10 MHz, 500 ohm, 200 ps edges; falling at 100, 200, 300 ns) through a dbuf, as in the circuit.

* ---- DUT ----------------------------------------------------------------------
XRAIL VDD VDDL 0 vddl
* the comparator and its clock buffer on their own rail, as in the circuit (spice/timbrel.spice)
XRAILC VDD VDDLC 0 vddlc
* the detector, idle (tank nodes at VDD), for the REF levels of each range at this corner
XRNG RANGE RH RL VDDL 0 dbuf
XDET VDD VDD VREF RH RL PKD REFD TH TL VDD VDDL 0 detector
XCKB CLK CKL CKLB VDDLC 0 dbuf
XDUT CKL PK REF CMP VDDLC 0 comparator
* next stage: the search logic's input (a standard-cell input, ~5 fF) and its wire
CCMP CMP 0 10f
* a defined start for the NOR latch (a balanced latch has a metastable operating point)
.nodeset v(CMP)=0

* ---- saves --------------------------------------------------------------------
.save v(CLK) v(CMP) v(VDDLC) v(REFD) v(VDDD)

* ---- control / measures -------------------------------------------------------
.control
set num_threads=1
set pos_all = 1
set neg_any = 0
set tdec = 0
set marg = 100
alter VRANGE dc = 0
op
let vcm_low_v = v(REFD)
echo "vcm_low_v = $&vcm_low_v"
set vlo = "$&vcm_low_v"
let vrh = v(VDDD)
alter VRANGE dc = $&vrh
op
let vcm_high_v = v(REFD)
echo "vcm_high_v = $&vcm_high_v"
set vhi = "$&vcm_high_v"
* At 0.15 V and at the detector's REF in each range: PK - REF = -2, +2, -2 mV, decided at 100, 200, 300 ns; CMP
* read 45 ns later. cmp_pos is 1 only if every run gave 1, cmp_neg 0 only if every run gave 0; times: the worst run.
foreach vc 0.15 $vlo $vhi
  alterparam vcm = $vc
  reset
  tran 20p 360n
  meas tran vl AVG v(VDDLC) FROM=240n TO=245n
  meas tran cpos FIND v(CMP) AT=245n
  meas tran cneg FIND v(CMP) AT=345n
  let half = 0.5*vl
  let v10 = 0.1*vl
  let v90 = 0.9*vl
  meas tran vck MAX v(CLK) FROM=0 TO=360n
  let ck50 = 0.5*vck
  meas tran tf1 WHEN v(CLK)=ck50 FALL=2
  meas tran tf2 WHEN v(CLK)=ck50 FALL=3
  meas tran td1 WHEN v(CMP)=half RISE=1 FROM=200n
  meas tran td2 WHEN v(CMP)=half FALL=1 FROM=300n
  meas tran ts1 WHEN v(CMP)=v90 RISE=1 FROM=200n
  meas tran ts2 WHEN v(CMP)=v10 FALL=1 FROM=300n
  if cpos lt half
    set pos_all = 0
  end
  if cneg gt half
    set neg_any = 1
  end
  * decision: CLK pin falling 50 % to CMP 50 %; margin: CMP within 10 % of VDDLC to the next rising edge
  let d1 = 1e9*(td1 - tf1)
  let d2 = 1e9*(td2 - tf2)
  let m1 = 1e9*(250e-9 - ts1)
  let m2 = 1e9*(350e-9 - ts2)
  if d1 gt $tdec
    set tdec = "$&d1"
  end
  if d2 gt $tdec
    set tdec = "$&d2"
  end
  if m1 lt $marg
    set marg = "$&m1"
  end
  if m2 lt $marg
    set marg = "$&m2"
  end
  echo "vcm $vc: t_dec $&d1 / $&d2 ns, margin $&m1 / $&m2 ns"
end
echo "cmp_pos = $pos_all"
echo "cmp_neg = $neg_any"
echo "t_dec_ns = $tdec"
echo "setup_margin_ns = $marg"
.endc
.end
