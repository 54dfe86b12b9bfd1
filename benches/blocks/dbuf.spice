* dbuf_edge: the dbuf's edges and levels at its heaviest and lightest loads (block dbuf)

* ---- include ------------------------------------------------------------------
.include build/netlist/dbuf.spice
.include build/netlist/vddl.spice
.include benches/include/sources.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* ten, en0, range: read by sources.spice, unused here. The CLK pin (500 ohm, 200 ps edges) is the stimulus:
* rising at 50 ns, falling at 100 ns.
.param ten=1u en0=0 range=1

* ---- sources ------------------------------------------------------------------
* VDD, VDDD and CLK from sources.spice; VDDL from the vddl block as in the circuit.

* ---- DUT ----------------------------------------------------------------------
XRAIL VDD VDDL 0 vddl
* heavy: the cap bank's MSB inverters (xschem/capbank.sch, bit 2: four unit inverters on each input), gates only
XBH CLK YH YBH VDDL 0 dbuf
XLHN 0 YH 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=4
XLHP VDD YH VDD VDD sg13_hv_pmos w=10u l=0.45u ng=1 m=4
XLBN 0 YBH 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=4
XLBP VDD YBH VDD VDD sg13_hv_pmos w=20u l=0.45u ng=1 m=4
* clock: Y into 0.1 pF (comparator clock devices and wiring)
XBL CLK YL YBL VDDL 0 dbuf
CLL YL 0 0.1p
* light: Y and YB into 20 fF each
XBS CLK YS YBS VDDL 0 dbuf
CLS YS 0 20f
CLSB YBS 0 20f

* ---- saves --------------------------------------------------------------------
.save v(CLK) v(YH) v(YBH) v(YL) v(YS) v(YBS) v(VDDL)

* ---- control / measures -------------------------------------------------------
* levels: Y, YB averaged over 90-99 ns (A high) and 140-149 ns (A low); edges 10-90 % of VDDL.
.control
set num_threads=1
tran 10p 150n
meas tran vddl_v AVG v(VDDL) FROM=90n TO=99n
meas tran yhi AVG v(YH) FROM=90n TO=99n
meas tran ylo AVG v(YH) FROM=140n TO=149n
meas tran ybhi AVG v(YBH) FROM=140n TO=149n
let v10 = 0.1*vddl_v
let v50 = 0.5*vddl_v
let v90 = 0.9*vddl_v
meas tran vck MAX v(CLK) FROM=0 TO=150n
let a50 = 0.5*vck
* heavy load: Y edges, A 50 % to Y 50 % rising; clock load: Y edges
meas tran tr1 WHEN v(YH)=v10 RISE=1
meas tran tr2 WHEN v(YH)=v90 RISE=1
meas tran tf1 WHEN v(YH)=v90 FALL=1
meas tran tf2 WHEN v(YH)=v10 FALL=1
meas tran ta WHEN v(CLK)=a50 RISE=1
meas tran ty WHEN v(YH)=v50 RISE=1
meas tran lr1 WHEN v(YL)=v10 RISE=1
meas tran lr2 WHEN v(YL)=v90 RISE=1
meas tran lf1 WHEN v(YL)=v90 FALL=1
meas tran lf2 WHEN v(YL)=v10 FALL=1
let y_hi_v = yhi
let y_lo_v = ylo
let yb_hi_v = ybhi
let trise_heavy_ns = (tr2-tr1)*1e9
let tfall_heavy_ns = (tf2-tf1)*1e9
let tpd_heavy_ns = (ty-ta)*1e9
let trise_clk_ns = (lr2-lr1)*1e9
let tfall_clk_ns = (lf2-lf1)*1e9
echo "y_hi_v = $&y_hi_v"
echo "y_lo_v = $&y_lo_v"
echo "yb_hi_v = $&yb_hi_v"
echo "trise_heavy_ns = $&trise_heavy_ns"
echo "tfall_heavy_ns = $&tfall_heavy_ns"
echo "tpd_heavy_ns = $&tpd_heavy_ns"
echo "trise_clk_ns = $&trise_clk_ns"
echo "tfall_clk_ns = $&tfall_clk_ns"
* light load: how far Y and YB go beyond VSS or VDDL over both edges
meas tran ysmax MAX v(YS) FROM=40n TO=150n
meas tran ysmin MIN v(YS) FROM=40n TO=150n
meas tran ybsmax MAX v(YBS) FROM=40n TO=150n
meas tran ybsmin MIN v(YBS) FROM=40n TO=150n
let y_beyond_mv = 1e3*max(ysmax - vddl_v, -ysmin)
let yb_beyond_mv = 1e3*max(ybsmax - vddl_v, -ybsmin)
echo "y_beyond_mv = $&y_beyond_mv"
echo "yb_beyond_mv = $&yb_beyond_mv"
.endc
.end
