* offset: the loop's threshold in amplitude, one mismatch sample (detector and comparator as in the circuit)

* ---- include ------------------------------------------------------------------
.include build/netlist/detector.spice
.include build/netlist/comparator.spice
.include build/netlist/dbuf.spice
.include build/netlist/vddl.spice
.include build/netlist/vddlc.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
* The whole-circuit transients' integration (scripts/caldeck.tcl): the trapezoidal rule, reltol 1e-3, truncation
* tolerance 7 (xtrtol, set below), so the threshold is the one the cal benches' loop meets; at tt, zero mismatch, it
* reads 825.9 / 510.9 mV against 826.0 / 512.4 mV with gear at reltol 1e-4, in half the time.
.option reltol=1e-3 method=trap

* ---- parameters ---------------------------------------------------------------
* ten, en0, range: read by sources.spice (RANGE is set below with alter and reset between the two searches: the
* sample's mismatch draw stays). f0: the drive's frequency.
.param ten=1u en0=0 range=0 f0=2.44e9

* ---- sources ------------------------------------------------------------------
* Tank drive: a 2.44 GHz differential sine about VDD through 125 ohm a side (R_diff/2, the tank's source impedance).
* Its differential peak is the voltage on KA, set by the control section at each trial and smoothed with 2 ns (the
* envelope's own step in the loop takes longer); from 0 until 1 ns the drive ramps up from nothing.
VKA ka_s 0 DC 0
RKA ka_s ka 2k
CKA ka 0 1p
VE1 e1 0 PWL(0 0 1n 1)
BSP sp VDD V = v(e1)*v(ka)/2*sin(2*pi*{f0}*time)
BSN sn VDD V = -v(e1)*v(ka)/2*sin(2*pi*{f0}*time)
VACP sp sp2 DC 0 AC 0.5
VACN sn sn2 DC 0 AC 0.5 180
RSP sp2 LP 125
RSN sn2 LN 125
* CLK pin: sources.spice's 10 MHz clock through 500 ohm, 200 ps edges (rising at 50, 150, ... ns; falling at 100,
* 200, ... ns, where the comparator decides).

* ---- DUT ----------------------------------------------------------------------
* as in spice/timbrel.spice: the detector and the RANGE buffer on VDDL, the comparator and its clock buffer on VDDLC
XRAIL VDD VDDL 0 vddl
XRAILC VDD VDDLC 0 vddlc
XBRG RANGE RANGEL RNGB VDDL 0 dbuf
XBCK CLK CLKL CLKB VDDLC 0 dbuf
XDET LP LN VREF RANGEL RNGB PK REF TH TL VDD VDDL 0 detector
XCMP CLKL PK REF CMP VDDLC 0 comparator
* estimated wiring of the buffered lines (spice/timbrel.spice: 30 fF each)
XCWRANGEL RANGEL 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWRNGB RNGB 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWCLKL CLKL 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCWCLKB CLKB 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1
* next stage: the search logic's inputs (benches/include/logic.spice: CLK, the clock tree's root, 10 fF; CMP 5 fF)
CLCLK CLKL 0 10f
CLCMP CMP 0 5f
* a defined start for the NOR latch (a balanced latch has a metastable operating point)
.nodeset v(CMP)=0

* ---- saves --------------------------------------------------------------------
.save v(LP) v(LN) v(CMP) v(VDDLC) v(VDDD) i(VACP)

* ---- control / measures -------------------------------------------------------
* One transient a range, a binary search on the drive inside it, as the loop steps its code: the drive steps at a
* rising CLK edge (50 + 300 (k - 1) ns; the first trial's drive is on from 1 ns), the comparator decides at the
* falling edge 250 ns later (300 k ns) and CMP is read at 300 k + 49 ns, just before the next step; the transient
* stops there (stop/alter/resume), the bracket moves and the drive steps to the new midpoint. Eight trials over
* 0.94-1.06 x the target threshold in drive (826.4 mV high, 513.0 mV low, times |1 + 125 Y_in|): the bracket ends
* 0.12/256 of it wide, 0.44 mV of drive (0.39 mV at LP - LN) high, 0.27 mV (0.24 mV) low. The amplitude of each trial
* is the fundamental of LP - LN over the 10 periods (4.0984 ns) before its decision; thr_*_mv is the mean of the
* amplitudes of the two trials that bound the final bracket: brk_*_cmp0_mv, the last that read CMP 0, and
* brk_*_cmp1_mv, the last that read 1 (measured, not set: as the detector's input settles, the two may come out up to
* ~0.3 mV in either order). A search whose bracket still ends at a bound of its range found no flip there: no
* threshold is printed. Cost: about 4.7 CPU-minutes a sample at tt (4.9 us of transient; 300 ns a trial is the floor
* the 250 ns rule sets).
.control
set xtrtol=7
set num_threads=1
op
let vdl = v(VDDD)
set vdl = "$&vdl"
* drive correction: the source amplitude that puts the target on LP - LN through 125 ohm into the detector
ac lin 1 2.44e9 2.44e9
let y = i(VACP)/v(LP)
let corr = mag(1 + 125*y)
set corr = "$&corr"
* 2 pi f0, for the fundamental
set w0 = 1.533097e10
foreach rr 1 0
  if $rr eq 1
    set ath = 0.8264
    set rn = high
  else
    set ath = 0.513
    set rn = low
  end
  let lo = 0.94*$ath*$corr
  let hi = 1.06*$ath*$corr
  set lo = "$&lo"
  set hi = "$&hi"
  set alo = 0
  set ahi = 0
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  let vrg = $rr*$vdl
  set vrg = "$&vrg"
  reset
  alter VRANGE dc = $vrg
  alter VKA dc = $mid
  stop when time > 349n
  tran 20p 2449n 0 20p
  let k = 1
  set kk = 1
  repeat 8
    let td = 300n*k
    let tr = td + 49n
    let tw = td - 4.0983607n
    set td = "$&td"
    set tr = "$&tr"
    set tw = "$&tw"
    meas tran vc FIND v(CMP) AT=$tr
    meas tran vl FIND v(VDDLC) AT=$tr
    let dln = v(LP) - v(LN)
    let xs = dln*sin($w0*time)
    let xc = dln*cos($w0*time)
    meas tran fs INTEG xs FROM=$tw TO=$td
    meas tran fc INTEG xc FROM=$tw TO=$td
    let amk = 2*sqrt(fs^2 + fc^2)/4.0983607e-9
    set amk = "$&amk"
    if vc gt vl/2
      set hi = $mid
      set ahi = $amk
      set dec = 1
    else
      set lo = $mid
      set alo = $amk
      set dec = 0
    end
    let amkm = 1000*$amk
    let midm = 1000*$mid
    echo "# $rn range, trial $kk: drive $&midm mV, LP - LN $&amkm mV at $td s, CMP $dec"
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    if k lt 8
      alter VKA dc = $mid
      delete all
      if k lt 7
        let tn = 300n*(k + 1) + 49n
        set tn = "$&tn"
        stop when time > $tn
      end
      resume
    end
    let k = k + 1
    set kk = "$&k"
  end
  if $alo eq 0
    echo "Error: $rn range: CMP read 1 at every trial: the threshold lies below the search's range"
  else
    if $ahi eq 0
      echo "Error: $rn range: CMP read 0 at every trial: the threshold lies above the search's range"
    else
      let thr = 500*($alo + $ahi)
      let blo = 1000*$alo
      let bhi = 1000*$ahi
      if $rr eq 1
        echo "thr_high_mv = $&thr"
        echo "brk_high_cmp0_mv = $&blo"
        echo "brk_high_cmp1_mv = $&bhi"
      else
        echo "thr_low_mv = $&thr"
        echo "brk_low_cmp0_mv = $&blo"
        echo "brk_low_cmp1_mv = $&bhi"
      end
    end
  end
end
.endc
.end
