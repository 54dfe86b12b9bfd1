* offset: detector and comparator threshold in amplitude, one mismatch sample

* ---- include ------------------------------------------------------------------
.include build/netlist/detector.spice
.include build/netlist/comparator.spice
.include build/netlist/dbuf.spice
.include build/netlist/vddl.spice
.include build/netlist/vddlc.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* ten, en0, range: read by sources.spice (RANGE is stepped below with alter, as are the amplitudes and the
* comparator inputs: no reset, so the sample's mismatch draw and the parsed circuit stay as they are).
.param ten=1u en0=0 range=0 f0=2.44e9 pkic=0.4
* PK's start for each detector run (set by the control section)
.ic v(PK)={pkic}

* ---- sources ------------------------------------------------------------------
* detector drive: differential peak ka (V, set by alter), full from 1 ns
VKA ka 0 DC 0
VE1 e1 0 PWL(0 0 1n 1)
BSP sp VDD V = v(e1)*v(ka)/2*sin(2*pi*{f0}*time)
BSN sn VDD V = -v(e1)*v(ka)/2*sin(2*pi*{f0}*time)
VACP sp sp2 DC 0 AC 0.5
VACN sn sn2 DC 0 AC 0.5 180
RSP sp2 LP 125
RSN sn2 LN 125
* comparator inputs (set by alter) through 10 kohm into 1 pF (as the hold nodes); during the detector runs they sit
* 50 mV apart, so the comparator decides cleanly and draws nothing from VDDL
VPKC pkc_s 0 DC 0.45
VREFC refc_s 0 DC 0.40
RPKC pkc_s PKC 10k
RREFC refc_s REFC 10k
CPKC PKC 0 1p
CREFC REFC 0 1p
* comparator clock pin: high (reset) from 0, falling at 3 ns; 500 ohm, 200 ps edge
VCKO cko_s 0 PWL(0 {vddd} 3n {vddd} 3.2n 0)
RCKO cko_s CKO 500

* ---- DUT ----------------------------------------------------------------------
XRAIL VDD VDDL 0 vddl
* the comparator and its clock buffer on their own rail, as in the circuit (spice/timbrel.spice)
XRAILC VDD VDDLC 0 vddlc
XRNG RANGE RH RL VDDL 0 dbuf
XDET LP LN VREF RH RL PK REF TH TL VDD VDDL 0 detector
* the comparator's input capacitance in reset (AC at 0.45 V, tt), as the detector's load: the state before a decision
CLPK PK 0 54f
CLREF REF 0 54f
XCKO CKO CKC CKCB VDDLC 0 dbuf
XCMP CKC PKC REFC CMP VDDLC 0 comparator
CCMP CMP 0 10f
* a defined start for the NOR latch (a balanced latch has a metastable operating point)
.nodeset v(CMP)=0

* ---- saves --------------------------------------------------------------------
.save v(LP) v(LN) v(PK) v(REF) v(CMP) v(VDDLC) v(VDDD) i(VACP)

* ---- control / measures -------------------------------------------------------
.control
set num_threads=1
op
let vdl = v(VDDD)
set vdl = "$&vdl"
ac lin 1 2.44e9 2.44e9
let y = i(VACP)/v(LP)
let corr = mag(1 + 125*y)
set corr = "$&corr"
* REF at the operating point in each range (PK's start is set from it)
alter VRANGE dc = 0
op
let ref0 = v(REF)
set ref0 = "$&ref0"
alter VRANGE dc = $vdl
op
let ref1 = v(REF)
set ref1 = "$&ref1"
foreach rr 0 1
  if $rr eq 1
    set ath = 0.8264
  else
    set ath = 0.513
  end
  let vrg = $rr*$vdl
  set vrg = "$&vrg"
* ---- 1. detector at two amplitudes, 0.98 and 1.02 x the target
* Drive raised by |1 + 125 Y_in|, 30 ns a run: PK settles with ~15 ns, so it starts (.ic) at REF + 0.34 (A - A_th);
* mean PK - REF and the RMS of LP - LN over the last 10 periods (25.9-30 ns).
  foreach kk 0.98 1.02
    let ak = $kk*$ath*$corr
    let pki = $ref0 + 0.34*($kk - 1)*$ath
    if $rr eq 1
      let pki = $ref1 + 0.34*($kk - 1)*$ath
    end
    set ak = "$&ak"
    set pki = "$&pki"
    alterparam pkic = $pki
    reset
    alter VRANGE dc = $vrg
    alter VKA dc = $ak
    alter VPKC dc = 0.45
    alter VREFC dc = 0.40
    tran 20p 30n
    let dpk = v(PK) - v(REF)
    let dln = v(LP) - v(LN)
    meas tran dk AVG dpk FROM=25.9016n TO=30n
    meas tran rk RMS dln FROM=25.9016n TO=30n
    meas tran vrefk AVG v(REF) FROM=25.9016n TO=30n
    let amk = sqrt(2)*rk
    if $kk eq 0.98
      set d1 = "$&dk"
      set am1 = "$&amk"
    else
      set d2 = "$&dk"
      set am2 = "$&amk"
      set vcmv = "$&vrefk"
    end
  end
  let slope = ($d2 - $d1)/($am2 - $am1)
  set slope = "$&slope"
* ---- 2. comparator offset by binary search (detector idle): PK - REF over +-6.4 mV in 7 steps (0.1 mV) about
* that range's REF, reset while CLK is high, decision on its fall at 3 ns, read at 12 ns
  alter VKA dc = 0
  set lo = -6.4e-3
  set hi = 6.4e-3
  repeat 7
    let mid = ($lo + $hi)/2
    let vp = $vcmv + mid/2
    let vn = $vcmv - mid/2
    set mid = "$&mid"
    set vp = "$&vp"
    set vn = "$&vn"
    alter VPKC dc = $vp
    alter VREFC dc = $vn
    tran 20p 12n
    meas tran vc FIND v(CMP) AT=12n
    meas tran vl FIND v(VDDLC) AT=12n
    if vc gt vl/2
      set hi = $mid
    else
      set lo = $mid
    end
  end
* ---- 3. threshold (a search that ends at a bound found no flip inside +-6.4 mV: no result)
  let vos = ($lo + $hi)/2
  if abs(vos) gt 6.3e-3
    echo "Error: range $rr: the comparator did not flip inside +-6.4 mV (search ended at $&vos V)"
  end
  * threshold: the amplitude at LP - LN at which CMP flips (targets 826 and 513 mV); vos: the comparator's own
  * offset; slope: d(PK - REF)/dA of the detector
  let thr = 1000*($am1 + (vos - $d1)/$slope)
  let vosm = 1000*vos
  let slp = $slope
  if $rr eq 1
    echo "thr_high_mv = $&thr"
    echo "vos_high_mv = $&vosm"
    echo "slope_high = $&slp"
  else
    echo "thr_low_mv = $&thr"
    echo "vos_low_mv = $&vosm"
    echo "slope_low = $&slp"
  end
end
.endc
.end
