Timbrel design review
=====================

The project's table of every finding of the design reviews: R1-R14 from the review of the plan, S1-S3 from a second
reading of the plan and the specification, C1-C6 from the review of the first circuit, R15-R19 from the review of the
revised plan, C7-C15 from the review of the complete circuit and R20-R24 from the review of the revision after it. Each row gives the failing case, its severity, the fix or the reason for none, the test or run that
covers it, and its state.

Severity: **critical** - a locked row of the specification fails, or could not fail when it should;
**major** - a row is met only by chance, at some corners, or a bench could print a wrong figure;
**minor** - a design target, a margin or the record, with no row at stake.

State: **shown** - the named run was made and shows the case handled; **partly** - handled at some corners or in
part, the rest said; **open** - not handled.

Runs: **[CI]** is the clean-clone run of ``.ci/run`` that the README's results table gives (``signoff run`` on every
configuration in ``signoff/``: tt, slow and fast, 30 offset seeds at tt); **[X]** is ``make crossings``
(doc/crossings.md); **[MC]** is ``make mc`` (doc/mc.md); a bench named with a corner is
``signoff sim signoff/timbrel.toml BENCH --corner CORNER``. Figures are from the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 33 22 6

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - R1
     - Low range runs out of code at slow: a reference from VDD through rppd falls to 0.62 x at slow, and the low
       range gets half of it
     - critical
     - ``tailref``: a two-stage amplifier forces a VREF tap across R_ref (spread of rppd only); RANGE picks a tap of
       half the voltage; the code table rebuilt (R16)
     - ``fullscale_high``, ``fullscale_low`` at tt, slow, fast [CI]; ``tailref_high``, ``tailref_low`` [CI]
     - shown
   * - R2
     - The 1 mV imbalance decays before the pair has gain
     - critical
     - kick of 2.1 fC 20 ns after EN (benches/include/kick.spice) in runs A, B, C and the core bench; the bias stays on
       while EN is low; CODE holds 16 while EN is low; the tail within 5 % 20 ns after EN (R15)
     - ``startup_high``, ``startup_low`` at tt, slow, fast [CI]; doc/cal_high_tt.png
     - shown
   * - R3
     - lv stress at fast: switching lv circuits on a 1.32 V supply overshoot the rating
     - critical
     - every switching lv circuit on VDDL (0.92 VDD) or VDDLC (the comparator's own rail); every digital input
       through a dbuf; the bench names the device and terminal pair that sets ``vmax_lv_v``
     - ``stress_lv_high``, ``stress_lv_low`` at fast [CI]; ``stress_lv_low_cold_hv`` (signoff/crossings.toml) [CI]
     - shown
   * - R4
     - RANGE changed while EN is high leaves a stale code with DONE high
     - major
     - RANGE and CAP synchronised; a change while EN is high restarts the search, DONE low within two cycles
     - ``logic_bench`` (tests/logic/tb_timbrel_cal.sv: RANGE and CAP toggled mid-search and after DONE) [CI]
     - shown
   * - R5
     - Calibrating before CAP is chosen: each CAP step moves the amplitude by about 3 %
     - major
     - the CAP code is chosen before the search (first by run A, a transient sweep of CAP at a forced code; now from
       an .ac at each code plus one large-signal correction, scripts/tank.tcl); run B sets CAP before EN; the
       frequency is read in run B's window
     - ``freq_high``, ``freq_low``, ``squegging_high``, ``squegging_low`` at tt, slow, fast [CI]
     - shown
   * - R6
     - A NAND SR latch after a PMOS StrongARM forces CMP = 1 half of each cycle
     - major
     - NOR latch; reset while CLK is high, decision on its falling edge; CMP = 1 when PK > REF
     - ``comparator_dec`` at tt, slow, fast (polarity at the detector's own common modes at each corner, decision time,
       setup margin); ``function_tt`` [CI]
     - shown: decisions right at every corner and crossing; the setup margin is 30.5 ns at slow (design target
       45 ns, see doc/failures.md)
   * - R7
     - Detector matching against the tank budget (0.08 pF planned, 150 um2 a follower needed)
     - major
     - followers and replica 150 um2 each; coupling caps >= 9 x the input C
     - ``offset_high``, ``offset_low`` (30 seeds, tt) [CI]; ``detector_pk`` at tt (cin_pf, gin_ms); the calibrated
       amplitude with mismatch on the whole circuit, 8 seeds a range [MC]
     - shown
   * - R8
     - Replica cancellation holds in one range only (peak-to-average conduction differs by range)
     - major
     - RANGE scales the replica sink; taps at V0 + k_d (A_t + 1/2 LSB)/2
     - ``amp_high``, ``amp_low`` at tt, slow, fast [CI]; ``detector_pk`` thresholds at tt, slow, fast
     - shown
   * - R9
     - Power would include the bench's buffer loads
     - minor
     - the buffer-input loads have their own 1.2 V source; ``power_mw`` sums VDD, VDDD and VREF
     - ``power_high`` [CI]
     - shown
   * - R10
     - The bench's buffer-model device breaks the lv stress row at fast
     - major
     - its drain rail is a bench source of its own; ``vmax_lv_v`` covers the IP's devices only
     - ``stress_lv_high`` at fast [CI]
     - shown
   * - R11
     - CI would take 40-50 minutes
     - minor
     - a CPU-minute budget a bench, measured and recorded; the offset deck measures the comparator by a DC search;
       faults aimed at short benches
     - bench times and CI's wall time in the README [CI]; the transients' integration checked against a finer run
       (doc/failures.md)
     - partly: run B now takes 7-9 minutes, not 19-25, but a cal bench takes about 14 minutes against 8 and the model
       bench about 19 against 12, and CI took more than 30 minutes (README, Run time)
   * - R12
     - The ODE row flips with a narrow reading of "core power"
     - major
     - P is the VDD source's power at the calibrated code; F from device noise densities into a noiseless sense resistor
     - ``ode_high``, ``ode_low`` with si_dev_a2hz, rdiff_ohm and noise_factor printed [CI]
     - shown
   * - R13
     - Pair size, tank budget and eta disagreed
     - major
     - pair 400 um a side at L 0.45 um as two-finger devices (C2); eta and the tail current printed by the cal benches;
       the code table rebuilt from them (R16)
     - ``fullscale_low`` at slow, ``power_high``, ``startup_low`` at slow [CI]; ``eta`` in the cal benches
     - shown
   * - R14
     - The model row's 8 % is spent by the window's own terms
     - major
     - the model bench takes its threshold per corner and range from the offset deck at zero mismatch, run in the same
       bench (detector and comparator); thresholds placed +3.3 % / +2.6 % above the targets; the model's imax is the
       line through the two driven codes that bracket the tank's need at that threshold
     - ``model_high``, ``model_low`` at tt, slow and fast [CI]; ``make model-runs`` (README, The behavioural model)
     - shown
   * - S1
     - The search can miss an enable (no reset; a stopped clock), leaving DONE high with a stale code
     - major
     - EN low clears the search asynchronously; only its release is synchronised
     - ``logic_bench``, ``logic_reset`` [CI]
     - shown
   * - S2
     - Signed frequency and model errors pass their rows however negative they are
     - critical
     - ``freq_err_pct`` is a magnitude (scripts/measure.tcl); the model's ``err_*_pct`` is to be one too
     - tests/measure.test ``ferr-sign`` [CI]
     - partly: the model is not built
   * - S3
     - The search logic's lv cells at 1.32 V, unseen by the stress rows
     - critical
     - the logic on its own rail VDDDL (0.82 VDDD); representative kit cells switch on it in run B and are in
       ``vmax_lv_v``
     - ``stress_lv_high``, ``stress_lv_low`` at fast [CI]
     - shown
   * - C1
     - The cap bank's switches do not turn on at slow: CAP 4 level with CAP 0-2 in run A; at ss/-40 C/1.08 V with bcs
       passives CAP 4 the highest frequency
     - critical
     - switch gates from VDD through hv inverters inside the bank, one switch across the plates with pull-downs, no
       dbuf output carries plate current; unit cells (binary by construction); Q >= 20 at tt, >= 10 at slow
     - ``capbank_c`` at tt, slow, fast and [X] (each bit's step and Q); the cal benches' resonance of each CAP
       code (``fcapK_ghz``) at every corner
     - shown: Q 27 / 19 / 35 at tt / slow / fast, 22.5-36 at the crossings; the resonance falls monotonically with
       CAP (run A's transient sweep did, until the CAP choice moved to an .ac)
   * - C2
     - Efficiency and tank loss cost the slow corner its headroom: the pair took 0.50 mS, 2.5 x its budget; 6.25 mW at tt
     - critical
     - ``tank_g`` prints every load's conductance at f0 and the pair's with the tail on; the pair as m = 10 devices of
       two fingers (the kit model's fixed gate resistance a device); the cal benches print eta and the tail current
     - ``tank_g`` at tt: pair 0.124 mS with the tail off (was 0.54); ``power_high`` and ``eta`` [CI]
     - shown: 5.23 mW at tt on the extracted core (plan 5.0 mW), eta 0.82 / 0.76 (high / low) and R_diff 277 ohm
       at tt [CI]
   * - C3
     - Tail headroom and start-up at slow: 290 / 360 ns, the low range did not oscillate at code 16; the envelope
       read before it settled made the search overshoot
     - critical
     - the tail's low-impedance gate-line driver (R15); run A reads a frequency only from a steady slot and fails on an
       unsteady one (R17); ``tank_g`` prints the pair's negative conductance against the loaded tank and the tail node
       at codes 16 and 31 in both ranges; the cal benches print both at the calibrated code (``gm_ratio``,
       ``vtail_bal_v``)
     - ``startup_high``, ``startup_low``, ``fullscale_low``, ``freq_low`` at slow [CI]; ``tank_g`` at every corner
       and [X]
     - shown; at [X] slow_cold_fastpass the high range's balanced tail node (0.12 V) sits under the DAC units'
       V_DSsat (0.19 V), and the search still lands in the window there (code 6, 0.850 V, t90 24 ns)
   * - C4
     - lv stress at ss/-40 C/1.32 V: the low range's ``vmax_lv_v`` read 1.382 V, at the tail DAC's switch
     - critical
     - cause: dbuf outputs with light loads were kicked 0.2-0.28 V beyond the rails by the second stage's gate-drain
       coupling (an lv gate at VDDL + 0.17 V); dbuf now carries 200 fF on Y and 100 fF on YB (+-0.03 V); the case kept
       as a row at that crossing. With the comparator on VDDLC the crossing showed a second case, 1.38 V across the
       NOR latch's MLP2 (its series node LA lifted above the rail while floating): a 15 fF gate capacitor on LA and on
       LB (doc/failures.md)
     - ``stress_lv_low_cold_hv`` (signoff/crossings.toml) [CI]; ``dbuf_edge`` (y_beyond_mv, yb_beyond_mv) at every
       corner and [X]
     - shown
   * - C5
     - The detector's threshold drifts through a trial (follower gates relaxed with tau about 320 ns)
     - major
     - the gate bias resistors 18 kohm and CV0, 29.7 pF on the V0 tap (tau about 52 ns); the threshold read settled
       in ``detector_pk``; the low range's reference ratio in the window budget (tailref's ``iref_ratio``)
     - ``detector_pk`` and ``offset`` at tt
     - partly: with CV0 (29.7 pF on V0) the gates settle with tau about 52 ns; the offset deck's preset (.ic) leaves
       its threshold 1.4 / 2.5 mV above ``detector_pk``'s (doc/failures.md); the low range's reference ratio is
       0.506-0.528, not 0.5, and counted in the window as a quantisation term
   * - C6
     - The review table was not in the specification's form and the documentation was in two folders
     - minor
     - one folder, doc/; this table
     - this file; README
     - shown
   * - R15
     - The tail is still off when the kick arrives; each upward trial starves the tail for several ns
     - critical
     - a replica loop holds the reference device at the tail node's V_DS and a scaled diode drives the gate line; an
       EN-rise pull-up; wide bit switches
     - ``tail_settle`` at tt, slow, fast and [X] (current 20 ns after EN and after each code step); ``startup_*`` [CI]
     - partly: within 5 % at tt, slow and fast; at [X] 5.05 % after EN and 16 % after the step 31 -> 0 at
       slow_cold_fastpass, 7.9 % at fast_hot_slowpass (doc/failures.md); start-up within its rows everywhere
   * - R16
     - The code table was not rebuilt from the measured eta and R_diff
     - critical
     - R_ref 34 kohm for I_lsb 0.14 mA at tt, from cal_high at tt (3.65 mA at eta 0.82, R_diff 273 ohm); pedestal 17 LSB
     - ``fullscale_high``, ``fullscale_low`` at tt, slow, fast [CI]
     - shown
   * - R17
     - Run A reads frequency during start-up
     - critical
     - run A in Gray order at code 16, 250 ns for the first slot, 80 ns a slot (160 ns after the MSB); each slot read
       over its last 25 ns only if its envelope is steady (meas::steady: mean above half the target, drift within 1 %),
       else the bench fails. Superseded: the CAP code now comes from an .ac at each code plus one large-signal
       correction (scripts/tank.tcl), with no transient slot to read
     - tests/measure.test ``steady-*``, tests/tank.test; ``freq_high``, ``freq_low`` at tt, slow, fast [CI]
     - shown
   * - R18
     - The cap-bank switch target was too loose (Q = 5)
     - major
     - Q >= 20 at tt and >= 10 at slow, gates from VDD through hv inverters (C1)
     - ``capbank_c`` at tt, slow, fast and [X]
     - shown
   * - R19
     - The drawn core's row could not fail: on the inductor alone the core runs near 4 GHz
     - critical
     - the core bench runs the extracted core on the IP's own tank, prints f and R_diff, and fails more than one bank
       step from 2.44 GHz
     - ``core_fullscale`` at tt, slow, fast (signoff/core.toml) [CI]
     - shown
   * - C7
     - A code step collapses the whole tail: in run B at tt, low range, the step 16 -> 8 took the tail from 2.7 to
       0.1 mA and the envelope to 10 mV; the one-LSB step 14 -> 13 halved it
     - critical
     - each bit's switches break before they make whatever the skew between Dk and DkB: a cross-coupled NOR interlock
       a bit on VDDL reads DkB alone and drives the pass gate and the pull-down; the off unit gates are parked on a
       line GP that tracks about 0.2 V below GE, so a bit switched on takes the charge of GE - GP only (xschem/tail.sch,
       layout/core.tcl); each interlock's S pull-down at 1/5 um (bit 4 1/3 um), so a leaving bit stays on GE until
       the arriving one has taken its gate charge; run B records every code step
     - ``step_dip_high``, ``step_dip_low``, ``step_itail_high``, ``step_itail_low`` (run B, every code step) at tt,
       slow, fast [CI]; ``tail_step_settle`` (bench ``tail_step``, extracted core, LP and LN driven at the range's
       amplitude, the code pins driven as the logic drives them, the search's own steps) [CI]; ``tail_settle`` at tt,
       slow, fast; tests/measure.test ``step-*``, ``search-record-*``
     - partly: no step collapses the tail any more (16 -> 8 at tt, low range: before the interlock 0.595 -> 0.010 V);
       with the delayed turn-off the envelope dips 5.9 / 10.8 / 7.3 % (high) and 9.6 / 17.8 / 12.3 % (low) at tt /
       slow / fast (limit 10 %), the tail 20 ns after every step is within 1 % at tt and fast, but at slow it reads
       26.8 % (high: the leaving bit still on) and 13.4 % (low: the arriving bit late); ``tail_step_settle`` 2.65 % at
       tt, 23.4 % at slow; the planted fault of the switching order waits for a row it can fail; all in
       signoff/pending (the code pins' edges at slow, doc/failures.md)
   * - C8
     - The loop's threshold is not the offset deck's: from run B's trials the low range's threshold lay in
       0.527-0.550 V at tt against the deck's 0.514 V, so the low range calibrated 5 % high
     - major
     - the offset bench rebuilt: detector and comparator connected and clocked as in the circuit, a binary search on
       the drive amplitude inside one transient (8 trials a range, each decision 250 ns after its amplitude step),
       at the whole-circuit transients' integration; the taps set on it (R4 23.52 kohm for the low range at +2.3 %;
       R5 13.93 kohm for the high range at +1.9 % at tt (30 samples: mean 815.3 mV), since at fast the loop reads
       about 1.2 % above the bench and the amplitude there must stay within 4 %); run B prints each trial's amplitude
       and decision
     - ``offset_high``, ``offset_low`` [CI]; ``centre_high``, ``centre_low`` at tt, slow, fast [CI]; run B's
       ``thr_lo_v``, ``thr_hi_v`` (the trials' bracket) in every cal run
     - shown at tt, slow and fast for the centre rows and at tt for the offset rows in the runs named in the README;
       the high range's loop threshold still moves about +-1.5 % over the corners, unexplained by a run of its own
   * - C9
     - The model agrees by construction: both searches stop under the same threshold, so ``model_*`` stays within
       about one code step whatever g_m and I_max are
     - major
     - not yet: the model held to the transistors open-loop (amplitude at fixed codes, growth rate), its every
       parameter fitted from a run
     - none yet
     - open
   * - C10
     - The logic's timing is signed off with the kit's 1.08 V and 1.32 V libraries while it runs on VDDDL = 0.82 VDDD
       (0.886 V at slow)
     - major
     - not yet: a rail the libraries cover, or the critical paths simulated on transistors at the rail's slow level
     - none yet
     - open
   * - C11
     - Power-up with EN high: the search reset only while EN was low, so its flops could start at random and DONE
       read 1 with any code
     - major
     - a power-on reset (xschem/por.sch, on VDDDL): a level detector of two matched currents and a hold timer behind a
       Schmitt trigger; POR_N resets every flop of the search asynchronously (rtl/timbrel_cal.sv)
     - ``por_release``, ``por_hold`` (bench ``por``, VDDD ramped in 1 us and 10 us) at tt, slow, fast [CI] and at the
       four crossings; ``logic_bench`` (power-up with EN high, DONE low until a search has run) and ``logic_reset``
       [CI]
     - partly: VDDD ramps of 1 us and 10 us (block alone) and the logic; a slower ramp with EN high counts as
       failed (the search can end before VDD is in range; datasheet: toggle EN); no whole-circuit power-up run
   * - C12
     - The ODE row cannot fail: Leeson's estimate from .noise at the balanced bias gives ODE <= 0 dB by algebra
     - major
     - not yet: the estimate from the oscillator's impulse sensitivity function, Leeson's beside it
     - none yet
     - open
   * - C13
     - The low range's loop under mismatch is not shown: seven of eight samples collapsed at the step 8 -> 12 and
       needed a repeat at a tighter tolerance
     - major
     - ``make mc`` runs both cal benches over seeds 1-8 at tt and at slow (scripts/mc.tcl); doc/mc.md gives every
       sample with its step figures and the trials' bracket
     - ``make mc`` [MC]
     - open: ``make mc`` was not run on the current circuit (the step dips it would show are not yet mended)
   * - C14
     - CI's critical path: the model bench runs both ranges and the model fault reruns it at every corner
     - minor
     - in part: the CAP code from an .ac at each code plus one large-signal correction in place of run A's transient
       sweep (scripts/tank.tcl, about 1 minute against 5); the model bench's threshold deck and both transistor
       calibrations run beside its own decks (run_start, run_finish in scripts/bench.tcl), so it takes about one
       search transient's time (15.5 minutes at tt alone, against about 30); KLU for the whole-circuit decks. The
       locked rows name figures of one bench, ``model.err_high_pct`` and ``model.err_low_pct``, so the two ranges
       stay in one bench. Open: the four search transients a corner (each cal bench's run B, the model bench's two)
       are the floor, and CI's 30 minutes is not reached (README, Run time)
     - ``.ci/run``'s printed wall time; tests/bench.test (runs side by side, a failed bench ends its background runs),
       tests/tank.test
     - open
   * - C15
     - The frequency figures carry the trapezoidal rule's error, about (w0 h)^2/12 = 0.39 % at 14 ps
     - major
     - not yet: every frequency figure at a step with an error under 0.1 %, or corrected by that law, and shown at
       half the step
     - none yet
     - open
   * - R20
     - The varactor as first budgeted could not cover the band (fine tuning, later work)
     - major
     - not built: the varactor leaf and its tuning bench come with fine tuning
     - none yet
     - open
   * - R21
     - The varactor's bias resistors were left out of the phase noise (fine tuning, later work)
     - major
     - not built: with the varactor
     - none yet
     - open
   * - R22
     - The start-up assist had nothing to move, and its rows could not fail (later work)
     - major
     - not built: the deeper Class-C bias with the assist, comparative rows
     - none yet
     - open
   * - R23
     - The start-up benches time EN's own edge, not the kick: the envelope reaches 90 % before the kick at EN + 20 ns
     - major
     - not yet: every start-up bench prints the envelope just before its kick; model and transistors compared on the
       growth rate from one seed
     - none yet
     - open
   * - R24
     - The step-dip figure read a healthy upward step as a dip (against the settled level, 8 -> 12 read 10-15 %)
     - major
     - ``meas::step_figures``: the least envelope in the 100 ns after a step against the lesser of the level before it
       and the level it settles to, never below 0; the least envelope over one-period windows, so a dead gap reads
       near 0
     - tests/measure.test ``step-monotonic`` (monotonic steps up and down read 0), ``step-dip-known``,
       ``step-dip-order``, ``step-dead``
     - shown
