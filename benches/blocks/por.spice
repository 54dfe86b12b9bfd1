* por: the power-on reset (block por) on its rail as in the circuit, VDDD ramped from 0 in 1 us and in 10 us

* ---- include ------------------------------------------------------------------
.include build/netlist/por.spice
.include build/netlist/vdddl.spice

* ---- options ------------------------------------------------------------------
.option reltol=1e-4 method=gear

* ---- parameters ---------------------------------------------------------------
* vddd: the corner's logic supply (set by signoff). Two copies of the rail and the reset side by side, one ramp each:
* copy 1 ramps VDDD from 0 to vddd in 1 us, copy 2 in 10 us. The transient ends 24 us after 0, 14 us after the slow
* ramp's end (the hold time at slow is ~9 us after the trip).
.param tr1=1u tr2=10u tstop=24u

* ---- sources ------------------------------------------------------------------
* VDDD through 1 ohm (sources.spice's source impedance), each ramp from 0 V with every node at 0 (the state at power-up).
* VDD feeds no part of this block: the reset sits on VDDDL alone.
VSUP1 vddd1_s 0 PWL(0 0 {tr1} {vddd})
RSUP1 vddd1_s VDDD1 1
VSUP2 vddd2_s 0 PWL(0 0 {tr2} {vddd})
RSUP2 vddd2_s VDDD2 1

* ---- DUT ----------------------------------------------------------------------
* The logic's rail as in the circuit (xschem/vdddl.sch, 10 pF on it); the reset's supply pin through an ammeter.
XRAIL1 VDDD1 VDDDL1 0 vdddl
VAM1 VDDDL1 PR1 0
XDUT1 PR1 PORN1 0 por
XRAIL2 VDDD2 VDDDL2 0 vdddl
VAM2 VDDDL2 PR2 0
XDUT2 PR2 PORN2 0 por
* Load: the logic's reset net as in benches/include/logic.spice: 21 flops' RESET_B (5.1 fF each, the kit's dfrbp)
* and ~250 um of wire, 160 fF: a cmim of 10.3 x 10.3 um.
XCL1 PORN1 0 cap_cmim w=10.3e-6 l=10.3e-6 m=1
XCL2 PORN2 0 cap_cmim w=10.3e-6 l=10.3e-6 m=1

* ---- measures -----------------------------------------------------------------
* (in control, after tran) For each ramp k (1: 1 us, 2: 10 us):
*   trip: the level detector's node X crosses half the rail rising (the rail where the release is armed);
*   release: POR_N crosses half the rail rising; settled: VDDDL over 23-24 us;
*   pulse: the release after VDDDL reaches 90 % of its settled value (the reset's length once the rail is up);
*   hold: the release after the trip; pre: POR_N's highest level before the trip (stays near 0 V).
* In the 1 us ramp the detector's bias nodes (G, H: ~1 uA into their gates) lag the rail, so X trips near the settled
* rail there; the hold then starts from that trip.
* out_v, out_drop_mv: POR_N and its distance below VDDDL over 23-24 us (1 us ramp); i_static_ua: the reset's
* current from VDDDL over 23-24 us (1 us ramp), which the vdddl divider draws from VDDD.
* trip_v (row por_release): the 10 us ramp's trip, where the rail rises slowly enough for the detector's own level.
* pulse_us (row por_hold): the lesser of the two ramps' pulses.

* ---- saves --------------------------------------------------------------------
.save v(VDDDL1) v(VDDDL2) v(PORN1) v(PORN2) v(xdut1.x) v(xdut2.x) i(VAM1) i(VAM2)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
* Steps held to 2 ns: the Schmitt trigger's regenerative edge comes after microseconds of slow ramp.
tran 1n 24u 0 2n
let dx1 = v(xdut1.x) - 0.5*v(VDDDL1)
let dx2 = v(xdut2.x) - 0.5*v(VDDDL2)
let dp1 = v(PORN1) - 0.5*v(VDDDL1)
let dp2 = v(PORN2) - 0.5*v(VDDDL2)
meas tran vset1 AVG v(VDDDL1) FROM=23u TO=24u
meas tran vset2 AVG v(VDDDL2) FROM=23u TO=24u
meas tran ttrip1 WHEN dx1=0 RISE=1
meas tran ttrip2 WHEN dx2=0 RISE=1
meas tran vtrip1 FIND v(VDDDL1) AT=ttrip1
meas tran vtrip2 FIND v(VDDDL2) AT=ttrip2
meas tran trel1 WHEN dp1=0 RISE=1
meas tran trel2 WHEN dp2=0 RISE=1
meas tran vrel1 FIND v(VDDDL1) AT=trel1
meas tran vrel2 FIND v(VDDDL2) AT=trel2
let v90a = 0.9*vset1
let v90b = 0.9*vset2
meas tran t901 WHEN v(VDDDL1)=v90a RISE=1
meas tran t902 WHEN v(VDDDL2)=v90b RISE=1
meas tran pre1 MAX v(PORN1) FROM=0 TO=ttrip1
meas tran pre2 MAX v(PORN2) FROM=0 TO=ttrip2
meas tran vout AVG v(PORN1) FROM=23u TO=24u
meas tran iam AVG i(VAM1) FROM=23u TO=24u
let trip_1us_v = vtrip1
let trip_10us_v = vtrip2
let trip_v = vtrip2
let rel_1us_v = vrel1
let rel_10us_v = vrel2
let rel_10us_pct = 100*vrel2/vset2
let pulse_1us_us = (trel1 - t901)*1e6
let pulse_10us_us = (trel2 - t902)*1e6
let pulse_us = min(pulse_1us_us, pulse_10us_us)
let hold_1us_us = (trel1 - ttrip1)*1e6
let hold_10us_us = (trel2 - ttrip2)*1e6
let pre_mv = 1000*max(pre1, pre2)
let vdddl_v = vset1
let out_v = vout
let out_drop_mv = 1000*(vset1 - vout)
let i_static_ua = iam*1e6
echo "trip_v = $&trip_v"
echo "trip_1us_v = $&trip_1us_v"
echo "trip_10us_v = $&trip_10us_v"
echo "rel_1us_v = $&rel_1us_v"
echo "rel_10us_v = $&rel_10us_v"
echo "rel_10us_pct = $&rel_10us_pct"
echo "pulse_1us_us = $&pulse_1us_us"
echo "pulse_10us_us = $&pulse_10us_us"
echo "pulse_us = $&pulse_us"
echo "hold_1us_us = $&hold_1us_us"
echo "hold_10us_us = $&hold_10us_us"
echo "pre_mv = $&pre_mv"
echo "vdddl_v = $&vdddl_v"
echo "out_v = $&out_v"
echo "out_drop_mv = $&out_drop_mv"
echo "i_static_ua = $&i_static_ua"
.endc
.end
