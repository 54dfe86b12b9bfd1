* timbrel_thr on a 2.44 GHz differential sine of known amplitude (tests/model.test fills the fields between at-signs).
.control
pre_osdi @OSDI@
.endc

* ---- parameters (tests/model.test reads these lines: numbers only) ----
.param amp = 0.8
.param f0 = 2.44e9
.param vlogic = 1.1

* ---- sources: lp and ln swing A/2 each about 0.6 V, in opposite phase ----
VP lp 0 SIN(0.6 {amp/2} {f0} 0 0 0)
VN ln 0 SIN(0.6 {amp/2} {f0} 0 0 180)

* ---- DUT: CMP loaded by the logic's input (5 fF) ----
.model thrcell timbrel_thr thr=@THR@ vos=@VOS@ vlogic={vlogic}
N1 lp ln cmp thrcell
CL cmp 0 5f

* ---- control: 100 ns, saved from 40 ns (more than a decay time after the first peak) ----
.options reltol=1e-4
.tran 1p 100n 40n 1p
.control
set num_threads=1
run
let vd = v(lp) - v(ln)
let pk = v(n1#pk)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata @OUT@ vd pk v(cmp)
.endc
.end
