* tailref: loop gain and phase margin of the tail reference, both ranges; IREF of each range

* ---- include ------------------------------------------------------------------
.include ../build/netlist/tailref.spice
.include ../build/netlist/tail.spice

* ---- options ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---- parameters ---------------------------------------------------------------
* vdd, vref from the corner (signoff); av, ai: AC magnitudes of the voltage and current injection (set by control)
.param vddl={0.92*vdd}
.param av=1 ai=0

* ---- sources ------------------------------------------------------------------
* VDDL stands in for the vddl block: 0.92 VDD through 100 ohm
VSL vddl_s 0 {vddl}
RSL vddl_s VDDL 100
* VREF through its 1 kohm source; rppd string 75k / 12.5k / 12.5k (12 uA): TH = 0.297 V, TL = TH/2 (equal rppd)
VSREF vref_s 0 {vref}
RSREF vref_s VREF 1k
XRA VREF TH 0 rppd w=0.5e-6 l=145.76e-6 m=1 b=0
XRB TH TL 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
XRC TL 0 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
* logic levels 0..VDDL through 500 ohm (dbuf outputs): high-range instance RH=1, low-range instance RH=0
VHI hi_s 0 {vddl}
RHI hi_s HI 500
RLO 0 LO 500
* tail node held at its typical level through 1 ohm (the tail's reference device sits at this V_DS)
VTL tail_s 0 0.35
RTLH tail_s TAILH 1
RTLL tail_s TAILL 1

* ---- DUT ----------------------------------------------------------------------
* Each range's tailref loaded by a tail (its reference device on IREF). The loop is broken between OTAO and PG by
* Middlebrook's double injection (Tian's form): T = (T_v T_i - 1)/(T_v + T_i + 2).
* high range: loop break between OTAO (y) and PG (x); VINJ: v(PG) = v(OTAO) + vinj; IINJ into PG
XRH TH TL HI LO OTAOH PGH IREFHO VDDL 0 tailref
VINJH PGH OTAOH DC 0 AC {av}
IINJH 0 PGH DC 0 AC {ai}
VIRH IREFHO IREFH 0
* tail at code 0 (pedestal only), EN = 1: port order TAIL IREF EN ENB D0..D4 D0B..D4B VDDL VSS
XTH TAILH IREFH HI LO LO LO LO LO LO HI HI HI HI HI VDDL 0 tail
* low range
XRL TH TL LO HI OTAOL PGL IREFLO VDDL 0 tailref
VINJL PGL OTAOL DC 0 AC {av}
IINJL 0 PGL DC 0 AC {ai}
VIRL IREFLO IREFL 0
XTL TAILL IREFL HI LO LO LO LO LO LO HI HI HI HI HI VDDL 0 tail

* ---- measures (in control: loop gain needs both runs) --------------------------
* ---- saves --------------------------------------------------------------------
.save v(OTAOH) v(PGH) i(VINJH) v(OTAOL) v(PGL) i(VINJL) i(VIRH) i(VIRL)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
* IREF: DC current into each tail's reference device; iref_ratio: low over high, the specification's exact half
op
let iref_high_ua = i(virh)*1e6
let iref_low_ua = i(virl)*1e6
echo "iref_high_ua = $&iref_high_ua"
echo "iref_low_ua = $&iref_low_ua"
let iref_ratio = iref_low_ua/iref_high_ua
let iref_ratio_err_pct = abs(iref_ratio/0.5 - 1)*100
echo "iref_ratio = $&iref_ratio"
echo "iref_ratio_err_pct = $&iref_ratio_err_pct"
* run 1: voltage injection, T_v = -v(OTAO)/v(PG)
ac dec 40 1k 10g
let tvh = -v(otaoh)/v(pgh)
let tvl = -v(otaol)/v(pgl)
* run 2: current injection, T_i = -i_y/i_x
alterparam av=0
alterparam ai=1
reset
ac dec 40 1k 10g
* i_y: current from OTAO into the break node = -i(VINJ); i_x = i_y + 1 (into PG)
let tih = i(vinjh)/(1 - i(vinjh))
let til = i(vinjl)/(1 - i(vinjl))
* run 1's T_v from its plot (ac1)
let th = (ac1.tvh*tih - 1)/(ac1.tvh + tih + 2)
let tl = (ac1.tvl*til - 1)/(ac1.tvl + til + 2)
let th_db = db(th)
let tl_db = db(tl)
let th_ph = 180*cph(th)/pi
let tl_ph = 180*cph(tl)/pi
* unity-gain frequency, phase margin (180 deg + phase of T there), loop gain at 1 kHz
meas ac fch when th_db=0 fall=1
meas ac fcl when tl_db=0 fall=1
meas ac phh find th_ph at=fch
meas ac phl find tl_ph at=fcl
meas ac t0h find th_db at=1e3
meas ac t0l find tl_db at=1e3
let pm_high_deg = 180 + phh
let pm_low_deg = 180 + phl
let fc_high_mhz = fch/1e6
let fc_low_mhz = fcl/1e6
echo "pm_high_deg = $&pm_high_deg"
echo "pm_low_deg = $&pm_low_deg"
echo "fc_high_mhz = $&fc_high_mhz"
echo "fc_low_mhz = $&fc_low_mhz"
echo "t0_high_db = $&t0h"
echo "t0_low_db = $&t0l"
.endc
.end
