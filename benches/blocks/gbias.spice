* gbias_dc: the pair's gate bias at DC, both ranges, and its start-up margin (block gbias)

* ---- include ------------------------------------------------------------------
.include ../../build/netlist/gbias.spice

* ---- options ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---- parameters ---------------------------------------------------------------
* vdd: from the corner (signoff, not set here).

* ---- sources ------------------------------------------------------------------
VSUP vdd_s 0 {vdd}
RSUP vdd_s VDD 0.5
* VDDL stand-in: 0.92 VDD (follows the sweep) through 100 ohm
EVL vddl_s 0 vdd_s 0 0.92
RVL vddl_s VDDL 100
RHI VDDL HI 500
RLO 0 LO 500
* start-up current of one pair finger: code 16, high range, 33 LSB x 0.17 mA / 80 fingers
IST 0 DST 70u

* ---- DUT ----------------------------------------------------------------------
XGH HI LO VBH VDD 0 gbias
XGL LO HI VBL VDD 0 gbias
* XGI: a third instance whose VDD current VIB reads
VIB VDD VDDB 0
XGI HI LO VBI VDDB 0 gbias
XMST DST DST 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1

* ---- measures -----------------------------------------------------------------
* ---- saves --------------------------------------------------------------------
.save v(vbh) v(vbl) v(vdd) v(xgh.rep) i(vib) v(dst)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
op
let vb_high_v = v(vbh)
let vb_low_v = v(vbl)
let vrep_v = v(xgh.rep)
* VB = VDD - alpha (VDD - V_GS,rep)
let alpha_high = (v(vdd) - v(vbh))/(v(vdd) - v(xgh.rep))
let alpha_low = (v(vdd) - v(vbl))/(v(vdd) - v(xgh.rep))
let ibias_ua = i(vib)*1e6
let vgs_start_v = v(dst)
* the tail node at start-up: must exceed the DAC's V_DS,sat (about 0.15 V)
let startup_v = v(vbh) - v(dst)
echo "vb_high_v = $&vb_high_v"
echo "vb_low_v = $&vb_low_v"
echo "vrep_v = $&vrep_v"
echo "alpha_high = $&alpha_high"
echo "alpha_low = $&alpha_low"
echo "ibias_ua = $&ibias_ua"
echo "vgs_start_v = $&vgs_start_v"
echo "startup_v = $&startup_v"
* VB at the ends of the supply range
dc vsup 1.08 1.32 0.12
let vh = v(vbh)
let vl = v(vbl)
let vb_high_108_v = vh[0]
let vb_high_132_v = vh[2]
let vb_low_108_v = vl[0]
let vb_low_132_v = vl[2]
echo "vb_high_108_v = $&vb_high_108_v"
echo "vb_high_132_v = $&vb_high_132_v"
echo "vb_low_108_v = $&vb_low_108_v"
echo "vb_low_132_v = $&vb_low_132_v"
.endc
.end
