* vdddl_load: the logic's local rail VDDDL, its value and its drop at its load (block vdddl)

* ---- include ------------------------------------------------------------------
.include build/netlist/vdddl.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* ten, en0, range: unused here but read by sources.spice; tstop: transient end.
.param ten=1u en0=0 range=1 tstop=100n

* ---- sources ------------------------------------------------------------------
* The search logic, ~60 cells at 10 MHz: 10 uA DC from 20 ns (200 ps edge) and a 0.3 pC clock edge (300 uA for 1 ns)
* at 90 ns (R_th*CL = 12 ns: settled by 80 ns).
ILOAD VDDDL 0 PULSE(0 10u 20n 200p 200p 1 2)
IBURST VDDDL 0 PULSE(0 300u 90n 100p 100p 0.9n 1)

* ---- DUT ----------------------------------------------------------------------
XDUT VDDD VDDDL 0 vdddl

* ---- measures -----------------------------------------------------------------
* (in control, after tran) no-load value and standing current over 15-19 ns; loaded value and the VDDD pin over
* 80-84 ns; dip: minimum over 90-95 ns below the loaded value.

* ---- saves --------------------------------------------------------------------
.save v(VDDDL) v(VDDD) i(VSUPD)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
tran 20p 100n
meas tran vnl AVG v(VDDDL) FROM=15n TO=19n
meas tran vld AVG v(VDDDL) FROM=80n TO=84n
meas tran vpin AVG v(VDDD) FROM=80n TO=84n
meas tran vmin MIN v(VDDDL) FROM=90n TO=95n
meas tran idiv AVG i(VSUPD) FROM=15n TO=19n
let vdddl_nl_v = vnl
let vdddl_v = vld
let vdddl_ratio = vld/vpin
let vdddl_drop_mv = (vnl - vld)*1000
let i_stand_ua = -idiv*1e6
let dip_mv = (vld - vmin)*1000
echo "vdddl_nl_v = $&vdddl_nl_v"
echo "vdddl_v = $&vdddl_v"
echo "vdddl_ratio = $&vdddl_ratio"
echo "vdddl_drop_mv = $&vdddl_drop_mv"
echo "i_stand_ua = $&i_stand_ua"
echo "dip_mv = $&dip_mv"
.endc
.end
