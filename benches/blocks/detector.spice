* detector_pk: detector threshold, slope and ripple against amplitude and range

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
* a: differential peak amplitude of the drive (set per range below); range: RANGE pin (sources.spice).
.param ten=1u en0=0 range=1 a=0.8 f0=2.44e9 tstop=300n

* ---- sources ------------------------------------------------------------------
* 2.44 GHz differential sine about VDD through 125 ohm a side (R_diff/2, the tank's source impedance)
VENV env 0 PWL(0 0 2n 1 {tstop} 1 {tstop+0.2n} 0)
BSP sp VDD V = v(env)*{a/2}*sin(2*pi*{f0}*time)
BSN sn VDD V = -v(env)*{a/2}*sin(2*pi*{f0}*time)
VACP sp sp2 DC 0 AC 0.5
VACN sn sn2 DC 0 AC 0.5 180
RSP sp2 LP 125
RSN sn2 LN 125
* comparator clock pin held high through 500 ohm: the comparator in reset, as just before a decision
VCKH ckh_s 0 {vddd}
RCKH ckh_s CKH 500

* ---- DUT ----------------------------------------------------------------------
XRAIL VDD VDDL 0 vddl
* the comparator and its clock buffer on their own rail, as in the circuit (spice/timbrel.spice)
XRAILC VDD VDDLC 0 vddlc
XRNG RANGE RH RL VDDL 0 dbuf
XCKB CKH CKL CKLB VDDLC 0 dbuf
XDUT LP LN VREF RH RL PK REF TH TL VDD VDDL 0 detector
XCMP CKL PK REF CMP VDDLC 0 comparator
* a defined start for the NOR latch (a balanced latch has a metastable operating point)
.nodeset v(CMP)=0

* ---- saves --------------------------------------------------------------------
.save v(LP) v(LN) v(PK) v(REF) v(xdut.gp) v(xdut.gn) v(xdut.rg) v(xdut.v0) v(TH) v(TL) i(VSREF) i(VACP)

* ---- control / measures -------------------------------------------------------
.control
set num_threads=1
* taps, VREF current and the input admittance per node at the operating point (no drive)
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
* drive correction: the source amplitude that puts a (differential peak) on LP - LN through 125 ohm, as the tank
* resonates the detector's C; two runs a range at 0.98 and 1.02 x the threshold target (1.033 x 0.8 V, 1.026 x 0.5 V)
let corr = mag(1 + 125*y)
let s11 = 0.98*1.033*0.8*corr
let s12 = 1.02*1.033*0.8*corr
let s01 = 0.98*1.026*0.5*corr
let s02 = 1.02*1.026*0.5*corr
set s11 = "$&s11"
set s12 = "$&s12"
set s01 = "$&s01"
set s02 = "$&s02"
* Each run 300 ns from the operating point: the gates settle with ~58 ns, PK with ~15 ns, so every figure is read
* settled over 290-300 ns (the search reads its comparator 250-300 ns after a code step); RMS windows: 10 periods
* (4.0984 ns) ending at 300 ns. k_d: gate AC over tank AC; gdrift: gate DC above V0; ripple: PK over 298-300 ns.
foreach rr 1 0
  alterparam range = $rr
  foreach run 1 2
    if $rr eq 1
      if $run eq 1
        alterparam a = $s11
      else
        alterparam a = $s12
      end
    else
      if $run eq 1
        alterparam a = $s01
      else
        alterparam a = $s02
      end
    end
    reset
    tran 10p 305n
    let dpk = v(PK) - v(REF)
    let dln = v(LP) - v(LN)
    let dgt = v(xdut.gp) - v(xdut.gn)
    let gcm = (v(xdut.gp) + v(xdut.gn))/2 - v(xdut.v0)
    meas tran pkref AVG dpk FROM=290n TO=300n
    meas tran arms RMS dln FROM=295.9016n TO=300n
    set d$run = "$&pkref"
    let am = sqrt(2)*arms
    set a$run = "$&am"
    if $run eq 1
      meas tran pkv AVG v(PK) FROM=290n TO=300n
      meas tran refv AVG v(REF) FROM=290n TO=300n
      meas tran rgv AVG v(xdut.rg) FROM=290n TO=300n
      meas tran grms RMS dgt FROM=295.9016n TO=300n
      meas tran gpk MAX v(xdut.gp) FROM=295.9016n TO=300n
      meas tran gdr AVG gcm FROM=290n TO=300n
      meas tran pkmax MAX v(PK) FROM=298n TO=300n
      meas tran pkmin MIN v(PK) FROM=298n TO=300n
      let kd = grms/arms
      let vgsf = gpk - pkv
      let vgsr = rgv - refv
      if $rr eq 1
        echo "k_d = $&kd"
        echo "pk_high_v = $&pkv"
        echo "ref_high_v = $&refv"
        echo "vgs_fol_high_v = $&vgsf"
        echo "vgs_rep_high_v = $&vgsr"
        let gdrift_high_mv = gdr*1e3
        echo "gdrift_high_mv = $&gdrift_high_mv"
        let ripple_mv = (pkmax - pkmin)*1e3
        echo "ripple_mv = $&ripple_mv"
      else
        echo "k_d_low = $&kd"
        echo "pk_low_v = $&pkv"
        echo "ref_low_v = $&refv"
        echo "vgs_fol_low_v = $&vgsf"
        echo "vgs_rep_low_v = $&vgsr"
      end
    else
      if $rr eq 1
        * droop: PK's fall rate 2-5 ns after the drive stops
        meas tran pk2 FIND v(PK) AT=302n
        meas tran pk5 FIND v(PK) AT=305n
        let droop_mv_ns = (pk2 - pk5)/3e-9*1e3*1e-9
        echo "droop_mv_ns = $&droop_mv_ns"
      end
    end
  end
  * threshold: the amplitude where PK = REF, interpolated between the two runs (no mismatch)
  let slope = ($d2 - $d1)/($a2 - $a1)
  let thr = ($a1 - $d1/slope)*1e3
  set slope = "$&slope"
  if $rr eq 1
    echo "thr_high_mv = $&thr"
    echo "slope_high = $&slope"
  else
    echo "thr_low_mv = $&thr"
    echo "slope_low = $&slope"
  end
end
.endc
.end
