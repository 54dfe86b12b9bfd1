* detector_pk: replica-cancelled peak detector against amplitude and range (block detector)
* Drive: 2.44 GHz differential sine around VDD through the tank's source impedance, 125 ohm per side (R_diff/2),
*        differential peak amplitude at LP - LN of 0.8 V (high range) and 0.5 V (low range): the source amplitude is
*        raised by |1 + 125*Y_in| (Y_in from the AC run), as the tank resonates the detector's C in the circuit.
* Load: the comparator on PK/REF, its clock pin held high (reset: the state just before each decision).
* Figures, per range (high, low), over 75-80 ns unless said (PK settles with tau ~15 ns from the start):
*   pk_ref_high_mv, pk_ref_low_mv  mean PK - REF (> 0: amplitude above the range's threshold, 1.033*0.8 / 1.026*0.5 V)
*   k_d, k_d_low                   follower gate AC amplitude / tank node AC amplitude (RMS over 10 periods)
*   a_high_v, a_low_v              differential peak at LP - LN (sqrt2 * RMS over 10 periods)
*   pk_high_v, ref_high_v, pk_low_v, ref_low_v   node values
*   vgs_fol_high_v, vgs_rep_high_v, vgs_fol_low_v, vgs_rep_low_v   follower (gate peak - PK) and replica (RG - REF)
*   ripple_mv                      PK max - min over 78-80 ns (high range); droop_mv_ns: PK fall rate 82-85 ns after the
*                                  drive stops at 80 ns
*   cin_pf, gin_ms                 detector input C and G per tank node at 2.44 GHz (AC at the operating point)
*   th_v, tl_v, tl_ratio           tail reference taps; i_vref_ua: current from the VREF pin

* ---- include ------------------------------------------------------------------
.include build/netlist/detector.spice
.include build/netlist/comparator.spice
.include build/netlist/dbuf.spice
.include build/netlist/vddl.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* a: differential peak amplitude of the drive (set per range below); range: RANGE pin (sources.spice).
.param ten=1u en0=0 range=1 a=0.8 f0=2.44e9

* ---- sources ------------------------------------------------------------------
VENV env 0 PWL(0 0 2n 1 80n 1 80.2n 0)
BSP sp VDD V = v(env)*{a/2}*sin(2*pi*{f0}*time)
BSN sn VDD V = -v(env)*{a/2}*sin(2*pi*{f0}*time)
VACP sp sp2 DC 0 AC 0.5
VACN sn sn2 DC 0 AC 0.5 180
RSP sp2 LP 125
RSN sn2 LN 125
* comparator clock pin held high through 500 ohm
VCKH ckh_s 0 {vddd}
RCKH ckh_s CKH 500

* ---- DUT ----------------------------------------------------------------------
XRAIL VDD VDDL 0 vddl
XRNG RANGE RH RL VDDL 0 dbuf
XCKB CKH CKL CKLB VDDL 0 dbuf
XDUT LP LN VREF RH RL PK REF TH TL VDD VDDL 0 detector
XCMP CKL PK REF CMP VDDL 0 comparator
* a defined start for the NOR latch (a balanced latch has a metastable operating point)
.nodeset v(CMP)=0

* ---- saves --------------------------------------------------------------------
.save v(LP) v(LN) v(PK) v(REF) v(xdut.gp) v(xdut.gn) v(xdut.rg) v(TH) v(TL) i(VSREF) i(VACP)

* ---- control / measures -------------------------------------------------------
.control
set num_threads=1
* input admittance at the operating point (no drive)
op
let th_v = v(TH)
echo "th_v = $&th_v"
let tl_v = v(TL)
echo "tl_v = $&tl_v"
let tl_ratio = v(TL)/v(TH)
echo "tl_ratio = $&tl_ratio"
let i_vref_ua = -i(VSREF)*1e6
echo "i_vref_ua = $&i_vref_ua"
ac lin 1 2.44e9 2.44e9
let y = i(VACP)/v(LP)
let cin_pf = imag(y)/(2*pi*2.44e9)*1e12
echo "cin_pf = $&cin_pf"
let gin_ms = real(y)*1e3
echo "gin_ms = $&gin_ms"
* drive correction: the source amplitude that puts a (differential peak) on LP - LN through 125 ohm
let corr = mag(1 + 125*y)
let ahi = 0.8*corr
let alo = 0.5*corr
set ahi = "$&ahi"
set alo = "$&alo"
* RMS windows: 10 periods (4.0984 ns) ending at 80 ns
let rg = 0
foreach rr 1 0
  if $rr eq 1
    alterparam a = $ahi
  else
    alterparam a = $alo
  end
  alterparam range = $rr
  reset
  tran 10p 85n
  let dpk = v(PK) - v(REF)
  let dln = v(LP) - v(LN)
  let dgt = v(xdut.gp) - v(xdut.gn)
  meas tran pkref AVG dpk FROM=75n TO=80n
  meas tran pkv AVG v(PK) FROM=75n TO=80n
  meas tran refv AVG v(REF) FROM=75n TO=80n
  meas tran rgv AVG v(xdut.rg) FROM=75n TO=80n
  meas tran arms RMS dln FROM=75.9016n TO=80n
  meas tran grms RMS dgt FROM=75.9016n TO=80n
  meas tran gpk MAX v(xdut.gp) FROM=75.9016n TO=80n
  meas tran pkmax MAX v(PK) FROM=78n TO=80n
  meas tran pkmin MIN v(PK) FROM=78n TO=80n
  meas tran pk42 FIND v(PK) AT=82n
  meas tran pk45 FIND v(PK) AT=85n
  if $rr eq 1
    let pk_ref_high_mv = pkref*1e3
    echo "pk_ref_high_mv = $&pk_ref_high_mv"
    let k_d = grms/arms
    echo "k_d = $&k_d"
    let a_high_v = sqrt(2)*arms
    echo "a_high_v = $&a_high_v"
    let pk_high_v = pkv
    echo "pk_high_v = $&pk_high_v"
    let ref_high_v = refv
    echo "ref_high_v = $&ref_high_v"
    let vgs_fol_high_v = gpk - pkv
    echo "vgs_fol_high_v = $&vgs_fol_high_v"
    let vgs_rep_high_v = rgv - refv
    echo "vgs_rep_high_v = $&vgs_rep_high_v"
    let ripple_mv = (pkmax - pkmin)*1e3
    echo "ripple_mv = $&ripple_mv"
    let droop_mv_ns = (pk42 - pk45)/3e-9*1e3*1e-9
    echo "droop_mv_ns = $&droop_mv_ns"
  else
    let pk_ref_low_mv = pkref*1e3
    echo "pk_ref_low_mv = $&pk_ref_low_mv"
    let k_d_low = grms/arms
    echo "k_d_low = $&k_d_low"
    let a_low_v = sqrt(2)*arms
    echo "a_low_v = $&a_low_v"
    let pk_low_v = pkv
    echo "pk_low_v = $&pk_low_v"
    let ref_low_v = refv
    echo "ref_low_v = $&ref_low_v"
    let vgs_fol_low_v = gpk - pkv
    echo "vgs_fol_low_v = $&vgs_fol_low_v"
    let vgs_rep_low_v = rgv - refv
    echo "vgs_rep_low_v = $&vgs_rep_low_v"
  end
end
.endc
.end
