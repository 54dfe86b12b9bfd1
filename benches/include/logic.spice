* Calibration search logic in a d_cosim instance (make cosim), bridges at its pins
* in: CLK EN RANGE CAP0..2 (0..VDDD), CMP (0..VDDL), POR_N (0..VDDDL, from the power-on reset xschem/por.sch);
* out: CODE0..4 (CODE4 MSB), DONE (0..vlogic, each into a dbuf)
* vlogic: the logic's rail VDDDL, passed as {0.82*vddd}; its supply current is not modelled (two-state model)

.subckt cal_logic CLK EN POR_N RANGE CAP0 CAP1 CAP2 CMP CODE0 CODE1 CODE2 CODE3 CODE4 DONE vlogic=0.984

* ---- input loads: the cells' input capacitance and wire (CLK: the clock tree's root buffer) ----
CLCLK CLK   0 10f
CLEN  EN    0 5f
CLRNG RANGE 0 5f
CLC0  CAP0  0 5f
CLC1  CAP1  0 5f
CLC2  CAP2  0 5f
CLCMP CMP   0 5f
* POR_N: the reset pins of the logic's 21 flops (5.1 fF each, the kit's dfrbp) and ~250 um of wire
CLPOR POR_N 0 160f

* ---- input bridges: threshold at half the logic rail, 100 ps input-cell delay ----
.model cal_in adc_bridge(in_low={vlogic/2-1m} in_high={vlogic/2+1m} rise_delay=100p fall_delay=100p)
AIN [POR_N CLK EN RANGE CAP2 CAP1 CAP0 CMP] [d_por d_clk d_en d_range d_cap2 d_cap1 d_cap0 d_cmp] cal_in

* ---- the search: din = {por_n, clk, en, range, cap[2:0], cmp}, dout = {done, code[4:0]}, MSB first ----
* 400 ps from a clock edge: the kit's reset flop at slow, small load. $ROOT: the project root, set by signoff
* or by the command bench.
.model cal_cosim d_cosim(simulation="$ROOT/build/cosim/timbrel_cal_cosim.so" delay=400p)
ACAL [d_por d_clk d_en d_range d_cap2 d_cap1 d_cap0 d_cmp] [d_done d_code4 d_code3 d_code2 d_code1 d_code0] cal_cosim

* ---- output bridges, 150 ps edges, and an X1 cell's output resistance ----
.model cal_out dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} input_load=1f t_rise=150p t_fall=150p)
AOUT [d_code0 d_code1 d_code2 d_code3 d_code4 d_done] [o_code0 o_code1 o_code2 o_code3 o_code4 o_done] cal_out
RO0 o_code0 CODE0 1.5k
RO1 o_code1 CODE1 1.5k
RO2 o_code2 CODE2 1.5k
RO3 o_code3 CODE3 1.5k
RO4 o_code4 CODE4 1.5k
ROD o_done  DONE  1.5k

.ends cal_logic
