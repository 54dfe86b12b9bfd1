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
  (IREF 44.9 / 23.2 uA). Then a second stage (xschem/tailref.sch): the ratio 0.504-0.520 at the four crossings
  (tailref in doc/crossings.md), not yet the exact half.
- Counted instead: the ratio scales only the low range's LSB (the threshold comes from the detector's taps, not from
  IREF), so a ratio of 0.52 makes the low range's amplitude step per code about 4 % larger (about 17.5 mV instead of
  17 mV at 0.5 V); the calibrated amplitude lies between the threshold and one step above it, well inside the window
  (0.44-0.56 V). Open: the exact half, for an LSB that does not move with the corner.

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

## timbrel (whole circuit), cal_high run A, tt: nearest cap code at 2.443 GHz only at CAP 5, the top codes unused
- Bench: cal_high at tt, first whole-circuit run, fixed tank cap 1.5 pF per node: f at CAP 0..7 = 2.669, 2.630,
  2.591, 2.532, 2.540, 2.443, 2.409, 2.361 GHz.
- Cause: the fixed cap was set from the block budget (4.21 pF per node wanted) before the detector, wiring estimate
  and buffer loads were on the tank together; the whole circuit had ~0.3 pF per node less than planned.
- Fix: fixed cap 1.81 pF per node (34.74 um square): f at CAP 0..7 = 2.549, 2.510, 2.469, 2.424, 2.408, 2.345,
  2.309, 2.272 GHz, nearest code 3 (-0.66 %). Run: `signoff sim signoff/timbrel.toml cal_high --corner tt`.
  The step from code 3 to 4 reads 16 MHz against ~40 MHz for the others: that step switches all three bits, and
  20 ns after it the amplitude is still 27 % low (0.72 V against 0.98 V in slot 3), so slot 4 is read while the
  envelope recovers. The bench's choice is unaffected at tt (code 3 is 0.66 % off, code 4 1.3 %); not yet fixed.

## timbrel (whole circuit), cal_high run B, tt: the calibration transient timed out at 40 minutes
- Bench: cal_high at tt with the transients at reltol 1e-4 and a 8 ps step limit: 1.06 CPU-s per ns of run B
  (2.1 us), over the bench's 40-minute limit.
- Cause: at reltol 1e-4 the step control took twice the steps that reltol 1e-3 takes under the same step limit
  (two trial runs of run B, cut short: 1.06 against 0.49 CPU-s per ns of simulated time, 8 ps limit).
- Fix: the transients run at reltol 1e-3 with the step held to 10 ps (41 points a period): 0.34 CPU-s per ns, run B
  722 s, no step rejected. Run: `signoff sim signoff/timbrel.toml cal_high --corner tt`. Still over the 8 CPU-minute
  budget of a bench; recorded in the README.

## timbrel, cal_high noise deck, tt: .noise stopped with "ac input not found", and the density was read in V/sqrt(Hz)
- Bench: cal_high at tt, first run to reach the noise deck.
- Cause: the deck named VREF's source as the noise input, which has no AC value; and ngspice prints
  onoise_spectrum in V/sqrt(Hz) unless `sqrnoise` is set, while the bench took it as V^2/Hz.
- Fix: a 1 kohm-loaded AC source of its own as the input (it drives nothing; only the output density is read) and
  `set sqrnoise`: S_i 2.43e-22 A^2/Hz at code 10, F 4.46, pn_dbc -122.05, ode_db -14.93.
  Run: the noise and tank-loss decks of cal_high at tt, with runs A-C's figures typed in (cap 3, code 10).

## timbrel, lv stress of the search logic's cells at fast: 1.385 V with the logic on 0.92 x VDDD
- Bench: a short deck of the representative cells (benches/include/logic_cells.spice) at fast, VDDD 1.32 V, the
  rail from `vddl` (0.92 x VDDD = 1.214 V), CLK 10 MHz, EN rising at 300 ns: 1.385 V between net6 and net9 of
  the kit's reset flop (sg13g2_dfrbp_1), over the 1.32 V rating.
- Cause: net9 is the node between two off NMOS in the flop's slave stack; the falling internal clock pushes it
  0.19 V below VSS, and net7 rises 0.17 V over the rail. Any cell rail above ~1.12 V breaks the rating.
- Fix: the logic has a rail of its own, `vdddl`, at 0.82 x VDDD (1.082 V at fast): 1.244 V at fast in the same
  deck (0.80: 1.216 V; 0.85: 1.287 V). Run: the short deck; then the CI run of the README: `stress_lv_high`
  1.299 V, `stress_lv_low` 1.298 V at fast, now set by the comparator's latch NMOS on VDDL.

## timbrel, cal_low run A, slow: frequencies read where the core did not oscillate
- Bench: cal_low at slow (full run): at code 16 the low range starts no oscillation at slow, yet run A printed a
  frequency for each CAP code (2.456 ... 1.522 GHz) from mean-level crossings of a residue that held no whole
  cycle about zero in most slots, chose CAP 4, and run B
  then ran 6.2 % off 2.44 GHz at code 31.
- Cause: run A read the frequency of each slot without checking that the slot held an oscillation.
- Fix: a slot counts only with whole cycles and a mean peak of at least 0.1 V; where a slot fails at code 16 the
  sweep is repeated at full scale (code 31) and the bench prints runa_code; a slot without oscillation prints a
  comment, never a frequency. Run: `signoff sim signoff/timbrel.toml cal_low --corner slow`: no slot oscillates
  at code 16; at code 31 slots 2, 3, 4, 6, 7 do (0.13-0.30 V, still growing: start-up at slow takes 360 ns) and
  read 2.42 GHz at CAP 4, but run B at code 31 and 0.455 V runs at 2.288 GHz (6.22 % off). The bench is now
  honest; the low range at slow is not fixed (open, in signoff/pending).

## pair, tank_g, tt: the pair took 0.54 mS of the tank with the tail off (budget 0.2 mS)
- Bench: tank_g at tt, schematic (each load on the tank at its own operating point, differential): inductor 3.23 mS,
  cap bank 0.33, core with the tail off 0.54, detector 0.05, buffer loads 0.03; R_diff 238.7 ohm.
- Cause: the kit's hv model (sg13g2_moshv_parm.lib) puts a fixed gate resistance rgo = 35 ohm in each device
  instance, besides the per-finger rshg term. Each pair half was one device of 20 fingers, so about 37 ohm sat in
  series with 0.3 pF of gate capacitance: 0.42 of the 0.54 mS (0.82 mS with the tail on). Finger width barely
  mattered (exploratory decks with 10, 5 and 2.5 um fingers: 0.46-0.53 mS); setting rgo and rshg to 0 in a copy of the
  model left 0.03 mS.
- Fix: each half as m = 10 devices of 2 fingers of 10 um (same W, L and gate area; each device contacted on its own).
  Run: tank_g at tt: core with the tail off 0.124 mS, R_diff 265.1 ohm; the pair's negative conductance at code 16
  -9.63 mS (was -8.50). cal_high at tt: eta 0.82 (was about 0.72), code 4, 5.06 mW (was 6.25 mW).

## cal bench, run A, tt: a slot read while its envelope still drifted
- Bench: cal_high at tt with run A's new steadiness check (each slot read over its last 25 ns only if the mean cycle
  peak there is above half the target and drifts by at most 1 %): with 60 ns slots CAP 2 drifted +1.43 %; with 80 ns
  slots in binary order CAP 4 (all three bits switched at once) drifted +1.01 %.
- Cause: after a step of the bank the envelope dips and recovers with a slow tail (the gate bias network, Rb*Cc = 91 ns);
  a step that switches several bits at once, the MSB above all, dips deepest.
- Fix: the codes run in Gray order (one bit a step), 80 ns a slot and 160 ns after the MSB switches. Run: cal_high at
  tt: every slot steady, largest drift +0.88 % (CAP 6, after the MSB step, before the longer slot was added).

## detector, detector_pk, tt: the threshold settled with the V0 tap, tau about 200 ns, not 60 ns
- Bench: detector_pk at tt with RG 18 kohm (was 100 kohm): the follower gates' own tau is RG*(CC + C_in) = 58 ns,
  but PK - REF at 0.98 x the high threshold still moved -4.30, -5.32, -6.07, -6.80, -7.25 mV at 100, 200, 300, 500,
  1000 ns (an exploratory 1 us run), and V0 0.8033 -> 0.8006 V. In cal_high at tt the search kept code 8 at 0.845 V
  right after the trial at code 16 (1.12 V): the threshold there sat about 2 % above its settled value.
- Cause: the common mode of the two follower gates settled through RG/2 and the V0 tap of the VREF string
  (Thevenin about 27 kohm) into 2 x CC (5.8 pF): tau = (9k + 27k) x 5.8 pF, about 200 ns. The charge that the gates'
  nonlinear capacitance gives up when the amplitude changes shifted V0, and the threshold with it. The string's
  impedance is bound by VREF's 12 uA.
- Tried first: a unity-gain lv OTA buffering V0 for the gate bias resistors (exploratory): its systematic offset moved
  -7.7 / -2.5 / +3.0 mV at slow / tt / fast even with its loads on VDD (on VDDL the input pair ran out of headroom at
  slow, -13 to -60 mV): about 2.8 % of spread in the threshold (2 x 10.7 mV / k_d), worse than the drift. Not adopted.
- Fix: CV0, 29.7 pF (22 cmim units) on V0, takes that charge: the gates settle with tau about 52 ns and V0 moves a
  sixth as much. Run: the same exploratory 1 us deck: PK - REF -6.16, -6.84, -6.95, -7.14 mV at 100, 200, 300,
  1000 ns; detector_pk at tt: 830.0 / 511.2 mV (read at 290-300 ns).
- Still open: the offset deck's 30 ns runs start with PK preset (.ic), and the preset leaves an offset that outlasts
  the run (detector_pk with the same .ic: 832.0 / 512.5 mV): the offset deck reads 831.4 / 513.7 mV, 1.4 / 2.5 mV
  above detector_pk. Without the preset the runs need 300 ns to settle (4 x the deck's CPU time; exploratory runs of
  90 and 120 ns still read 826.7 / 510.9 and 827.7 / 511.9 mV). The offset rows judge sigma, which a common shift
  leaves alone.

## capbank, cal_high and cal_low run A, slow: the MSB did not switch on within a run-A slot (review C1)
- Bench: cal_high at slow, run A (tail code 16): CAP 0-7 read 2.432, 2.443, 2.437, 2.345, 2.437, 2.261, 2.257,
  2.191 GHz, CAP 4 (the MSB alone) level with CAP 0-2; cal_low at ss/-40 C/1.08 V, bcs passives: CAP 4 at 2.599 GHz,
  the highest of all.
- Cause: the switch gates came from dbuf Y on VDDL and the plates were biased from dbuf YB through 10-40 kohm. On
  CAP 3 -> 4 at slow, YB had to sink the MSB plates' discharge (0.2 mA) through its 4 um first stage: it stayed at
  0.1-0.5 V for 20 ns, Y (the 600 um gate) sat below 0 V until 25 ns and reached 0.8 V at 40 ns, and 30 ns after
  the step the plates still swung 0.55 V apart (switch open). Run A reads 20-40 ns into each 40 ns slot. Settled, the
  MSB's Q at slow was 7 (capbank_c AC; 29 ohm a unit with the gate at VDDL).
- Fix: new bank (xschem/capbank.sch): binary unit cells; gates from hv inverters on VDD (input BnB), plates held at
  VSS by pull-downs when on and biased to H = VDD through rppd when off (H from an hv inverter on VDD, input Bn), so
  no dbuf output carries plate current; switch 275 um a unit for Q >= 20 at tt; CFP/CFN 1.71 pF (was 1.82) for the
  larger off capacitance. capbank_c prints each bit's step and Q, the off loss, the switches under a 0.8 V and 1.0 V
  swing and the switching times. Run: capbank_c at tt / slow / fast and the four crossings: Q 27 / 19 / 35 (>= 22.5
  at the crossings), monotonic, t_on_ns <= 9.6; cal_high at slow, run A: 2.437, 2.424, 2.379, 2.339, 2.298, 2.262,
  2.225, 2.190 GHz; cal_low at slow_cold_fastpass (crossings.toml), run A at code 31: CAP 1-7 2.572 ... 2.353 GHz.

## core layout, make magic-drc: every unit cmim read back with MIM.e on all four edges
- Step: `make magic-drc` on the first cap-array version of layout/core.tcl (units 21.9, 28.82, 18.225 and 25.775 um
  square, CN 25 um, CF 8 um): 128 x "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)", four for each of the 32
  units; the kit's KLayout deck found none.
- Cause: Magic's GDS reader rebuilds a plate's contact (mimcc) as the TopVia1 cuts grown by 0.36 um. The generator
  puts the cuts on a 1.26 um grid about the plate's centre with a 0.36 um border, so the rebuilt contact reaches the
  TopMetal1 plate's edge only for a side of 1.26 m + 1.54 um; off that grid a ring of the plate reads as TopMetal1 not
  joined to the MIM within 0.6 um of it. The first version's MIM.e beside Ctail (57.7 um) and CV (36.5 um) had the same
  cause; Cc (65.8 um) happened to be on the grid. A scan of bare cmim cells (18.0-19.0 and 21.6-22.2 um in 0.05 um
  steps, GDS written and read back) passed only at 21.70 um.
- Fix: unit sides on the grid: CC1/CC2 9 x 17.92 x 26.74 um, CT 8 x 19.18 x 21.70, CV 4 x 15.40 x 21.70, CF2
  6 x 20.44 x 21.70, CN 2 x 12.88 x 24.22, CF 2 x 4.06 x 7.84 um (totals within 0.64 % of the single plates by the kit's
  cmim model, doc/layout.md); the layout script refuses a unit off the grid or over 30 um. Run: `make magic-drc`:
  magic_drc_errors = 0.

## core layout, LVS: the gate bias's REP on VDD
- Step: `signoff run signoff/core.toml --only drc,lvs` on the new layout: "rppd: 12 in the layout, 13 in the
  schematic", "port VDD also has 1 sg13_hv_nmos gate, 1 sg13_hv_nmos source/drain".
- Cause: two slips. The tail's RF and the gate bias's RF had the same instance name, so one resistor's EXTBlock mark
  (found by name) covered the other; and the gate bias replica's drain stub (REP) ran beside RF's VDD head stub in the
  same band and touched it.
- Fix: resistor instances named by their band (rs_RF, gb_RF); the replica and the range switches moved between R2's
  and RF's heads; `tap` now refuses a stub within 0.21 um of another net's stub (it named the second slip at once).
  Run: `signoff run signoff/core.toml --only drc,lvs,pex`: lvs match.

## core layout, KLayout drc: M1.d at MIP, NW.e at the tail row's n-taps
- Step: `signoff run signoff/core.toml --only drc` on the new layout: 2 x M1.d (Metal1 area under 0.09 um²) at MIP's
  contacts and 2 x NW.e (NWell enclosure of the n-tap 0.23 um against 0.24) at the pmos groups' east ends.
- Cause: MIP is 0.3 um wide, so the generator's contact metal is under the minimum area; the NWell ended 0.3 um past
  the n-tap strip, whose implant overhangs it by 0.07 um.
- Fix: Metal1 pads on the contacts of devices under 0.5 um wide; NWell 1.0 um past each pmos group. Run: drc 0 in
  both decks.

## dbuf, lv stress at ss/-40 C/1.32 V: a lightly loaded output kicked 0.17-0.28 V beyond the rails (review C4)
- Bench: cal_low at slow_cold_hv (the first circuit): `vmax_lv_v` 1.382 V, set by the tail DAC's switch, gate to bulk;
  tail_settle at slow_cold_hv with the new tail: 1.384 V at its EN steering switch (EN, a dbuf Y output, 0.17 V below
  VSS); an exploratory deck of one dbuf into 5 fF at ss/-40 C/1.32 V: Y -0.277 / +0.181 V beyond VSS / VDDL.
- Cause: the dbuf was sized for the old cap bank's 1.3 pF MSB gate; into a few fF of lv gates its second stage's
  gate-drain capacitance kicks the output past the rails before the turning-on device can hold it.
- Fix: 200 fF on Y and 100 fF on YB inside dbuf (the second stage kept for the clock's fast edges). Run: dbuf_edge at
  tt / slow / slow_cold_hv: y_beyond_mv 30 / 30 / 25, yb_beyond_mv 33 / 24 / 39 into 20 fF; the case kept as row
  `stress_lv_low_cold_hv` of signoff/crossings.toml.

## timbrel, cal_low, tt: the clock's edges rippled the envelope 3.1 % through VDDL
- Bench: cal_low at tt after the dbuf load caps: env_pp_pct 3.12 (0.5 before); the envelope dipped 2 % at each edge of
  the 10 MHz clock and recovered over about 40 ns (exploratory run of run C with VDDL, GE and the tail current saved:
  VDDL dipped 14 mV at each edge, GE 1.3 mV, the tail current 2.3 %).
- Cause: the clock dbuf (now with its output caps) and the comparator drew about 0.35 pC from VDDL at each edge; the
  tail's line driver and replica loop sit on the same rail.
- Fix: vddlc, a rail of its own for the comparator and its clock dbuf (40 uA divider, 10.8 pF). Run: the same
  exploratory deck: VDDL flat, envelope 0.93 % peak to peak (0.92 % with an ideal VDDL); cal_low at tt: env_pp_pct
  0.42.

## capbank, cal_low run B, tt: "timestep too small" at a node with no capacitance of its own
- Bench: cal_low at tt (signoff sim): ngspice stopped run B at 752 ns, "trouble with node xdut.xcap.h0".
- Cause: H0, the bias line of the LSB's plates, joins an hv inverter's drains and two 40 kohm resistors only: its
  few fF of junction capacitance let the step control collapse when the bits' gates moved.
- Fix: CHn, the H line's estimated wire load (about 60 fF a unit cell, it runs across the unit to both resistors).
  Run: cal_low at tt: code 13, 0.521 V.

## vddl, cal_low, tt: the rail drops 29 mV at its load (design target 20 mV)
- Bench: vddl_load at tt with the load the circuit draws (100 uA: the tail's line driver and replica loop, the tail
  reference, the detector's sinks): vddl_drop_mv 29.3, VDDL 0.896 x VDD.
- Cause: the divider was sized for 60 uA; the tail's driver added about 100 uA.
- State: open (no row is at stake: the lv circuits are checked at slow with the rail as it is, and VDDL falls with VDD,
  so the stress rows gain). A stiffer divider costs 0.2 mW of standing power for each 100 ohm of R_th.

## comparator, comparator_dec, slow: decisions 16 ns at the high range's common mode, 50 ns at 0.47 V
- Bench: comparator_dec at slow, at fixed common modes 0.15, 0.3, 0.47 V: 9.4, 10.3 and 49.8 ns (setup margin -0.7 ns
  at 0.47 V); at 0.47 V and with slower clock edges the decision even came out reversed.
- Cause: the lv PMOS input pair sees V_SG = VDDL - V_CM, 0.52 V at 0.47 V at slow, near its threshold at -40 C; but
  the detector's REF sits at 0.29 / 0.40 V (low / high range) at slow, not 0.47 V.
- Fix: the bench tests the comparator at the detector's own REF in each range at the corner (and 0.15 V). Run:
  comparator_dec at slow / tt / fast: decisions right, 16.1 / 4.9 / 2.7 ns, setup margin 33.5 / 44.9 / 47.2 ns.
  Open: at slow the margin is under the 45 ns design target, and fell to 30.7 ns once the comparator moved to VDDLC
  (30.5 ns with MCA and MCB; comparator_dec at slow); no row is at stake: the logic samples CMP 50 ns after the
  decision edge, and the decisions come out right at every corner and crossing.

## comparator, lv stress at ss/-40 C/1.32 V: the NOR latch's series node kicked 0.17 V above VDDLC
- Bench: `make crossings` with the drawn core extracted: cal_high and cal_low at slow_cold_hv, `vmax_lv_v` 1.379 /
  1.380 V, set by the comparator's MLP2, drain to source (the row `stress_lv_low_cold_hv` missed); an exploratory copy
  of comparator_dec at slow_cold_hv with the latch's inner nodes saved: LA rose to 1.37 V (VDDLC 1.206 V) at each
  decision and held there until the next reset, LB to 1.41 V.
- Cause: LA (between MLP1 and MLP2) floats whenever both are off; when OA rises with it floating, MLP1's gate-drain
  capacitance lifts LA beyond the rail (a p+ node in the rail's n-well: nothing clamps it until 0.6 V). The dbuf fix
  and vddlc had been checked at that crossing on the tail bench only.
- Fix: MCA and MCB, a 1/1 lv gate capacitor (about 15 fF) on LA and LB. Run: the exploratory deck: |CMP - LA| 1.23 V,
  |QB - LB| 1.25 V at slow_cold_hv; comparator_dec at slow: setup margin 30.5 ns (30.7 without them); cal benches at
  the crossings (doc/crossings.md) and the row in CI.

## cal_low at slow_cold_hv: "timestep too small" at the RANGE pin
- Bench: `make crossings` after the comparator's gate capacitors: cal_low at slow_cold_hv stopped in run B at 752 ns,
  "trouble with node range" (the run before them had passed there).
- Cause: the benches drove each logic pin through 500 ohm into nothing but a dbuf's gates: a node with a
  femtosecond time constant, where the step control collapses when a nearby edge moves the solution.
- Fix: 100 fF on EN, RANGE, CLK and each CAP pin in the cal bench, the wire of a logic line on the die (500 ohm x
  100 fF = 50 ps, inside the 200 ps edges). Run: `make crossings` (doc/crossings.md) and the CI corners.

## tail, tail_settle at the crossings: 16 % left 20 ns after the step 31 -> 0 at ss/-40 C/1.08 V, bcs passives
- Bench: `make crossings` (doc/crossings.md): settle_step_max_pct 16.1 / 2.3 / 4.5 / 7.9 at slow_cold_fastpass /
  slow_cold_hv / fast_hot_lv / fast_hot_slowpass, worst at the step 31 -> 0 in the low range; settle_en_pct 5.05 at
  slow_cold_fastpass (design target 5 % for both, met at tt, slow and fast).
- Likely cause (not analysed by a run of its own): the bench holds the tail node at 0.2 V, and with bcs passives IREF
  is 20 % larger than at slow, so the DAC units' V_DSsat rises to 0.19 V (tail_dac at that crossing): the units sit
  at the edge of saturation and the line driver must move the gate line further on each step.
- State: open. No row is at stake there: both cal benches calibrate at every crossing within their rows, t90 at
  most 29 ns (doc/crossings.md); the search's trial lasts 300 ns.

## offset, tt: sample 13 stopped with "timestep too small" once the pins carried 100 fF
- Bench: `make test` on a clean clone: the offset deck's sample 13 stopped at the start of a comparator transient
  ("trouble with node vdd"), so both offset rows had 29 values of 30 and failed.
- Cause: not analysed; the wire capacitance had gone into benches/include/sources.spice, which every bench shares,
  and changed the offset deck's step sequence, which the cal benches did not need.
- Fix: the 100 fF pin wires are part of the cal bench only (benches/cal.tcl), where run B needed them; the offset
  deck is as it was. Run: `signoff sim signoff/timbrel.toml offset --corner tt --samples 30`: 30 of 30 ran, sigma
  3.75 / 4.58 mV (high / low).
- Open: the offset grew from 3.05 / 3.79 mV (the first circuit) to 3.75 / 4.58 mV; the changes since (CV0 on the
  detector's V0 tap, the comparator on VDDLC with MCA and MCB) are not yet separated by runs of their own.

## timbrel, cal benches on the extracted core: run B about 3.5 x slower than on the schematic
- Bench: cal_high at tt with the core's extraction in place of its schematic (exploratory run of run B): about
  3.5 x the schematic's time.
- Cause: signoff's extraction is flat, one MOS instance for each drawn finger (385 against the schematic's m = N
  devices), each with its own model evaluation.
- Fix: scripts/merge_parallel.tcl merges devices whose four terminals and parameters are equal into one with m = N
  (385 into 66; tests/merge.test), `make extracted`. Run: cal_high at tt alone: 21.5 CPU-minutes (16.3 on the
  schematic in the first circuit's CI); still over the 8 CPU-minute budget (README, Run time).

## cal_low, make mc: every mismatch sample stopped in run B at the clock edge of 752 ns
- Bench: `make mc` (cal_low at tt, seeds 1 to 8, the kit's mismatch models on the whole circuit, the core
  extracted): all eight samples stopped in run B with "Timestep too small" at 752.27-752.34 ns, each with another
  node named (a resistor body of the extracted core, the tank's centre-tap branch, a cap-bank gate, RANGEL). The
  same deck without mismatch ran through (tt here, and tt, slow and fast in CI), and so did cal_high's eight samples.
- What was run: sample 1's run B to 0.8 us as it stood, and copies with one change each. The collapse comes at the
  third trial's clock edge, while the comparator decides (PK - REF -25 mV there: no near-balance) and the search's
  transistor-level flop switches. With the kit's MOS models without mismatch (the passives' with it) the copy ran
  through; without the core's 17 floating nets (rppd bodies, which the extraction ties to ground through 1e15 ohm)
  it still stopped; with 1 Gohm on them samples 1, 3 and 5 ran through and sample 2 stopped; at reltol 1e-4 in place
  of 1e-3 sample 1 ran through.
- Cause: not found in full. A collapse of the step control at run B's loose tolerance (1e-3, chosen for run B's
  time), set off by the MOS mismatch at that edge; no waveform up to it shows a circuit fault.
- Fix: run_deck (scripts/bench.tcl) runs a deck at reltol 1e-3 whose first error is that collapse once more at 1e-4,
  and keeps the first log (tests/bench.test). Runs whose step control holds, CI's among them, are unchanged.
  Run: cal_low's eight samples again (`make build/mc/cal_low.done MC_JOBS=8`, doc/mc.md), beside a CI run at the
  lowest priority: every sample collapsed at 1e-3 at the same edge and was repeated at 1e-4. Sample 8 calibrated
  (code 13, 0.535 V; run B 43 minutes with the repeat); samples 1 to 7 ran past the bench's 60-minute limit in the repeat
  (their run A took 30 minutes behind CI) and gave no figure. signoff's summary line for the set says 8 of 8 runs
  failed; sample 8's own log holds every figure, and doc/mc.md reads each sample's log. A third run of seeds 1 to 3
  alone (`signoff sim signoff/timbrel.toml cal_low --corner tt --samples 3 -j 4 --out build/mc/run.cal_low.b`): each
  collapsed at 1e-3 and calibrated in the repeat (codes 11 / 10 / 12, 0.508 / 0.518 / 0.510 V, run B 42-44 minutes);
  signoff's summary again says 3 of 3 failed, quoting the bench's line on the collapse. signoff fails a run whose
  command printed that line even when the repeat ran through, so a repeated run is no signed-off run.
- Open: the cause of the collapse, which the repeat does not remove (signoff still fails those runs); cal_low's
  samples 4 to 7; run B at 1e-4 takes about 2.5 x its time at 1e-3, so a repeated cal run comes near the bench's 60
  minutes when the machine is shared.

## timbrel, cal benches: gear at 10 ps damped the tank (amplitude -1.9 %, frequency -0.6 %)
- Bench: run C of cal_high at fast/1.08 V/85 C with bcs passives (the crossing's deck from `make crossings`), the same
  deck at other integration settings, amplitude and frequency over the last 100 ns: gear at 5 ps 0.8304 V,
  2.4776 GHz; gear at 10 ps (the benches' setting) 0.8144 V, 2.4620 GHz; gear at 20 ps 0.7096 V, 2.4036 GHz;
  trapezoidal at 10 ps 0.8322 V, 2.4775 GHz; at 14 ps 0.8313 V, 2.4727 GHz; at 20 ps 0.8296 V, 2.4625 GHz.
- Cause: the second-order gear formula adds a loss of about C w (w h)^3 / 4 to each reactance, 2 % of the tank's
  conductance at 10 ps and 16 % at 20 ps; the trapezoidal rule adds none and errs in frequency only, by about
  -(w h)^2 / 12.
- Fix: the whole-circuit transients integrate by the trapezoidal rule with the step held to 14 ps
  (scripts/caldeck.tcl). Run: the crossings' run B decks of both ranges at four crossings (below).

## timbrel, cal benches over their budget: ngspice ran run B at trtol 1
- Bench: run B of cal_high at fast/1.08 V/85 C, 200 ns: 24 402 steps for 200 ns at a 10 ps limit, 19 % of the tries
  rejected, 141 s; the log says "Reducing trtol to 1 for xspice 'A' devices".
- Cause: ngspice lowers the truncation-error tolerance from 7 to 1 when a deck holds XSPICE devices (the logic's
  bridges and d_cosim), so run B took its steps at a seventh of run A's tolerance.
- Fix: `set xtrtol=7` before each transient (scripts/caldeck.tcl), with the trapezoidal rule at 14 ps: run B of
  cal_high at that crossing 575 s in place of 1 507 s, code 5 as before, amplitude 0.832 V (0.819 V with gear's loss).

## timbrel, run B at trtol 7: the step control collapsed at a buffered control line
- Bench: run B at fast/1.08 V/85 C with trtol 7: "Timestep too small" at 500 ns (gear, 10 ps) and at 1.052 us
  (trapezoidal, 20 ps), both naming RNGB, the range buffer's inverted output; the trapezoidal rule at 14 ps ran through.
- Cause: not proven. The 22 buffered control lines (ENL/ENB, RANGEL/RNGB, CAPLk/BkB, CLKL/CLKB, Dk/DkB) ran from
  the buffers to their blocks with no wire of their own in the top netlist, so each was a dbuf output with only gate
  load, as the pins were before their 100 fF line (note above).
- Fix: each carries its estimated wire, 30 fF (about 150 um of minimum-width Metal2/3), in spice/timbrel.spice. Run:
  run B at trapezoidal 14 ps, trtol 7 of cal_high at fast/1.08 V/85 C and ss/1.08 V/-40 C with bcs passives, and of
  cal_low at fast/1.08 V/85 C and ss/1.32 V/-40 C: all four ran through (527-620 s), codes 5, 5, 10 and 14,
  amplitudes 0.832, 0.822, 0.518 and 0.520 V.

## model bench, the model's calibration: d_cosim could not step back at a code step
- Bench: the model's search deck (tank, timbrel_gm, timbrel_thr, the logic through d_cosim), trapezoidal at 4 ps:
  "Timestep too small" at 1.0506 us, 0.4 ns after the clock edge at which the code moves, with d_cosim's message
  "XSPICE time is behind vtime"; at 2 ps it stopped at 500 ns.
- Cause: the co-simulated logic runs forward only; when ngspice rejects a step after the logic has moved to its
  end, the two disagree on the time and the step shrinks to nothing. The model cell's current changes within a few
  ps at a code step, and the trapezoidal rule's error estimate rejects that step.
- Fix: the model decks integrate by gear at 4 ps (a loss of 0.07 % of the tank's conductance by the estimate
  above); the same deck ran through at 4 ps. Run: benches/model.tcl's model decks.

## bench procedures: an ngspice "Error:" line was never read as an error
- Bench: the model bench's first trial printed an empty figure after ngspice logged "Error: &it: no such variable."
  and the deck run was not failed by run_deck.
- Cause: ngspice_error's pattern ended in `\b`, which in a Tcl regular expression is a backspace, not a word
  boundary, so "Error:" lines matched only through the other alternatives.
- Fix: `\y` (scripts/bench.tcl) and a test of an "Error:" line (tests/bench.test). The deck logs of `make crossings`
  and of the clean-clone CI run at 10f4465 hold no such line, so none of their figures passed over one.
- The model's start-up deck (the same cell at a static code, no logic, so ngspice kept trtol 7) stopped with
  "Timestep too small" at 50 ns, the clock source's first edge, at tt, slow and fast; at trtol 1, or without the
  clock's edges, it ran through. The model decks now run at trtol 1 (scripts/modeldeck.tcl).

## model sweeps: 34 of the model's 3 000 calibrations stopped at a clock edge
- Bench: `make sweeps` (scripts/sweeps.tcl), the model's search deck with an offset drawn for each run: 34 of 3 000
  draws stopped with "Timestep too small" at clock edges (0.9502, 1.2 or 1.9002 us in the first of them), each
  after d_cosim's "XSPICE time is behind vtime"; 23 of them in tt's high range (4.6 % of its 500), 1-5 in each
  other corner and range. Runs that passed print no such message (doc/sweeps.md lists each failed draw).
- Cause: as in the model bench's trial above, the co-simulated logic cannot step back when ngspice rejects a step
  after it has run forward; with gear at 4 ps this is rare, not absent, and which draws meet it depends on the
  timing of the decisions, so on the offset. The first sweep runs, at three at a time, showed 9 such stops in their
  first 240 draws.
- Fix: none in the deck. The sweep records each such draw as a failure with its reason (doc/sweeps.md) and does not
  repeat it. The model bench's decks run with no offset and are the same at every run of a corner; none of them
  stopped in `make model-runs` or CI.

## tail, cal_low run B, tt: a code step collapsed the whole tail (review C7)
- Bench: cal_low at tt, extracted core (`signoff sim signoff/timbrel.toml cal_low --corner tt`, the record of run B's
  code steps): the step 16 -> 8 took the envelope from 0.596 V to 0.010 V (step_dip_pct 97.6 %) and the tail current
  20 ns after it read 11.1 % low; 14 -> 13 dipped 51.7 %, the upward steps 8 -> 12 and 12 -> 14 15.9 % and 10.5 %.
  The gate line GE (0.434 V) fell to 0.241 V at 16 -> 8, to 0.378 V at 14 -> 13 (bit 0 on, bit 1 off) and to 0.404 V
  at 8 -> 12 (bit 2 on only).
- Cause, separated by runs of tail_settle (schematic, tt, low range): each bit's pull-down (gate DkB) and its pass
  gate's NMOS (gate Dk) conducted together while a bit turned off, because the dbuf moves DkB about 0.7 ns before Dk:
  GE shorted to VSS. With the two edges 1 ns apart from the bench's sources the dip at 16 -> 8 fell from 91 % to
  46 %, and 24 -> 16 (turn-off alone) from 74 % to 1 %. The rest is the charge a bit switched on takes from GE.
- Fix (xschem/tail.sch): a cross-coupled NOR interlock a bit on VDDL that reads DkB alone (S = NOR(DkB, P) drives the
  TG's NMOS, P = NOR(NOT DkB, S) the pull-down and the TG's PMOS), so neither side turns on before the other is off
  whatever the skew; the off unit gates parked on a line GP that tracks about 0.2 V below GE (a four-unit diode at
  the replica's current), so a bit switched on takes the charge of GE - GP only. Run: the same cal_low at tt: the
  collapse is gone (16 -> 8: least envelope 0.342 V against 0.437 V settled, 21.9 %; tail 20 ns after each step
  within 1 %).
- Open: the envelope still dips after a step in which one bit leaves and a smaller one arrives (step_dip_pct, run B:
  high 15.7 / 13.2 / 19.3 %, low 22.0 / 20.2 / 26.8 % at tt / slow / fast against 10 %): at tt, low range, 16 -> 8,
  GE fell 0.435 -> 0.394 V and the tail current 2.15 -> 1.69 mA for 5-10 ns, because bit 4 turns off in about 1.5 ns
  while bit 3 takes its charge from GE. At slow the tail 20 ns after a step still reads 7.6 % (high, 12 -> 10) and
  16.7 % (low, 16 -> 8) off. Tried on the schematic deck of tail_settle (the DAC current's least value in the 40 ns
  after a step, tt, low range): each bit's turn-off delayed against its turn-on (the interlock's MNSAk at l 3 um)
  took 16 -> 8 from 8.2 % to 2.3 %; with a 2 pF cmim on GE, the line driver doubled and a 24 um EN pull-up every
  search step stayed within 5.8 % at tt and 3.8 % at slow, but the tail 20 ns after EN read 10.2 % at slow (limit 5 %).
  Drawn into the core as a trial (turn-off delayed, a 1.34 pF cmim on GE, a 24 um EN pull-up; the doubled driver did
  not fit the tail row) and benched on the extracted core with LP and LN driven at the range's amplitude, so that the
  tail node sits where it does in oscillation: the tail current's least value after a search step stayed within 6.5 /
  6.6 / 9.2 % at tt / slow / fast (10 % aimed at), but 20 ns after EN it read 26.7 % (tt) and 40.4 % (fast) off in the
  low range, and 19.7 % after 16 -> 8 at slow (bit 4 not yet off): the EN pull-up stops at a fixed level while the
  line's target moves with range and corner, and the reservoir then settles with C_GE / g_m. Not taken into the
  circuit; not run in the whole circuit.

## cal bench, run B: a vector named ge garbled the waveform file
- Bench: cal_low at tt, first run with the gate line written to runB.dat: `wrdata` wrote 17 columns under 19 names
  and meas::read_wrdata stopped the bench.
- Cause: `let ge = ...` names a vector after ngspice's operator ge (greater or equal).
- Fix: the vectors are line_ge, line_gb0 ... Run: the same deck, rerun: runB.dat read whole.

## power-on reset, por bench, tt: the trip level spread 0.52-0.87 V over mismatch samples
- Bench: `signoff sim signoff/timbrel.toml por --corner tt --samples 30`, first cut (detector units 1/2 um PMOS and
  0.5/2 um NMOS, mirror ratio 1.5): the corners met 0.55-0.67 V, but the samples spread 0.515-0.871 V (sigma 96 mV),
  across the least VDDDL at slow within 3 sigma.
- Cause: small mirror devices near moderate inversion; the trip amplifies their threshold mismatch about three times.
- Fix: 4/8 um PMOS and 2/8 um NMOS units, mirror ratio 2, R2 = 0.91 R1 to centre the trip. Run: 30 samples at tt,
  slow and fast: sigma 7.1 / 10.0 / 5.9 mV, every sample inside por_release and por_hold.

## power-on reset, por bench, fast: released before the 10 us ramp reached 90 %
- Bench: por at fast with the hold current source at 1/2 um: POR_N rose 0.18 us before VDDDL reached 90 % of its
  settled value in the 10 us ramp.
- Fix: the hold source at 4/12 um (about a third of the detector's current); por_hold takes the lesser of the two
  ramps. Run: por at fast: 1.44 us after 90 %.

## power-on reset, por bench: "timestep too small" at the release edge in 1-3 of 90 mismatch runs
- Bench: por over 30 samples at tt, slow and fast, through the versions of the block.
- Cause: the Schmitt trigger's strongest feedback (L 0.13 um) flips too abruptly after microseconds of slow ramp for
  the step control; wire loads, the trapezoidal rule and held steps only moved the failure to another sample.
- Fix: its feedback devices at L 0.5 um, the steps held to 2 ns, gear integration and 20 fF wire loads on its inner
  nodes. Run: 90 of 90 samples and the four crossings ran.

## tail, tail_settle at slow: 121 % left 20 ns after a step with the pull-downs to the park line at 1-2 um
- Bench: `signoff sim signoff/timbrel.toml tail_settle --corner slow`, first cut of the park line.
- Cause: with its source on GP the pull-down has VDDL - GP, about 0.54 V at ss/-40 C, of gate drive, close to V_T.
- Fix: the pull-downs at half their TG's width (2/4/8/16/32 um) and the park line's diode and source four times the
  replica's. Run: tail_settle at slow: settle_step_max_pct 3.77 %.

## tail, tail_settle at tt: the park line's source switched by EN moved the line amplifier's output
- Bench: tail_settle at tt: settle_en_pct 6.26 %.
- Cause: the source M5P switched by EN swung its drain by VDDL and disturbed N1.
- Fix: M5P unswitched; MGPD holds GP at VSS while EN is low. Run: tail_settle at tt: 0.86 %.

## core layout: Magic's GDS write stopped on the kit's two-finger PMOS cell at w 6 / l 2 um
- Bench: `make layout` with M5P drawn as the generator's two-finger cell: "parent and child disagree on CIF".
- Fix: M5P drawn as four single-finger cells. Run: `make layout`, then `signoff run signoff/core.toml`: SIGNOFF PASS.

## tail, tail_step at slow: an interlock that waited for Dk was late
- Bench: tail_step at slow (extracted core): bit 4 still on 20 ns after 16 -> 8.
- Cause: at slow the dbuf's second stage (Dk) switches about 15 ns after the pin, on VDDL.
- Fix: the interlock reads DkB, the dbuf's first stage, alone, with an inverter of its own. Run: tail_step at slow on
  the schematic core: 16 -> 8 in the high range from 23.6 % to 10.2 %.

## offset, tt: the threshold was read apart from the loop (review C8)
- Bench: the offset deck drove the comparator from ideal sources and loaded the detector with 54 fF in its place, read
  about 30 ns after a preset; the loop's threshold (run B's trials, cal_low at tt) lay in 0.5265-0.5499 V where the
  deck gave 0.514 V, so the low range calibrated 5.3 % high (0.527 V).
- Cause: the comparator clocked on PK and REF, not a DC search on ideal sources, sets most of the difference: with the
  old taps the rebuilt deck read 833.0 / 520.8 mV, 2.6 mV (high) and 9.8 mV (low) above detector_pk's PK = REF
  point; its offset, kickback and settling were not separated by runs.
- Fix: benches/offset.spice rebuilt with the detector and comparator connected and clocked as in the circuit, a binary
  search on the drive inside one transient, each decision 250 ns after its amplitude step; R4 23.52 kohm sets the low
  range at +2.6 % (512.4 mV at tt, zero mismatch, gear at reltol 1e-4). Run: cal_low at tt: code 11, 0.507 V
  (centre_pct 1.3 %), the trials bracketing the threshold in 0.506-0.528 V.
- Then at fast the high range calibrated to 0.845 V (centre_pct 5.6 %, limit 4 %): there the loop's threshold lies
  above 0.845 V while the bench reads 835.2 mV; the high range's threshold moves -1.4 / +1.1 % about tt over the
  corners (bench), and the loop at fast about 1.2 % more (cause not separated; the tank's common-mode second harmonic
  moves each node's peak that the followers see, which the bench's pure sine drive does not have). Fix: R5
  13.93 kohm, R6 1.55 kohm (THI about 5 mV lower, TLO, V0 and the string's current as before). Run: cal_high at tt,
  slow and fast: 0.823 / 0.790 / 0.804 V (centre_pct 2.9 / 1.2 / 0.5 %).
- Cost: a sample takes about 4.8 CPU-minutes with gear at reltol 1e-4 (8 trials of 300 ns a range at 2.44 GHz); at
  the whole-circuit transients' integration (trapezoidal, reltol 1e-3, xtrtol 7) about 2.5, with 825.9 / 510.9 mV
  against 826.0 / 512.4 mV at tt and 30 of 30 samples run (sigma 3.64 / 4.52 mV).

## offset, slow: a pause reported as "doAnalyses: Too many iterations without convergence"
- Bench: the rebuilt offset deck at slow (and at tt in its first version): at the first `stop` of the transient ngspice
  printed that message in place of "pause requested", and the bench procedures' error reading would have failed it.
- Cause: a message left pending by the operating point's gmin stepping is printed at the first pause; the transient
  goes on normally on `resume`.
- Fix: `ngspice_error` (scripts/bench.tcl) passes over exactly that text on the line after "condition met: stop"
  (tests/bench.test). Run: offset at slow: thresholds printed, no error.

## signoff/timbrel.toml, the power-on reset's rows: not judged in the clean-clone CI run at a93b285
- Bench: `.ci/run` on a clean clone of a93b285: `signoff run signoff/timbrel.toml` gave "error por_release: the deck
  of bench por never uses {vdd}, which this row or its corners set" (and the same for por_hold), so the spec check
  ended in error; `signoff sim`, with which the rows had been run at every corner and crossing, does not make that
  check.
- Cause: the reset is fed from VDDD alone, so its deck ramps VDDD ({vddd}) and never uses vdd, and the rows did not
  say why.
- Fix: each row's `reason` says so. Run: `signoff run -j 3` on a configuration of the corners, the por bench and the
  two rows alone, at 141b76b: SIGNOFF PASS (trip 0.640 / 0.716 / 0.535 V, hold 4.19 / 9.22 / 1.44 us at tt / slow /
  fast). The whole `.ci/run` was not repeated after this change.

## CI: the clean-clone run at 141b76b and later did not end within CI's two hours
- Run: the project's CI on the commits up to 459c771 stopped at its 7 200 s limit while `signoff run` was still
  running; the last clean-clone run here (a93b285) had spent more than 77 minutes and was still in its planted faults.
- Cause: four whole-circuit search transients a corner (each cal bench's run B and the model bench's two transistor
  calibrations, about 13 minutes each with the machine full), run A's 0.9 us CAP sweep in each cal bench (5 minutes),
  the model bench's decks one after another (about 30 minutes a corner), the rebuilt offset deck's 30 samples (about
  75 CPU-minutes), and the model's planted fault, which reruns the whole model bench at every corner after the spec.
- Fix: the CAP code from an .ac at each code plus one large-signal correction (scripts/tank.tcl, about 1 minute in
  place of run A's 5); the model bench runs its threshold deck and both transistor calibrations beside its own decks
  (scripts/bench.tcl, run_start and run_finish; about 20 minutes a corner with the machine full, against 30-36); KLU
  for the whole-circuit decks (10 % on run C, the same figures). Runs: `signoff sim` of cal_high, cal_low and model at
  tt, slow and fast and of cal_low at slow_cold_hv (crossings.toml), all at once beside other work: every locked row
  met with the figures in the README. The floor that remains is run B and the model bench's two searches.

## cal benches, the CAP choice by .ac: CAP 5 at fast in the low range, where CAP 6 sits nearer 2.44 GHz
- Bench: cal_low at fast with the CAP code chosen from the .ac plus one large-signal correction: CAP 5 (estimate
  2.452 GHz, CAP 6 2.416), and run B then oscillated at 2.464 GHz (+0.99 %); run A's transient sweep had chosen CAP 6,
  where run B read 2.426 GHz (-0.56 %).
- Cause, in part: the estimate reads below run B's frequency in all six cases (by 0.39 / 0.18 / 0.85 % high and
  0.22 / 0.03 / 0.48 % low at tt / slow / fast; run B itself reads about 0.39 % low from the integrator). The
  correction is taken at code 16, where the pair's C under the swing is about 13 fF more than at the calibrated code 7
  (the model bench's drive at fast: 2.0814 against about 2.068 pF), which is 0.3 % of frequency; the rest is not yet
  separated (the oscillation's harmonics and the tank's common mode are candidates).
- Fix: none yet; `freq_high` and `freq_low` are met at every corner (at most 0.99 %, limit 2 %). Open with the
  frequency figures' integrator error (doc/design_review.rst, C15).

## tail, tail_step: the bench held LP and LN at VDD and judged a step the search never makes
- Bench: tail_step (extracted core) at 459c771: step_itail_max_pct 6.97 / 101.5 / 3.19 % at tt / slow / fast, worst at
  31 -> 0 (tt) and at slow with the tail node at 0.08-0.15 V; the whole circuit at the same commit read 0.8-1.0 % at
  tt (cal benches, run B).
- Cause: with the drains held at VDD the pair conducts all the time and puts the tail node one V_GS below the gate
  bias, far below where it sits in oscillation (the pair conducts in pulses at the peaks), so the DAC's units sat in
  triode at slow; and 31 -> 0, which the search never makes, set the figure at tt.
- Fix: LP and LN driven by a 2.44 GHz differential sine about VDD at the range's target amplitude (0.8 / 0.5 V
  differential peak), each node through the inductor half's 1.533 ohm; every current a mean over whole periods; the
  code pins step through two of the search's paths from 16 (16 -> 8 -> 12 -> 10 -> 11, 16 -> 24 -> 20 -> 22 -> 21),
  so each bit leaves and arrives once; EN's own settling and the restart 11 -> 16 printed apart. Run: the deck cut to
  its low-range instance and first four slots (150 ns each, code pins then at VDD) at 459c771, extracted core: 16 -> 8 0.12 % (tt) and 4.46 % (slow) 20 ns
  after the step, least one-period current 8.2 % (tt) below settled, GE down to 0.393 V at tt, as in the whole
  circuit (0.394 V). The drive costs run time: about 4.5 CPU-minutes for one range and four steps (tt, extracted).

## tail, cal_low run B, tt: the envelope dipped 22 % after 16 -> 8 (a leaving bit left as the arriving one charged)
- Bench: cal_low at tt, extracted core, at 459c771: step_dip_pct 22.0 % (16 -> 8), and 15.7 / 13.2 / 19.3 % (high),
  20.2 / 26.8 % (low) at the other corners (review C7's remainder).
- Cause, separated on tail_step's deck (low-range instance, extracted core, tt): at 16 -> 8 S4 fell about 1 ns after S3
  rose, so bit 4's TG let go of GE while bit 3 took its gate charge (GE - GP) from GE, and S4's falling edge pulled GE
  down with it (the TG NMOS's channel and overlap charge, and on the drawn core S4's wiring; not separated by runs):
  GE 0.435 -> 0.393 V, the DAC current 8.2 % under its settled value for 5-10 ns (the schematic core: 0.406 V, 3.1 %);
  the oscillator's envelope dipped 22 % against the deck's 8.2 % of current.
- Fix (xschem/tail.sch, layout/core.tcl): each interlock's S pull-down MNSAk at 1/5 um instead of 1/0.13 um (MNSA4
  1/3 um, below): S falls over a few ns, so the leaving bit holds GE until the arriving one has its charge, and its TG
  lets go slowly; P still rises only once S has fallen, so break-before-make stands. Run: cal_low at tt with 1/5 um on
  every bit (e5cf11f): step_dip_pct 5.28 % (8 -> 12; 16 -> 8 5.05 %), step_itail_pct 0.76 %, code 11, amp_v 0.507 V,
  t90_ns 18.4.

## tail, tail_step's deck at slow (extracted core): with MNSA4 at 1/5 um bit 4 was still on 20 ns after 16 -> 8
- Bench: tail_step's deck, low-range instance, first four slots (then 150 ns each), extracted core at e5cf11f: 17.3 %
  20 ns after 16 -> 8 at slow (4.5 % with 1/0.13 um, 3.6 % with 1/2 um).
- Cause: at slow the dbuf's DkB rises late (its hv PMOS on VDDL has little overdrive), S4 carries the largest load
  (the 64 um TG and its wiring) and MPD4 pulls GB4 down to GP slowly: P4 rose 15-17 ns after the pin and GB4 reached
  GP only after 20 ns.
- Fix: MNSA4 at 1/3 um, the other bits at 1/5 um (their S loads are half and less). Run: the same deck (120 ns slots)
  at e67538e, slow: 16 -> 8 0.40 % 20 ns after the step, 8 -> 12 3.64 %, 12 -> 10 3.18 %.
  In the whole circuit at e67538e (cal_low, extracted core): tt step_dip_pct 9.56 % (16 -> 8; 5.05 % with 1/5 um on
  bit 4), step_itail_pct 0.74 %, t90_ns 18.4; slow below.

## tail, cal_low run B, slow: 16 -> 8 dips 17.8 % and the tail current is 13.4 % low 20 ns after it (open)
- Bench: cal_low at slow, extracted core, e67538e: step_dip_pct 17.76 %, step_itail_pct 13.39 % (both at 16 -> 8; at
  459c771 20.2 % and 16.7 %); 8 -> 12 reads 5.67 % 20 ns after it. code 13, amp_v 0.502 V, t90_ns 29.2.
- Cause, from run B's record of the same run (runB.dat: the gate line, the bit gates and the tail node, one-period
  means): the bits move late and slowly. GB3 leaves the park level only about 9 ns after the step's time stamp, and
  20 ns after it GB3 is still 36 mV short of GE (0.469 against 0.505 V) and GB4 32 mV above GP (0.394 against
  0.362 V); GB3 is within 4 mV only at +40 ns. GE stays within 14 mV and the tail node at 0.24-0.27 V throughout (not
  the headroom). The code pins moved at the step's time stamp: the bits lag because the logic drives the pins at its
  rail VDDDL (0.82 VDDD, 0.886 V at slow) through 1.5 kohm, which leaves the dbuf's hv input NMOS (V_T near 0.86 V
  at ss/-40 C) little overdrive; tail_step's deck drove them at VDD through 500 ohm and read 0.4 % for the same step.
- Fix of the bench (not of the circuit): tail_step's code pins at 0.82 VDDD through 1.5 kohm with 150 ps edges, as
  benches/include/logic.spice drives them. Run: `signoff sim signoff/timbrel.toml tail_step --corner slow` at 3e63466
  (extracted core, 28 CPU-minutes): step_itail_max_pct 23.4 % (high range, 16 -> 8, 20 ns after the step the current
  still 23 % high: bit 4 not yet off), 16 -> 24 12.1 % (high) and 9.7 % (low), 24 -> 20 9.9 % (high), 8 -> 12 7.5 %
  (high) and 6.1 % (low), 16 -> 8 4.1 % (low); en_itail_pct 12.9 %. The bench now fails where the circuit does.
  The same bench at tt (30 CPU-minutes): step_itail_max_pct 2.65 % (high, 16 -> 8), en_itail_pct 4.40 %, least
  one-period current 7.9 % under the level before the step at 16 -> 24 (low; 7.0 % high), the arriving bit's charge
  from GE with nothing leaving. Not run at fast.
- State: open (signoff/pending). Next: a faster arriving bit at slow, where the TG's NMOS (gate VDDL, source near
  0.5 V) and PMOS (|V_GS| about 0.5 V, body on VDDL) are both near threshold in the last tens of mV: the TG PMOS's
  body on GE (about 0.08 V less |V_tp| at slow), wider pull-downs MPDk for the leaving bit, or a dbuf whose input
  stage is lv (the code pins come from the logic's rail, not from a pin at VDD).

## tail, cal_high run B, slow: with the delayed turn-off the leaving bit is still on 20 ns after the step
- Bench: cal_high and cal_low at tt, slow and fast with MNSAk at 1/5 um (MNSA4 1/3 um), extracted core (`signoff sim`
  of both benches at the three corners on the merged circuit): step_dip_pct high 5.88 / 10.84 / 7.33 %, low 9.56 /
  17.76 / 12.29 % at tt / slow / fast (15.7 / 13.0 / 19.3 and 22.0 / 20.2 / 26.4 % before); step_itail_pct high
  0.26 / 26.77 / 0.95 %, low 0.74 / 13.39 / 0.55 % (0.8 / 8.6 / 1.0 and 0.9 / 16.7 / 0.9 % before). Codes,
  amplitudes, t90, frequency and stress figures are those of the circuit before to the printed digits.
- Cause: at ss/-40 C the long S pull-down holds the leaving bit on too long: after 16 -> 8 the tail current 20 ns
  after the step reads 4.31 mA against 3.46 mA settled (24.4 %), after 8 -> 4 3.72 against 2.94 mA (26.8 %), where
  before the change it read 2.4 % and 8.6 % low (the arriving bit late). Both ends are set by the same slow edges at
  slow: the code pins come at the logic's rail (0.886 V) into the dbuf's hv input.
- Fix: none yet; the rows stay in signoff/pending with these figures. Next: a faster edge at slow (a dbuf with an lv
  input for the code pins, or the logic on a rail the hv input sees with overdrive), then a turn-off delay sized for
  the slow corner's edges.
