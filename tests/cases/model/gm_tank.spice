* timbrel_gm across an ideal tank of known L, C and G (tests/model.test fills the fields between at-signs).
.control
pre_osdi @OSDI@
.endc

* ---- parameters (tests/model.test reads these lines: numbers only) ----
* tank: 2 nH differential, C + cpar = 2.1273 pF for 2.44 GHz, G = 1/700 S (Q = 22.8)
.param ltank = 2e-9
.param ctank = 1.9273e-12
.param gtank = 1.428571e-3
* cell: cpar and gpar non-zero so that their signs show in frequency and amplitude
.param gm0 = 2e-3
.param gm_lsb = 0.1e-3
.param imax0 = 0.5e-3
.param imax_lsb = 20e-6
.param cpar = 0.2e-12
.param gpar = 0.1e-3
.param vlogic = 1.0
.param ten = 1e-9

* ---- sources: EN steps at ten, the bits are static; the kick (1 mV as 2.1 fC) comes 20 ns after EN ----
VEN en 0 PWL(0 0 {ten} 0 {ten+200p} @EN@)
VD0 d0 0 @D0@
VD1 d1 0 @D1@
VD2 d2 0 @D2@
VD3 d3 0 @D3@
VD4 d4 0 @D4@
.include @ROOT@/benches/include/kick.spice

* ---- tank: centre tap at 1.2 V (the cell sees only V(lp,ln)) ----
VCT ct 0 1.2
LP ct lp {ltank/2}
LN ct ln {ltank/2}
CT lp ln {ctank}
RT lp ln {1/gtank}

* ---- DUT ----
.model gmcell timbrel_gm gm0={gm0} gm_lsb={gm_lsb} imax0={imax0} imax_lsb={imax_lsb} cpar={cpar} gpar={gpar}
+ vth={vlogic/2}
N1 lp ln en d0 d1 d2 d3 d4 gmcell

* ---- control: 110 ns, saved from 60 ns; steady from about 50 ns after the kick ----
.options reltol=1e-4
.tran 1p 110n 60n 1p
.control
set num_threads=1
run
let vd = v(lp) - v(ln)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata @OUT@ vd
.endc
.end
