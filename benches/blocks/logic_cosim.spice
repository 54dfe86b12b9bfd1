* logic_cosim: the calibration search through d_cosim against a comparator stand-in, at 1.2 V

* ---- include ----------------------------------------------------------------------------------------
* $ROOT: substituted in a scratch copy by tests/logic/cosim.tcl, which runs this deck after make cosim
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/logic.spice

* ---- options ----------------------------------------------------------------------------------------
.options reltol=1e-4 method=gear

* ---- parameters -------------------------------------------------------------------------------------
* Typical supplies (a standalone deck). EN is high from the start (en0 = 1) and the power-on reset POR_N rises at
* 20 ns: the power-up with EN high. The clock's first rising edge is at 50 ns.
.param vdd=1.2 vddd=1.2 vref=1.2
.param ten=20n en0=1 range=1 cap=3 tstop=2u
.param vlogic={0.82*vddd}

* ---- sources ----------------------------------------------------------------------------------------
* Pins: sources.spice (500 ohm, 200 ps edges); CAP static at cap through 500 ohm. Comparator stand-in, no part of
* the IP: CMP high above code 9.5 on the CODE nets (a tanh step 0.05 code wide), through 1 kohm (the latch's output
* resistance), so the search must end on code 9.
BCMP cmp_s 0 V = {vlogic} * 0.5 * (1 + tanh(20 * ((v(CODE0) + 2*v(CODE1) + 4*v(CODE2) + 8*v(CODE3) + 16*v(CODE4)) / {vlogic} - 9.5)))
RCMP cmp_s CMP 1k
VCAP0 cap0_s 0 {(cap - 2*floor(cap/2))*vddd}
RCAP0 cap0_s CAP0 500
VCAP1 cap1_s 0 {(floor(cap/2) - 2*floor(cap/4))*vddd}
RCAP1 cap1_s CAP1 500
VCAP2 cap2_s 0 {floor(cap/4)*vddd}
RCAP2 cap2_s CAP2 500
* POR_N: low, then from 20 ns (200 ps edge) at the logic's rail, through 500 ohm (the reset's output stage).
VPOR por_s 0 PWL(0 0 20n 0 20.2n {vlogic})
RPOR por_s POR_N 500
* Loads of the logic's outputs: each a dbuf's input gate (5 fF).
CL0 CODE0 0 5f
CL1 CODE1 0 5f
CL2 CODE2 0 5f
CL3 CODE3 0 5f
CL4 CODE4 0 5f
CLD DONE  0 5f

* ---- DUT --------------------------------------------------------------------------------------------
XLOGIC CLK EN POR_N RANGE CAP0 CAP1 CAP2 CMP CODE0 CODE1 CODE2 CODE3 CODE4 DONE cal_logic vlogic={vlogic}

* ---- measures ---------------------------------------------------------------------------------------
* In the control section: the code and DONE at 15 ns (POR_N low with EN high: 16 and 0) and at 2 us (9 and 1);
* DONE's rise from POR_N's, 2 + 15 clock edges (1630 ns).

* ---- saves ------------------------------------------------------------------------------------------
.save v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(DONE) v(CMP) v(CLK) v(EN) v(POR_N)

* ---- control ----------------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.2n 2u
meas tran r0 find v(CODE0) at=15n
meas tran r1 find v(CODE1) at=15n
meas tran r2 find v(CODE2) at=15n
meas tran r3 find v(CODE3) at=15n
meas tran r4 find v(CODE4) at=15n
meas tran rd find v(DONE) at=15n
meas tran f0 find v(CODE0) at=2u
meas tran f1 find v(CODE1) at=2u
meas tran f2 find v(CODE2) at=2u
meas tran f3 find v(CODE3) at=2u
meas tran f4 find v(CODE4) at=2u
meas tran fd find v(DONE) at=2u
meas tran t_done when v(DONE)=0.552 rise=1
* A bit reads 1 above half the logic rail (0.82 x 1.2 V / 2).
let half = 0.5 * 0.82 * 1.2
let code_rest = (r0 gt half) + 2*(r1 gt half) + 4*(r2 gt half) + 8*(r3 gt half) + 16*(r4 gt half)
let done_rest = (rd gt half)
let code = (f0 gt half) + 2*(f1 gt half) + 4*(f2 gt half) + 8*(f3 gt half) + 16*(f4 gt half)
let done = (fd gt half)
let done_ns = (t_done - 20e-9) * 1e9
echo "code_rest = $&code_rest"
echo "done_rest = $&done_rest"
echo "code = $&code"
echo "done = $&done"
echo "done_ns = $&done_ns"
.endc

.end
