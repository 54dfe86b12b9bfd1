* vddl_load: the lv rails VDDL and VDDLC at their loads (blocks vddl, vddlc)

* ---- include ------------------------------------------------------------------
.include build/netlist/vddl.spice
.include build/netlist/vddlc.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* ten, en0, range: unused here but read by sources.spice; tstop: transient end.
.param ten=1u en0=0 range=1 tstop=100n

* ---- sources ------------------------------------------------------------------
* VDDL: 100 uA DC from 20 ns (200 ps edge): the tail's driver and replica loop, the tail reference and the detector's
* sinks, as in cal_low at tt; a code step's switch charge, 100 fC (100 uA for 1 ns), at 40 ns.
ILOAD VDDL 0 PULSE(0 100u 20n 200p 200p 1 2)
IBURST VDDL 0 PULSE(0 100u 40n 100p 100p 0.9n 1)
* VDDLC: a clock edge's charge into the clock dbuf and the comparator, 0.35 pC (350 uA for 1 ns), at 40 ns.
IEDGE VDDLC 0 PULSE(0 350u 40n 100p 100p 0.9n 1)

* ---- DUT ----------------------------------------------------------------------
XDUT VDD VDDL 0 vddl
XDUTC VDD VDDLC 0 vddlc

* ---- measures -----------------------------------------------------------------
* (in control, after tran) no-load values and both dividers' standing current over 15-19 ns; loaded value and the
* VDD pin over 35-39 ns; dips: minimum over 40-45 ns; recc: VDDLC below its no-load value at 85 ns, 45 ns after
* the edge, when the next one comes.

* ---- saves --------------------------------------------------------------------
.save v(VDDL) v(VDDLC) v(VDD) i(VSUP)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
tran 20p 100n
meas tran vnl AVG v(VDDL) FROM=15n TO=19n
meas tran vld AVG v(VDDL) FROM=35n TO=39n
meas tran vpin AVG v(VDD) FROM=35n TO=39n
meas tran vmin MIN v(VDDL) FROM=40n TO=45n
meas tran idiv AVG i(VSUP) FROM=15n TO=19n
meas tran vcnl AVG v(VDDLC) FROM=15n TO=19n
meas tran vcmin MIN v(VDDLC) FROM=40n TO=45n
meas tran vc85 FIND v(VDDLC) AT=85n
let vddl_nl_v = vnl
let vddl_v = vld
let vddl_ratio = vld/vpin
let vddl_drop_mv = (vnl - vld)*1000
let dip_mv = (vld - vmin)*1000
let vddlc_nl_v = vcnl
let dipc_mv = (vcnl - vcmin)*1000
let recc_mv = (vcnl - vc85)*1000
let i_stand_ua = -idiv*1e6
echo "vddl_nl_v = $&vddl_nl_v"
echo "vddl_v = $&vddl_v"
echo "vddl_ratio = $&vddl_ratio"
echo "vddl_drop_mv = $&vddl_drop_mv"
echo "i_stand_ua = $&i_stand_ua"
echo "dip_mv = $&dip_mv"
echo "vddlc_nl_v = $&vddlc_nl_v"
echo "dipc_mv = $&dipc_mv"
echo "recc_mv = $&recc_mv"
.endc
.end
