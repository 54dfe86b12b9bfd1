# Timbrel: 2.44 GHz Class-C LC oscillator core with amplitude calibration (IHP SG13G2)

Timbrel is the oscillator core of the synthesizer of a low-power 2.4 GHz IoT radio: a Class-C cross-coupled hv pair
on an off-core 2 nH tank, with a 3-bit cap bank for coarse frequency. A start-up search (a 5-bit SAR in logic, a
replica-cancelled peak detector and a clocked comparator) sets the tail current so that the differential peak
amplitude is 0.8 V (RANGE = 1) or 0.5 V (RANGE = 0), within 7 mW at typical.

**State: transistor level over corners, core drawn, behavioural model built; the search loop partly repaired.** Every
analog block is transistors on the kit and the search logic runs in the whole-circuit transient. The core (pair, Cc,
Rb, Ctail, gate bias, tail DAC) is drawn, passes DRC and LVS, and its extracted netlist (capacitance only) stands in
the calibration benches. The behavioural model (a tanh negative-resistance cell and a threshold cell, Verilog-A
through OpenVAF) takes its parameters from the extracted core at each corner. Every locked row of the specification
is met at tt, slow and fast. The loop's own rows are partly met: the tail DAC's bit switches break before they make,
so no code step collapses the tail any more, and a leaving bit now stays on until the arriving one has its gate
charge, so the envelope dips 6-12 % after a search step at tt and fast (it dipped 16-26 % before); but at slow the
bits' edges are slow (the code pins come at the logic's rail into the input buffers), the envelope dips 11-18 % and
the tail current 20 ns after a step is 13-27 % off (limits 10 % and 5 %); those rows stand in `signoff/pending` with
their figures. The loop's threshold is measured as the loop sees it (the offset bench rebuilt) and the calibrated
amplitude lands within 3 % of its target at every corner. With EN held high through power-up, a power-on reset
starts a search once the logic's rail is up; that search is valid only when VDD and VDDD reach their range within
10 µs. After a slower ramp, take EN low and then high again once VDD is within 1.08–1.32 V: with EN held high
through a slower ramp the search counts as failed (on a slow ramp it ends with VDD below its range and a code far
too high; doc/datasheet.md, "Power-up with EN held high").

```
                          VDD (centre tap)                      VREF --rppd string--+-- taps: detector, tailref
                              |
   LP o-----+--- L: 2 nH diff, Q 10, off-core model ---+-----o LN    (tank nodes: outputs + buffer-input model)
            +-- capbank <-- dbuf <-- CAP[2:0]          |
            +-- detector (taps, RANGE) --PK,REF--> comparator --CMP--> timbrel_cal (SAR) <-- CLK, EN, RANGE, CAP
            |                                          |                      |          (dbufs on every pin)
            +-- pair: hv cross-coupled, gates <- Rb,Cc <- VB <- gbias         +--> CODE[4:0], DONE
                          |                                                   |
                        TAIL --- Ctail                                        | dbuf
                          |                                                   v
                 tail DAC: lv mirror, pedestal + 5 binary bits, gate-line driver <--- IREF <-- tailref
                 (break-before-make bit switches, off gates parked on GP)       (OTA V-to-I; RANGE halves)
                          |                                   por (power-on reset on VDDDL) --POR_N--> timbrel_cal
                         VSS
   core (drawn) = pair + Cc, Rb + Ctail + gbias + tail DAC     VDDL = 0.92 VDD (vddl), analog lv rail
                                                               VDDLC (vddlc), the comparator's own lv rail
                                                               VDDDL = 0.82 VDDD (vdddl), logic rail
```

## Results

Sources: **extracted** - the drawn core extracted from its layout (capacitance only, `make extracted`) with the other
blocks as schematics (xschem leaves netlisted by the build, hand SPICE above them) and the search logic as its
Verilator build in d_cosim; **schematic** - every block a schematic; **model** - the Verilog-A model with the same
logic build. The cal benches (every row below but the offset,
tail reference and logic rows) and `core_fullscale` simulate the extracted core; the offset deck and `tailref` hold
no part of the core and are schematic.

Runs: **[CI]** `.ci/run` on a clean clone of commit 2e52b32 (2026-12-26, with an empty HOME; `make test`, i.e. the Tcl
tests, our kit-rule script and Magic's DRC on the core, then `signoff run` on signoff/timbrel.toml, signoff/core.toml
and signoff/crossings.toml, at tt, slow and fast, 30 offset seeds at tt; on an otherwise idle machine);
**[X]** `make crossings` (doc/crossings.md, an earlier circuit); **[MC]** `make mc` (doc/mc.md, an earlier circuit);
**[SW]** `make sweeps` (doc/sweeps.md, an earlier circuit's model). Rows marked "project row" are
the project's own (the loop's figures, the tail's short bench, the power-on reset), held like the locked rows once
met. `signoff/pending` lists every row not met, with its figures and reason.

| row | limit | tt | slow | fast | source | run | state |
|---|---|---|---|---|---|---|---|
| `function_tt` | 0.72–0.88 V (tt only) | 0.823 | — | — | extracted | [CI] | met |
| `fullscale_high` | ≤ 27 LSB | 5 | 7 | 3 | extracted | [CI] | met |
| `fullscale_low` | ≤ 27 LSB | 11 | 13 | 7 | extracted | [CI] | met |
| `amp_high` | 0.72–0.88 V | 0.823 | 0.807 | 0.804 | extracted | [CI] | met |
| `amp_low` | 0.44–0.56 V | 0.507 | 0.502 | 0.514 | extracted | [CI] | met |
| `offset_high` | σ ≤ 5 mV (30 seeds, tt) | 3.632 | — | — | schematic | [CI] | met |
| `offset_low` | σ ≤ 5 mV (30 seeds, tt) | 4.516 | — | — | schematic | [CI] | met |
| `startup_high` | ≤ 150 ns | 19.44 | 24.73 | 17.01 | extracted | [CI] | met |
| `startup_low` | ≤ 150 ns | 18.36 | 29.18 | 17.49 | extracted | [CI] | met |
| `freq_high` | ≤ 2 % | 0.063 | 0.882 | 0.021 | extracted | [CI] | met |
| `freq_low` | ≤ 2 % | 0.539 | 0.303 | 0.989 | extracted | [CI] | met |
| `power_high` | ≤ 7 mW (tt only) | 5.134 | — | — | extracted | [CI] | met |
| `stress_hv_high` | ≤ 3.3 V | 1.805 | 1.643 | 1.964 | extracted | [CI] | met |
| `stress_hv_low` | ≤ 3.3 V | 1.571 | 1.383 | 1.815 | extracted | [CI] | met |
| `stress_lv_high` | ≤ 1.32 V | 1.166 | 1.076 | 1.249 | extracted | [CI] | met |
| `stress_lv_low` | ≤ 1.32 V | 1.166 | 1.105 | 1.247 | extracted | [CI] | met |
| `triode_high` | ≥ 0.5 | 1.283 | 1.627 | 1.181 | extracted | [CI] | met |
| `triode_low` | ≥ 0.5 | 2.656 | 3.552 | 2.143 | extracted | [CI] | met |
| `squegging_high` | ≤ 5 % | 0.384 | 0.241 | 0.506 | extracted | [CI] | met |
| `squegging_low` | ≤ 5 % | 0.672 | 0.516 | 0.671 | extracted | [CI] | met |
| `tailref_high` | ≥ 60° | 82.40 | 83.53 | 81.00 | schematic | [CI] | met |
| `tailref_low` | ≥ 60° | 86.83 | 87.57 | 90.55 | schematic | [CI] | met |
| `pn_high` | ≤ −118 dBc/Hz (stretch, estimate) | −124.1 | −124.8 | −123.4 | extracted | [CI] | met |
| `pn_low` | ≤ −113 dBc/Hz (stretch, estimate) | −120.7 | −121.5 | −120.1 | extracted | [CI] | met |
| `ode_high` | ≤ 0 dB | −11.89 | −11.47 | −12.43 | extracted | [CI] | met |
| `ode_low` | ≤ 0 dB | −13.81 | −13.24 | −14.19 | extracted | [CI] | met |
| `step_dip_high` | ≤ 10 % (project row) | 5.880 | 10.84 | 7.326 | extracted | [CI] | open (signoff/pending) |
| `step_dip_low` | ≤ 10 % (project row) | 9.558 | 17.76 | 12.29 | extracted | [CI] | open (signoff/pending) |
| `step_itail_high` | ≤ 5 % (project row) | 0.259 | 26.77 | 0.951 | extracted | [CI] | open (signoff/pending) |
| `step_itail_low` | ≤ 5 % (project row) | 0.744 | 13.39 | 0.546 | extracted | [CI] | open (signoff/pending) |
| `centre_high` | ≤ 4 % (project row) | 2.927 | 0.864 | 0.464 | extracted | [CI] | met |
| `centre_low` | ≤ 4 % (project row) | 1.324 | 0.347 | 2.841 | extracted | [CI] | met |
| `tail_step_settle` | ≤ 5 % (project row) | 2.647 | 23.45 | 2.540 | extracted | [CI] | open (signoff/pending) |
| `por_release` | 0.50–0.75 V (project row) | 0.640 | 0.716 | 0.535 | schematic | [CI] | met |
| `por_hold` | ≥ 1 µs (project row) | 4.189 | 9.217 | 1.439 | schematic | [CI] | met |
| `stress_lv_low_cold_hv` (signoff/crossings.toml) | ≤ 1.32 V at ss, 1.32 V, −40 °C, wcs | 1.296 at slow_cold_hv | — | — | extracted | [CI] | met |
| `core_fullscale` (signoff/core.toml) | ≥ 1.0 (A at tail code 27 / target, worse range) | 1.693 | 1.564 | 1.799 | extracted | [CI] | met |
| `model_high` | ≤ 8 % | 4.493 | 2.562 | 1.746 | model against extracted | [CI] | met |
| `model_low` | ≤ 8 % | 1.483 | 0.722 | 4.655 | model against extracted | [CI] | met |
| `logic_bench` | 0 failures | 0 | — | — | logic (Icarus), with the model's amplitude against code at tt, slow and fast | [CI], no corners | met |
| `logic_reset` | 0 unknown | 0 | — | — | logic (Icarus) | [CI], no corners | met |
| `flow_routed` | 0 violations | 0 | — | — | logic (stock flow) | [CI], the flow's corners | met |
| `flow_setup` | ≥ 0 ns (worst of slow, fast) | 42.97 | — | — | logic (stock flow) | [CI], the flow's corners | met |
| `flow_hold` | ≥ 0 ns (worst of slow, fast) | 0.339 | — | — | logic (stock flow) | [CI], the flow's corners | met |

Each row's figure in the unit of its limit. Power is a row at tt only (slow and fast in the datasheet). Stretch rows (phase noise) gate nothing; the phase noise is a Leeson estimate from .noise device
densities at the balanced bias (ngspice has no periodic noise analysis), and says so.

Verdicts of [CI]: `signoff run signoff/core.toml` ends in **SIGNOFF PASS** (DRC 0 in the kit's KLayout deck, LVS
match, extraction, `core_fullscale` met at tt, slow and fast on the extracted netlist, the planted layout fault
caught by LVS); `signoff/crossings.toml` ends in **SIGNOFF PASS**; `signoff/timbrel.toml` ends in **SIGNOFF OPEN, not
signed off**: every locked row met at tt, slow and fast; of the project's rows `centre_*`, `por_release` and
`por_hold` met, `step_dip_*`, `step_itail_*` and `tail_step_settle` missed (each at slow, `step_dip_low` at fast too)
and open in signoff/pending, the only items that failed; its three planted faults caught (the logic's early read by
`logic_bench`, 365 failures; the tail reference's compensation slip by `tailref_high`, −35.4° at fast; the
comparator's inputs swapped at the top by `model_high`, 43.5–45.7 % at the three corners). `make test` also ran the
Tcl tests (420 passed), our own script of two kit rules on the core's GDS (LU.b against 20 µm, no wide-metal spacing
violation) and Magic's full rule set on it (0 errors). Only SIGNOFF PASS is signed off.

The core bench (`core`, extracted core at tail code 27 on the IP's own tank) in [CI]:

| corner | ratio high / low | f high / low (GHz) at CAP | R_diff high / low (Ω) |
|---|---|---|---|
| tt | 1.729 / 1.693 | 2.413 (4) / 2.430 (4) | 273 / 277 |
| slow | 1.656 / 1.564 | 2.442 (2) / 2.450 (2) | 281 / 283 |
| fast | 1.799 / 1.851 | 2.437 (5) / 2.427 (6) | 281 / 278 |

Offset rows: σ of 30 fixed seeds at tt of the loop's threshold (the detector and comparator connected and clocked as
in the circuit, a binary search on the drive, each decision 250 ns after its step), mean 815.3 mV (high, +1.9 % of
0.8 V) and 511.6 mV (low, +2.3 % of 0.5 V), from the samples' logs in [CI]. The runs B of the cal benches bracket the
loop's threshold with their trials (`thr_lo_v`, `thr_hi_v`): 0.823–0.862 V (high) and 0.506–0.528 V (low) at tt.

### The behavioural model

`model/timbrel_gm.va` is the pair and tail DAC as a tanh negative-resistance cell across the tank,
I(LP, LN) = gpar·v + cpar·dv/dt − s_en·imax·tanh(gm·v / imax) with gm = gm0 + gm_lsb·CODE and
imax = imax0 + imax_lsb·CODE, the code read from the search logic's CODE pins and s_en a 5 ns lag of EN;
`model/timbrel_thr.va` is the detector and comparator as a threshold on a held peak of |V(LP, LN)| with an offset.
Both are continuous-time Verilog-A, compiled by OpenVAF at build time (`make model`, `--target_cpu generic`), and
tested against the describing function of the tanh cell on an ideal tank (tests/model.test).

The model bench (`benches/model.tcl`, bench `model`) takes every parameter at its corner from runs of the extracted
core with the other blocks as schematics, in the same run: the threshold per range from the offset bench's deck at
zero mismatch (detector and comparator connected and clocked as in the circuit, a binary search on the drive); the bank
code as the cal benches choose it (scripts/tank.tcl: an .ac at each code with the tail on at code 16, corrected by the
capacitance that a drive at the range's target amplitude measures at code 16, at a 5 ps step); gpar and cpar from LP–LN
driven at the threshold amplitude with the tail off and on; gm(code) from an .ac at each code's balanced bias;
imax(code) from the same drive at codes 0, 8, 16, 24 and 31, as the tanh cell's fundamental equal to the circuit's,
through the two codes that bracket the tank's need. It then runs the model's calibration (tank, both cells, the
logic's Verilator build through d_cosim) and the transistors' calibration at the same CAP, and prints
`err_high_pct`, `err_low_pct`: |A_model − A_transistors| / A_transistors over DONE + 100 ns … + 300 ns. The threshold
deck and both transistor calibrations run beside the model's own decks (one ngspice thread each; `run_start` and
`run_finish` in scripts/bench.tcl), so the bench takes about as long as one search transient.

Model against transistors in [CI] (model bench; thresholds from the offset bench's deck at zero mismatch, detector and
comparator as in the circuit; transistors: extracted core):

| range | corner | CAP | model code / amplitude (V) | transistor code / amplitude (V) | err (%) | model t90 (ns) |
|---|---|---|---|---|---|---|
| high | tt | 4 | 3 / 0.786 | 5 / 0.823 | 4.49 | 31.1 |
| high | slow | 2 | 6 / 0.786 | 7 / 0.807 | 2.56 | 29.4 |
| high | fast | 6 | 2 / 0.818 | 3 / 0.804 | 1.75 | 32.4 |
| low | tt | 4 | 8 / 0.499 | 11 / 0.507 | 1.48 | 39.0 |
| low | slow | 2 | 11 / 0.505 | 13 / 0.502 | 0.72 | 34.3 |
| low | fast | 5 | 4 / 0.490 | 7 / 0.514 | 4.66 | 42.4 |

The model bench chooses its CAP code as the cal benches do, so its transistor calibrations are the cal benches' run B
at the same CAP (without the representative logic cells of the stress figures).
The model lands one to three codes below the transistors: near the calibration its amplitude per code is a few
percent above theirs, and both searches stop at the last code below the same threshold, so the calibrated amplitudes
differ by 0.7–4.7 %. The cause of the offset in code is not separated by runs (the model drives one amplitude and one
frequency, 2.44 GHz, and leaves out the tank's harmonics). Its start-up is slower (29–42 ns against 16–30 ns); its gm
is the small-signal conductance at the balanced bias. The model's decks run gear at 4 ps with trtol 1; 34 of the sweeps'
3 000 draws (23 of them in tt's high range) stopped at a clock edge because the co-simulated logic cannot step back
(doc/failures.md, doc/sweeps.md).

The sweeps [SW] ran the model's calibration and start-up over 500 offset draws a corner and range (σ 3.75 mV high,
4.58 mV low, the offset rows' samples): every draw that ran calibrated inside its window (high 0.7975–0.8409 V, low
0.4895–0.5233 V over the three corners) and started in at most 42.0 ns; 34 draws failed as above and are listed
there.
The logic's self-checking bench reads the model's amplitude against code at each corner (tests/cases/logic/model_amp.txt,
generated by `make model-table` from `make model-runs`) and checks that each search ends in the window.

### Crossings

`make crossings` [X] ran each block's shortest bench and both cal benches once at the four crossings of the
architecture (doc/crossings.md names the commit and each run). It ran before the transients moved from gear at 10 ps
to the trapezoidal rule at 14 ps and before the buffered control lines got their wire estimates; its figures are
those of its commit. Since then run B alone was run at four crossings with both changes (doc/failures.md: codes 5, 5,
10 and 14, amplitudes 0.822-0.832 V high and 0.518-0.520 V low). The cal benches there (extracted core):

| range | crossing | CAP | code | amplitude (V) | t90 (ns) | f error (%) | power (mW) | hv stress (V) | lv stress (V) | triode ratio | envelope p-p (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| high | slow_cold_fastpass | 6 | 6 | 0.850 | 23.7 | 0.59 | 4.75 | 1.697 | 1.080 | 1.45 | 0.35 |
| high | slow_cold_hv | 2 | 7 | 0.814 | 15.6 | 0.81 | 5.27 | 1.940 | 1.301 | 1.94 | 0.36 |
| high | fast_hot_lv | 5 | 5 | 0.819 | 23.5 | 1.01 | 4.77 | 1.668 | 1.028 | 0.90 | 0.21 |
| high | fast_hot_slowpass | 2 | 9 | 0.806 | 15.5 | 0.08 | 5.55 | 1.888 | 1.256 | 1.16 | 0.31 |
| low | slow_cold_fastpass | 6 | 11 | 0.534 | 29.0 | 0.06 | 3.39 | 1.451 | 1.103 | 3.20 | 0.52 |
| low | slow_cold_hv | 2 | 15 | 0.530 | 13.9 | 0.18 | 3.88 | 1.658 | 1.301 | 3.61 | 0.66 |
| low | fast_hot_lv | 5 | 10 | 0.504 | 25.8 | 0.39 | 3.40 | 1.460 | 1.028 | 1.94 | 0.37 |
| low | fast_hot_slowpass | 2 | 16 | 0.509 | 13.6 | 0.77 | 4.07 | 1.690 | 1.247 | 2.13 | 0.80 |

t90: enable to 90 % of the final envelope at the calibrated code; triode ratio: the pair's least V_DS / (V_GS − V_T)
while it conducts (rows ≥ 0.5); envelope: peak-to-peak variation of the envelope over the last 200 ns (squegging
rows ≤ 5 %).

Two cases broke a row or a run there and were mended (doc/failures.md): the lv stress at ss / 1.32 V / −40 °C (first a lightly
loaded dbuf output, then the comparator latch's series nodes), now the row `stress_lv_low_cold_hv` of
signoff/crossings.toml, checked in CI; and cal_low at slow_cold_hv stopping with "timestep too small" at the RANGE
pin, mended by the pins' wire capacitance in the cal bench. Design targets still open there, with no row at stake:
the tail's settling after a code step (16.1 % left 20 ns after the step 31 → 0 at slow_cold_fastpass, 7.9 % at
fast_hot_slowpass, target 5 %), the VDDL drop at its load (26–32 mV against a 20 mV target) and the comparator's
decision margin at slow.

`make crossings` was not run again on the current circuit (the tail DAC's interlocks and park line, the detector's
taps, the power-on reset). What ran there since, each by `signoff sim` at the crossing: the power-on reset's bench at
all four crossings (trip 0.520–0.729 V, hold 2.46–6.26 µs after 90 % of the rail, both rows met); tail_settle and
tail_step at slow_cold_hv and fast_hot_lv (schematic tail_settle: settle_step_max_pct 0.44 / 1.82 %, vmax_lv_v 1.369 V
at slow_cold_hv, set by the EN-rise inverter's node K, MIN drain to bulk, a block-bench figure that the previous
circuit also read, 1.374 V; tail_step on the extracted core: step_itail_max_pct 4.83 / 15.5 %); and cal_low at
slow_cold_hv in [CI] (the row `stress_lv_low_cold_hv`). The stress margin aimed at, 50 mV below 1.32 V at every corner
and crossing, is not reached at slow_cold_hv (24 mV in [CI]'s cal_low there, set by the logic's representative
flop, xrep.xff.xn5, drain to source) and is not yet recorded at the other crossings.

### Mismatch

`make mc` now runs both cal benches over seeds 1 to 8 at tt and at slow (32 samples, scripts/mc.tcl, with each
sample's step figures and threshold bracket); it was not run on the current circuit, whose step dips are not yet
mended. The record below and doc/mc.md are those of an earlier circuit: `make mc` [MC] ran both cal benches at tt over
seeds 1 to 8, before the tail's interlocks, the detector's new taps and the integration change above, with the kit's
mismatch models on every device of the whole circuit (the core extracted), outside CI; doc/mc.md gives each sample,
misses included.

- High range: all eight samples calibrated inside their rows' limits: codes 5–8 (7 without mismatch), amplitude
  0.813–0.855 V (window 0.72–0.88 V), t90 13.6–16.9 ns, frequency error at most 0.24 %, envelope ripple at most
  0.40 %, power 5.09–5.30 mW. These samples ran before the repeat at reltol 1e-4 was added to the bench's deck runs;
  none of them needed it.
- Low range: one sample of eight calibrated, seven are misses. The first run stopped in run B in all
  eight samples (a step-control collapse at reltol 1e-3 at the clock edge of 752 ns, doc/failures.md); the bench
  now repeats such a run at reltol 1e-4. In the second run (`make build/mc/cal_low.done MC_JOBS=8`, beside the
  [CI] run, at the lowest priority) every sample collapsed at 1e-3 again and was repeated; sample 8 calibrated to
  code 13 (13 without mismatch), 0.535 V (window 0.44–0.56 V), t90 15.2 ns, frequency error 1.44 %, 3.62 mW, and
  samples 1 to 7 ran past the bench's 60-minute limit in the repeat (their run A alone took 30 minutes behind CI) and gave
  no figure. A third run of seeds 1 to 3 alone (`signoff sim signoff/timbrel.toml cal_low --corner tt --samples 3
  -j 4 --out build/mc/run.cal_low.b`, one other run beside it): each sample collapsed at 1e-3, was repeated and
  calibrated: codes 11 / 10 / 12, 0.508 / 0.518 / 0.510 V, t90 16.8 / 17.4 / 13.4 ns, frequency error at most
  0.38 %, 3.63–3.68 mW (run B 42–44 minutes with the repeat; figures from each sample's log). signoff counts every
  run that was repeated as failed, because the bench prints its first attempt's collapse: these low-range samples are
  not signed off, and the cause of the collapse stays open.

The 30-seed offset rows (CI) cover the detector and comparator alone; [MC] covers the whole loop, with 8 seeds a
range a spread, not a sigma.

![High-range calibration at typical: envelope and tail code](doc/cal_high_tt.png)

*Envelope (cycle peaks of LP − LN) and tail code during the high-range search at tt, extracted core: cal_high at tt
in [CI] (its envelope.dat drawn by scripts/plot_cal.tcl). With each bit's turn-off delayed the envelope dips at most
5.9 % after a step here (row `step_dip_high`, met at tt and fast, 10.8 % at slow: open; doc/failures.md).*

## Pins

| pin | dir | domain | description |
|---|---|---|---|
| VDD, VSS | supply | analog | 1.08–1.32 V; the inductor's centre tap is at VDD |
| VDDD | supply | logic | = VDD; feeds `vdddl`, the logic's own rail (0.82 VDDD) |
| VREF | in | analog | 1.2 V reference: one rppd string (≤ 12 µA) and MOS gates |
| LP, LN | analog | tank | VDD ± A/2: inductor, buffer input, outputs |
| EN | in | CMOS 0..VDDD | high: tail on, search starts; low: tail off (bias on), CODE 16, DONE 0, search cleared asynchronously |
| RANGE | in | CMOS | 1: 0.8 V target; 0: 0.5 V (halves the tail reference, moves the detector tap) |
| CAP[2:0] | in | CMOS | cap-bank code, 7 = most capacitance; set before EN rises (a change restarts the search) |
| CLK | in | CMOS | 10 MHz calibration clock; three cycles a trial |
| CODE[4:0], DONE | out | 0..VDDDL | calibrated tail code (CODE4 = MSB); DONE high once the LSB trial has ended |
| CMP | out | 0..VDDLC | comparator decision (1 = amplitude above threshold), observation only |
| POR_N | out | 0..VDDDL | the power-on reset (xschem/por.sch) into the search logic: low while the logic's rail comes up, then high; every flop of the search resets while it is low, so with EN high through power-up DONE stays low until a search has run |

The benches drive each logic pin through 500 Ω with 200 ps edges; the cal benches add 100 fF on EN, RANGE, CLK and
each CAP pin, the wire of a logic line on the die.

## Key parameters

All figures from [CI] (extracted core in the cal benches) unless the source column says otherwise; doc/datasheet.md
gives every figure of the cal, model and offset benches at each corner with its source and run.

| parameter | slow | tt | fast | unit | source |
|---|---|---|---|---|---|
| supply VDD = VDDD | 1.08 | 1.2 | 1.32 | V | specification |
| temperature | −40 | 27 | 85 | °C | specification |
| oscillation frequency after calibration, high range | 2.462 | 2.442 | 2.441 | GHz | cal_high |
| oscillation frequency after calibration, low range | 2.447 | 2.427 | 2.464 | GHz | cal_low |
| cap code chosen (.ac plus one large-signal correction, nearest 2.44 GHz), high / low | 2 / 2 | 4 / 4 | 6 / 5 | — | cal_high, cal_low |
| amplitude after calibration, high / low | 0.807 / 0.502 | 0.823 / 0.507 | 0.804 / 0.514 | V | cal_high, cal_low |
| calibrated tail code, high / low | 7 / 13 | 5 / 11 | 3 / 7 | LSB | cal_high, cal_low |
| tail current after calibration, high / low | 3.33 / 2.22 | 3.57 / 2.39 | 3.61 / 2.43 | mA | cal_high, cal_low |
| efficiency η = A / (I_tail · R_diff), high / low | 0.85 / 0.80 | 0.83 / 0.77 | 0.79 / 0.74 | — | cal_high, cal_low |
| tank's differential resistance at the chosen code, R_diff, high range | 284 | 279 | 281 | Ω | cal_high |
| supply power after calibration, high / low (VDD + VDDD + VREF) | 4.25 / 2.99 | 5.13 / 3.64 | 5.88 / 4.24 | mW | cal_high, cal_low |
| phase-noise estimate at 1 MHz, high / low | −124.8 / −121.5 | −124.1 / −120.7 | −123.4 / −120.1 | dBc/Hz | cal_high, cal_low (Leeson, .noise) |
| search time, EN to DONE | 1.63 | 1.63 | 1.63 | µs | cal_high (done_ns − 20 ns) |
| tail reference IREF, high / low (ratio) | 32.4 / 16.3 (0.505) | 35.5 / 18.0 (0.506) | 39.2 / 20.8 (0.530) | µA | tailref, schematic |
| pair (per side: two quarters of an ABBA quad, 10 devices of 2 × 10 / 0.45 µm each) | | W/L 400 / 0.45 | | µm | xschem/pair.sch, layout/core.tcl |
| local rails VDDL / VDDDL | 0.99 / 0.89 | 1.10 / 0.98 | 1.21 / 1.08 | V | 0.92 VDD / 0.82 VDDD, unloaded |
| core area | | 314.54 × 286.40 = 90 084 | | µm × µm = µm² | layout/core.tcl (drawn) |

![The drawn core](doc/core_layout.png)

*The drawn core, 314.54 × 286.40 µm, from build/gds/core.gds as layout/core.tcl draws it: `make layout-png`
(KLayout, kit layer colours). Top: Cc arrays beside the pair's ABBA quad, the gate bias between the Rb above it;
middle: the TAIL bus with Ctail at both ends and the DAC row; bottom: the tail row, the row of the bits'
break-before-make interlocks and the resistor rows. Placement
and the extracted figures: doc/layout.md.*

## Views

| view | state |
|---|---|
| schematic (xschem leaves: pair, gbias, tailref, tail, capbank, detector, comparator, vddl, vddlc, vdddl, dbuf, por) | built |
| hand SPICE above them (spice/core.spice, spice/timbrel.spice) | built |
| schematic and extracted simulation, tt / slow / fast, and the four crossings | run; every built row met |
| layout of the core (Magic Tcl, layout/core.tcl) | drawn; DRC 0 (KLayout deck and Magic), LVS match |
| extraction (capacitance only) and extracted simulation | run (`core_fullscale`, the cal benches) |
| other blocks' layout | not drawn (schematics in every bench) |
| behavioural model (Verilog-A, OpenVAF: model/timbrel_gm.va, model/timbrel_thr.va) | built; parameters from the extracted core at each corner, `model_high`, `model_low` met |
| model sweeps over offset draws (`make sweeps`) | run, doc/sweeps.md |
| logic `timbrel_cal` (SystemVerilog), self-checking bench (with the model's amplitude against code at each corner), reset test | built, passing |
| logic in the analog transient (Verilator build in d_cosim) | built |
| stock OpenROAD flow of the logic | run, no violation, slack positive at slow and fast |

## Commands

    make cal          # the high-range calibration at typical (cal_high, tt) and doc/cal_high_tt.png
    make test         # the Tcl tests, our own kit-rule script and Magic DRC, then `signoff run` on each configuration
    make model-runs   # the model bench at tt, slow and fast (signoff sim), about 20 minutes on three cores
    make model-table  # tests/cases/logic/model_amp.txt (the logic bench's table) from those runs
    make sweeps       # the model's calibration and start-up over 500 offset draws a corner and range: doc/sweeps.md
    make datasheet DATASHEET_RUN="..."   # doc/datasheet.md and its plots from build/signoff/timbrel

Outside CI: `make -j2 crossings` (doc/crossings.md, about 45 minutes), `make mc MC_JOBS=4` (doc/mc.md: both cal
benches over 8 seeds at tt and at slow, 32 samples, about 9 CPU-hours),
`make layout-png` (doc/core_layout.png).

Needed tools: `signoff` (the project's sign-off; `signoff help`), ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts ($FLOW_HOME), Magic, Netgen, KLayout,
OpenVAF, tclsh with tcllib, gnuplot. `.ci/run` installs the Debian packages and runs `make test`. The last line of
`signoff run` is the verdict: only **SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict
is SIGNOFF OPEN at best.

## Run time

The whole-circuit transients integrate by the trapezoidal rule with the step held to 14 ps and ngspice's truncation
tolerance at 7 with the logic's XSPICE devices present (it lowers it to 1 for them); before, gear at 10 ps and
trtol 1. Checked against gear at 5 ps on run C at fast/1.08 V/85 C: amplitude +0.1 %, frequency −0.2 % (gear at
10 ps read −1.9 % and −0.6 %); run B of cal_high there took 575 s in place of 1 507 s (doc/failures.md).

Bench times, minutes, from the benches' own logs (`NAME.tcl: RUN took N s`) or the run folders' file times, one
ngspice thread a run:

| bench | alone at tt (CPU-minutes) | budget |
|---|---|---|
| cal_high | 15.9: CAP choice 1.0 (.ac 0.2, the 5 ps drive 0.8), run B 13.5, run C 1.2, the rest 0.1 | 8 CPU-minutes |
| cal_low | 13.6: CAP choice 1.0, run B 11.4, run C 1.1, the rest 0.1 | 8 CPU-minutes |
| model | 34.5 CPU-minutes in 15.5 minutes: threshold deck 2.5, CAP choices 2.2, block runs 4.8, the model's own runs 0.3, transistor calibrations 11.6 (high) and 13.1 (low), three lanes at once | 12 CPU-minutes |
| offset, a sample | 2.5 | 0.3 |
| tail_step (extracted core, both ranges) | about 30 (LP and LN driven at the range's 2.44 GHz sine over 1.22 us, gear at reltol 1e-4, 20 ps step; 1.26 with LP and LN held at VDD before) | — |
| por (both ramps) | 0.08 | — |

"Alone" is `signoff sim signoff/timbrel.toml BENCH --corner tt` with at most one run a core on the machine's 8 cores
(the cal benches and the model bench at 0f6b1e6 and after, KLU included). The cal benches' CAP code now comes from an
.ac at each code plus one large-signal correction (scripts/tank.tcl) in place of run A's 0.9 us transient sweep (5.2
minutes at tt); KLU, ngspice's sparse solver, runs the whole-circuit decks in 10 % less time with the same figures
(run C at tt); the offset deck, a small circuit, gains nothing from it (2.52 CPU-minutes a sample either way, same
thresholds) and keeps the default solver. The model bench runs its threshold deck and both transistor calibrations
beside its own decks. The floor is the whole-circuit search transient: 1.96 us at the 14 ps step, about 12 minutes,
four of them a corner (each cal bench's run B and the model bench's two transistor calibrations), and the model's
planted fault reruns the model bench at the three corners after the spec.

**CI's wall time in [CI]: 5 496 s (92 minutes)** for `make test` on an otherwise idle machine with 8 cores, against
more than two hours before these levers (CI's limit, 7 200 s, was reached). signoff/timbrel.toml's spec took 3 469 s:
the six cal runs at once first (about 20 minutes), then the 30 offset samples, then the model bench at the three
corners and tail_step, whose LP and LN now carry the range's sine (about 30 minutes a corner; it started 27 minutes
in and ended the spec). Its planted faults took 1 978 s more, nearly all of it the model bench rerun under the
comparator fault at tt and slow and then at fast. CI's 30-minute aim is not met; the floor is set by the search
transients and tail_step.

## Files

`xschem/` leaf schematics, `spice/` hand SPICE above them, `layout/` the core's Magic script, `rtl/` the search
logic, `model/` the Verilog-A model, `benches/` the benches (decks, the Tcl command benches `cal.tcl`, `model.tcl` and `core.tcl`, the block benches) and their
includes, `scripts/` the measurement code, the netlister, the layout helpers and the kit-rule script (Tcl; the
layout picture is a KLayout script), `tests/` tcltest tests, their cases and the planted faults, `flow/` the stock
flow's script and constraints, `signoff/` the configurations, the locked limits and the pending list, `doc/` the
review table (`design_review.rst`), the design failures (`failures.md`), the drawn core (`layout.md`), the crossings
(`crossings.md`), the mismatch samples (`mc.md`), the model sweeps (`sweeps.md`), the datasheet (`datasheet.md`) and the plots.
