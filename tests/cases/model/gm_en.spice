* timbrel_gm's EN lag: s_en = 1 - exp(-(t - ten)/tau_en) (tests/model.test fills the fields between at-signs).
.control
pre_osdi @OSDI@
.endc

* ---- parameters (tests/model.test reads these lines: numbers only) ----
.param ten = 2e-9
.param tau_en = 5e-9
.param vlogic = 1.0

* ---- sources: EN with a 20 ps edge, code 0 ----
VEN en 0 PWL(0 0 {ten} 0 {ten+20p} {vlogic})
VD d 0 0

* ---- DUT across a resistor (no tank: v stays 0) ----
.model gmcell timbrel_gm tau_en={tau_en} vth={vlogic/2}
N1 lp 0 en d d d d d gmcell
RL lp 0 1k

* ---- control: 30 ns ----
.tran 10p 30n 0 10p
.control
set num_threads=1
run
let sen = v(n1#sen)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata @OUT@ sen
.endc
.end
