# Design failures: block, bench, corner, what failed, cause, fix, and the run that showed the fix

## timbrel_cal (search logic), cosim deck: the d_cosim library was not loaded and the run still ended well
- Bench: benches/blocks/logic_cosim.spice at tt, first run. ngspice printed `d_cosim failed to load simulation
  binary $ROOT/build/cosim/timbrel_cal_cosim.so`, ran the transient with the logic's outputs stuck at 0 and exited 0.
- Cause: $ROOT was replaced in the deck but not in benches/include/logic.spice, which the deck includes.
- Fix: tests/logic/cosim.tcl replaces $ROOT in every file the deck includes, fails on the load message, and checks
  the figures (code_rest 16, code 9, done 1, done_ns 1630.68 ns). Run: `make cosim`.

## timbrel_cal, self-checking bench: every poll read the outputs as unknown
- Bench: tests/logic/tb_timbrel_cal.sv in Icarus 13, first run: 75545 failures "outputs known during the search".
- Cause: Icarus's `$isunknown` on a concatenation ({code, done}) returns 1 for known values.
- Fix: the bench tests `(^{code, done}) === 1'bx` instead. Run: `tclsh tests/logic/run.tcl` (BENCH PASS, 1260 checks).

## timbrel_cal, flow: hold slack at the fast corner 0.087 ns
- Bench: flow (tclsh flow/run.tcl), fast corner (1.32 V, -40 C), 5 % derate; positive but inside the 0.1 ns margin
  that the repair aimed for, after extraction.
- Cause: HOLD_SLACK_MARGIN 0.1 ns was met on the estimated parasitics only.
- Fix: HOLD_SLACK_MARGIN 0.3 ns; hold slack 0.339 ns at fast, 1.118 ns at slow. Run: `tclsh flow/run.tcl`.

## tail reference (tailref + tail), core_osc, tt: high range code 7 gave 0.70 V, not 0.8 V
- Bench: benches/blocks/core_osc.spice at tt, schematic, R_ref 29.4 kohm (I_lsb = 4 x IREF = 0.163 mA as planned):
  code 7 high range gave itail 3.66 mA and amp_v 0.699 V; code 10 gave 0.809 V.
- Cause: the DAC units sit at V_DS 0.25-0.35 V against the mirror diode's 0.48 V, so the DAC runs 7 % below
  4 x IREF; and the tank needs 4.10 mA for 0.8 V at tt (eta R_diff = 195 ohm), not the planned 3.9 mA.
- Fix: R_ref 26.25 kohm (IREF 44.9 uA high, 23.2 uA low): code 7 gives 0.810 V at 4.11 mA, 2.440 GHz.
  Run: `signoff sim signoff/timbrel.toml core_osc --corner tt` (code 7, range 1).

## tailref, tailref bench, tt: the low range's reference is 3 % more than half the high range's
- Bench: benches/tailref.spice at tt, schematic: IREF 39.4 / 20.3 uA (ratio 0.516), loop gain 26 dB, with the
  OTA load at 2/2 um and the PMOS mirror at 4/1 um.
- Cause: the one-stage OTA's systematic offset follows its output level (PG 0.57 V high, 0.37 V low): V(FB) is
  3.4 mV below TH in the high range and 1.8 mV above TL in the low range.
- Fix tried: OTA load 1/4 um, mirror 8/2 um: loop gain 29.3 dB, PM 87.5 deg, ratio still 0.515
  (IREF 44.9 / 23.2 uA). Open: a cascoded load or a second stage is needed for the exact half.

## tailref bench, tt: first run read IREF with the tail diode at 77 mV
- Bench: benches/tailref.spice, first run: IREF 40.2 uA flowed with the tail's gate line at 77 mV.
- Cause: the bench drove the tail's D1 and D1B both high (a miscounted port list), so the bit's pass gate and
  pull-down were both on and sank IREF.
- Fix: code 0 written out in port order (D0..D4 low, D0B..D4B high, with the port order in a comment); the
  diode then sits at 0.50 V. Run: `signoff sim signoff/timbrel.toml tailref --corner tt`.

## detector, detector_pk, tt: follower gate loss 0.81 mS per node (budget 0.1 mS)
- Bench: detector_pk at tt, first cut with followers 100/1.5 um (4 fingers): gin_ms 0.81, and the node amplitude fell
  13 % below the source through 125 ohm.
- Cause: the hv model's gate admittance at 2.44 GHz has a real part that grows about as L^2 (channel charging:
  0.85 mS at 30/5, 0.24 mS at 10/1.5 x 10, 0.105 mS at 5/0.75 x 40, same 150 um2); multi-finger (ng > 1) instances
  also gave inconsistent C and G.
- Fix: followers and replica 40 x 5/0.75 um (m, one mismatch draw over 150 um2), coupling cmim 2.9 pF (k_d 0.907).
  Run: `signoff sim signoff/timbrel.toml detector_pk --corner tt`: cin_pf 0.279, gin_ms 0.095.

## capbank, capbank_c, tt: switched step short after moving the switches from fingers to units
- Bench: capbank_c at tt: with the switches as 10 um units (m) in place of fingers (ng), dc_lsb_pf 0.121 and
  dc_full_pf 0.854 (targets 0.14 and 1.0).
- Cause: unit devices carry their own source/drain junctions: C_j ~0.65 fF/um against ~0.39 fF/um with shared
  diffusions, so dC = Cb^2/(Cb + C_j) fell.
- Fix: Cb raised 11.6 % (0.206 / 0.412 / 0.823 pF). Run: capbank_c at tt: dc_lsb_pf 0.140, dc_full_pf 0.986.

## detector, detector_pk and offset, tt: the comparator load shifted PK - REF by ~9 mV
- Bench: offset (first version) at tt: the load comparator, clock low from t = 0, sat at a metastable operating
  point (balanced inputs, no noise in the solver), drew 66 uA from VDDL and moved PK - REF by ~9 mV.
- Cause: a StrongARM evaluating from a balanced operating point never resolves in simulation; the same holds for
  the balanced NOR latch in reset (23 uA).
- Fix: the detector's load comparator is held in reset (its state before each decision), `.nodeset v(CMP)=0`
  gives the latch a defined start, and the offset deck loads PK/REF with the comparator's reset input C (54 fF).
  Run: offset at tt (40 ns segments): thr_high_mv 826.38, thr_low_mv 512.65 (see the settling entry below).

## detector, detector_pk, tt: PK 9 mV short of its final value 40 ns after the drive starts
- Bench: detector_pk at tt with the PK sink at 1.5 uA: PK still rising 0.6 mV/ns at 40 ns.
- Cause: near equilibrium the follower's average current is exponential in PK, so PK settles with
  tau = C_h*n*U_T/I_sink: ~30 ns at 1.5 uA, ~15 ns at 3 uA on ~1.3 pF. Segments of 40 ns from the operating point
  still read PK ~2.4 mV low, which biased the offset deck's threshold by ~+6 mV and its slope (0.42 against 0.355).
- Fix: sink 3 uA (droop 2.3 mV/ns); detector_pk reads over 75-80 ns; the offset deck starts each 30 ns run with
  PK set (.ic) to its expected value, PK - REF then flat within 0.1 mV from 10 to 30 ns.
  Run: offset at tt --samples 0: slope_high 0.356, slope_low 0.346.

## offset, tt: 34 CPU-s a sample against a 18 s budget
- Bench: offset (first version) at tt --samples 0: 27-34 s.
- Cause: each alterparam/reset re-parsed the kit's model libraries (~0.5 s, 16 times), and a second comparator
  loaded the detector in both transients.
- Fix: amplitudes, RANGE and the comparator inputs stepped with `alter` on sources (no reset), detector
  transients 80 ns, search 7 steps over +-6.4 mV. Run: offset at tt --samples 30: 14.8 s a sample.

## comparator, comparator_dec, tt: decision 15 ns at 0.6 V common mode after enlarging the devices for offset
- Bench: comparator_dec at tt, vcm 0.47 and 0.6 V, with the input pair 32/0.75 um and the latch 8/0.5 + 4/0.5 um:
  t_dec 4.1 ns at 0.47 V (7 ns in the offset search window made vos_high rail at +-6.35 mV), 15 ns at 0.6 V.
- Cause: the lv PMOS pair sees V_SG = VDDL - V_in, only 0.5 V at 0.6 V against a ~0.45 V threshold; larger latch
  devices and dummies add capacitance on the X/O nodes.
- Fix: pair 30/0.5 um (same 15 um2, W/L 60) with its well on T, latch back to 4/0.26 + 2/0.26 um, dummies 10/0.13 um;
  offset search reads 9 ns after the edge. Run: comparator_dec at tt: t_dec 2.0-3.2 ns at 0.15-0.47 V
  (9.2 ns at 0.6 V: open, to be checked at fast where VDDL is 1.21 V); offset --samples 30: vos sigma 0.93 / 1.17 mV.

## detector, detector_pk and offset, tt: follower gate DC drifts after the drive starts (open)
- Bench: detector_pk at tt: after 80 ns of drive the follower gate sits 4.5 mV above V0 and V0 2 mV above its
  operating point (0.8 mV in the offset deck's 30 ns runs), so the two benches read the threshold ~10 mV apart
  (detector_pk: ~822 / 507 mV; offset: 832 / 515 mV, high / low).
- Cause: a DC current of ~40 nA per gate flows through the 100 kohm bias resistors into the V0 tap while the
  follower gates swing; the gate node relaxes with tau = RG*(CC + C_in) ~ 320 ns, longer than a benchmark run.
- Fix: not yet. Candidates: RG ~20 kohm (tau ~60 ns, +0.04 mS per node), or measure the steady state; then retune
  the taps R4-R6 on the settled figure.
