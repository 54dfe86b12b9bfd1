Timbrel design review
=====================

The project's table of every finding of the design reviews: R1-R14 from the review of the plan, S1-S3 from a second
reading of the plan and the specification, C1-C6 from the review of the first circuit, R15-R19 from the review of the
revised plan. Each row gives the failing case, its severity, the fix or the reason for none, the test or run that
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
     - run A sweeps CAP at a forced code and keeps the nearest; run B sets CAP before EN; the frequency is read in
       run B's window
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
     - ``capbank_c`` at tt, slow, fast and [X] (each bit's step and Q); run A of the cal benches at every corner [CI]
     - shown: Q 27 / 19 / 35 at tt / slow / fast, 22.5-36 at the crossings; run A falls monotonically with CAP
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
       else the bench fails
     - tests/measure.test ``steady-*``; ``freq_high``, ``freq_low`` at tt, slow, fast [CI]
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
