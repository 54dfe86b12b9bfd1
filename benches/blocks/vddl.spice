* vddl_load: local lv rail VDDL, value and drop at its load (block vddl)
* Figures: vddl_nl_v (no load), vddl_v (60 uA DC load), vddl_ratio (vddl_v/VDD pin), vddl_drop_mv (no load - loaded),
*          i_stand_ua (divider standing current, no load), dip_mv (VDDL dip from a 100 fC burst in 1 ns on top of the load).
* Load assumed: 60 uA DC (tailref OTA and IREF mirror) plus switching charge; a comparator decision is ~60 fC.

* ---- include ------------------------------------------------------------------
.include build/netlist/vddl.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* ten, en0, range: unused here but read by sources.spice; tstop: transient end.
.param ten=1u en0=0 range=1 tstop=60n

* ---- sources ------------------------------------------------------------------
* DC load 60 uA from 20 ns (200 ps edge); a 100 fC burst (100 uA for 1 ns) at 40 ns.
ILOAD VDDL 0 PULSE(0 60u 20n 200p 200p 1 2)
IBURST VDDL 0 PULSE(0 100u 40n 100p 100p 0.9n 1)

* ---- DUT ----------------------------------------------------------------------
XDUT VDD VDDL 0 vddl

* ---- measures -----------------------------------------------------------------
* (in control, after tran) no-load value and standing current over 15-19 ns; loaded value over 35-39 ns;
* dip: minimum over 40-45 ns.

* ---- saves --------------------------------------------------------------------
.save v(VDDL) v(VDD) i(VSUP)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
tran 20p 60n
meas tran vnl AVG v(VDDL) FROM=15n TO=19n
meas tran vld AVG v(VDDL) FROM=35n TO=39n
meas tran vpin AVG v(VDD) FROM=35n TO=39n
meas tran vmin MIN v(VDDL) FROM=40n TO=45n
meas tran idiv AVG i(VSUP) FROM=15n TO=19n
let vddl_nl_v = vnl
let vddl_v = vld
let vddl_ratio = vld/vpin
let vddl_drop_mv = (vnl - vld)*1000
let i_stand_ua = -idiv*1e6
let dip_mv = (vld - vmin)*1000
echo "vddl_nl_v = $&vddl_nl_v"
echo "vddl_v = $&vddl_v"
echo "vddl_ratio = $&vddl_ratio"
echo "vddl_drop_mv = $&vddl_drop_mv"
echo "i_stand_ua = $&i_stand_ua"
echo "dip_mv = $&dip_mv"
.endc
.end
