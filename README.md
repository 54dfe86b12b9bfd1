# Timbrel: 2.44 GHz Class-C LC oscillator core with amplitude calibration (IHP SG13G2)

Timbrel is the oscillator core of the synthesizer of a low-power 2.4 GHz IoT radio: a Class-C cross-coupled hv pair
on an off-core 2 nH tank, with a 3-bit cap bank for coarse frequency. A start-up search (a 5-bit SAR in logic, a
replica-cancelled peak detector and a clocked comparator) sets the tail current so that the differential peak
amplitude is 0.8 V (RANGE = 1) or 0.5 V (RANGE = 0), within 7 mW at typical.

**State: transistor level over corners, core drawn, behavioural model built.** Every analog block is transistors on
the kit and the search logic runs in the whole-circuit transient. The core (pair, Cc, Rb, Ctail, gate bias, tail DAC)
is drawn, passes DRC and LVS, and its extracted netlist (capacitance only) stands in the calibration benches. The
behavioural model (a tanh negative-resistance cell and a threshold cell, Verilog-A through OpenVAF) takes its
parameters from the extracted core at each corner and calibrates within 4.1 % of the transistors. Every row of
the specification is met at tt, slow and fast; `signoff/pending` is empty.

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
                          |                                             (OTA V-to-I; RANGE halves)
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

Runs: **[CI]** `.ci/run` on a clean clone of commit a2a9741 (2026-12-25; `make test`, i.e. the Tcl tests and
`signoff run` on signoff/timbrel.toml, signoff/core.toml and signoff/crossings.toml, at tt, slow and fast, 30
offset seeds at tt; 4 659 s of wall time beside the model sweeps and, for its first 25 minutes, the last fault
run of the 3edcb1f run named next; see Run time); the same commands on a clean clone of 3edcb1f (the same
benches and circuit; 5 322 s beside the sweeps) gave the same values.csv, figure for figure; **[X]** `make
crossings` (doc/crossings.md); **[MC]** `make mc` (doc/mc.md); **[SW]** `make sweeps` (doc/sweeps.md).
`signoff/pending` is empty.

| row | limit | tt | slow | fast | source | run | state |
|---|---|---|---|---|---|---|---|
| `function_tt` | 0.72–0.88 V (tt only) | 0.812 | — | — | extracted | [CI] | met |
| `fullscale_high` | ≤ 27 LSB | 6 | 10 | 5 | extracted | [CI] | met |
| `fullscale_low` | ≤ 27 LSB | 13 | 15 | 10 | extracted | [CI] | met |
| `amp_high` | 0.72–0.88 V | 0.812 | 0.827 | 0.828 | extracted | [CI] | met |
| `amp_low` | 0.44–0.56 V | 0.527 | 0.523 | 0.528 | extracted | [CI] | met |
| `offset_high` | σ ≤ 5 mV (30 seeds, tt) | 3.75 | — | — | schematic | [CI] | met |
| `offset_low` | σ ≤ 5 mV (30 seeds, tt) | 4.58 | — | — | schematic | [CI] | met |
| `startup_high` | ≤ 150 ns | 19.3 | 25.5 | 16.2 | extracted | [CI] | met |
| `startup_low` | ≤ 150 ns | 18.3 | 29.5 | 17.3 | extracted | [CI] | met |
| `freq_high` | ≤ 2 % | 0.05 | 1.00 | 0.04 | extracted | [CI] | met |
| `freq_low` | ≤ 2 % | 0.49 | 0.36 | 0.52 | extracted | [CI] | met |
| `power_high` | ≤ 7 mW (tt only) | 5.05 | — | — | extracted | [CI] | met |
| `stress_hv_high` | ≤ 3.3 V | 1.800 | 1.621 | 1.950 | extracted | [CI] | met |
| `stress_hv_low` | ≤ 3.3 V | 1.559 | 1.391 | 1.766 | extracted | [CI] | met |
| `stress_lv_high` | ≤ 1.32 V | 1.171 | 1.080 | 1.251 | extracted | [CI] | met |
| `stress_lv_low` | ≤ 1.32 V | 1.171 | 1.109 | 1.246 | extracted | [CI] | met |
| `triode_high` | ≥ 0.5 | 1.33 | 1.52 | 1.11 | extracted | [CI] | met |
| `triode_low` | ≥ 0.5 | 2.52 | 3.34 | 2.03 | extracted | [CI] | met |
| `squegging_high` | ≤ 5 % | 0.42 | 0.56 | 0.47 | extracted | [CI] | met |
| `squegging_low` | ≤ 5 % | 0.62 | 0.49 | 1.02 | extracted | [CI] | met |
| `tailref_high` | ≥ 60° | 82.3 | 83.1 | 80.9 | schematic | [CI] | met |
| `tailref_low` | ≥ 60° | 86.8 | 87.6 | 90.5 | schematic | [CI] | met |
| `pn_high` | ≤ −118 dBc/Hz (stretch, estimate) | −124.0 | −125.1 | −123.6 | extracted | [CI] | met |
| `pn_low` | ≤ −113 dBc/Hz (stretch, estimate) | −121.0 | −121.8 | −120.4 | extracted | [CI] | met |
| `ode_high` | ≤ 0 dB | −11.9 | −11.6 | −12.3 | extracted | [CI] | met |
| `ode_low` | ≤ 0 dB | −13.6 | −13.0 | −14.2 | extracted | [CI] | met |
| `stress_lv_low_cold_hv` (signoff/crossings.toml) | ≤ 1.32 V at ss, 1.32 V, −40 °C, wcs | 1.301 at slow_cold_hv | — | — | extracted | [CI] | met |
| `core_fullscale` (signoff/core.toml) | ≥ 1.0 (A at tail code 27 / target, worse range) | 1.676 | 1.546 | 1.794 | extracted | [CI] | met |
| `model_high` | ≤ 8 % | 1.08 | 1.31 | 3.48 | model against extracted | [CI] | met |
| `model_low` | ≤ 8 % | 4.10 | 3.09 | 0.84 | model against extracted | [CI] | met |
| `logic_bench` | 0 failures | 0 | — | — | logic (Icarus), with the model's amplitude against code at tt, slow and fast | [CI], no corners | met |
| `logic_reset` | 0 unknown | 0 | — | — | logic (Icarus) | [CI], no corners | met |
| `flow_routed` | 0 violations | 0 | — | — | logic (stock flow) | [CI], the flow's corners | met |
| `flow_setup` | ≥ 0 ns (worst of slow, fast) | 43.0 | — | — | logic (stock flow) | [CI], the flow's corners | met |
| `flow_hold` | ≥ 0 ns (worst of slow, fast) | 0.339 | — | — | logic (stock flow) | [CI], the flow's corners | met |

Each row's figure in the unit of its limit. Power is a row at tt only (slow and fast in the datasheet). Stretch rows (phase noise) gate nothing; the phase noise is a Leeson estimate from .noise device
densities at the balanced bias (ngspice has no periodic noise analysis), and says so.

Verdicts of [CI]: `signoff run signoff/core.toml` ends in **SIGNOFF PASS** (DRC 0 in the kit's KLayout deck, LVS
match, extraction, `core_fullscale` met at tt, slow and fast on the extracted netlist, the planted layout fault
caught by LVS); `signoff/crossings.toml` ends in **SIGNOFF PASS**; `signoff/timbrel.toml` ends in **SIGNOFF PASS**:
31 of its 31 rows met, its three planted faults caught (the tail reference's compensation capacitor, the logic's
early read, and the comparator's inputs swapped at the top, which moves the model rows to 43-50 %). `make test` also
ran the Tcl tests (368 passed), our own script of two kit rules on the core's GDS (LU.b 11.03 µm against 20 µm, no
wide-metal spacing violation; doc/layout.md) and Magic's full rule set on it (0 errors).

The core bench (`core`, extracted core at tail code 27 on the IP's own tank) in [CI]:

| corner | ratio high / low | A high / low (V) | f high / low (GHz) at CAP | R_diff high / low (Ω) |
|---|---|---|---|---|
| tt | 1.722 / 1.676 | 1.377 / 0.838 | 2.414 (4) / 2.430 (4) | 273 / 277 |
| slow | 1.654 / 1.546 | 1.323 / 0.773 | 2.443 (2) / 2.450 (2) | 281 / 283 |
| fast | 1.794 / 1.840 | 1.435 / 0.920 | 2.438 (5) / 2.427 (6) | 281 / 278 |

Offset rows: σ of 30 fixed seeds at tt, mean threshold 831.3 mV (high) and 513.9 mV (low) from the samples' logs.

### The behavioural model

`model/timbrel_gm.va` is the pair and tail DAC as a tanh negative-resistance cell across the tank,
I(LP, LN) = gpar·v + cpar·dv/dt − s_en·imax·tanh(gm·v / imax) with gm = gm0 + gm_lsb·CODE and
imax = imax0 + imax_lsb·CODE, the code read from the search logic's CODE pins and s_en a 5 ns lag of EN;
`model/timbrel_thr.va` is the detector and comparator as a threshold on a held peak of |V(LP, LN)| with an offset.
Both are continuous-time Verilog-A, compiled by OpenVAF at build time (`make model`, `--target_cpu generic`), and
tested against the describing function of the tanh cell on an ideal tank (tests/model.test).

The model bench (`benches/model.tcl`, bench `model`) takes every parameter at its corner from runs of the extracted
core with the other blocks as schematics, in the same run: the threshold per range from the offset deck at zero
mismatch (detector and comparator, the comparator read 60 ns after its clock); the bank code from an .ac at code 16,
corrected by the capacitance that a drive at the threshold amplitude measures at code 16; gpar and cpar from LP–LN
driven at the threshold amplitude with the tail off and on; gm(code) from an .ac at each code's balanced bias;
imax(code) from the same drive at codes 0, 8, 16, 24 and 31, as the tanh cell's fundamental equal to the circuit's,
through the two codes that bracket the tank's need. It then runs the model's calibration (tank, both cells, the
logic's Verilator build through d_cosim) and the transistors' calibration at the same CAP, and prints
`err_high_pct`, `err_low_pct`: |A_model − A_transistors| / A_transistors over DONE + 100 ns … + 300 ns.

Model against transistors in [CI] (model bench; thresholds from the schematic detector and comparator at zero
mismatch; transistors: extracted core):

| range | corner | CAP | model code / amplitude (V) | transistor code / amplitude (V) | err (%) | model t90 (ns) |
|---|---|---|---|---|---|---|
| high | tt | 4 | 5 / 0.821 | 6 / 0.812 | 1.08 | 31.1 |
| high | slow | 2 | 7 / 0.798 | 8 / 0.808 | 1.32 | 29.4 |
| high | fast | 6 | 3 / 0.799 | 5 / 0.828 | 3.48 | 32.8 |
| low | tt | 3 | 8 / 0.492 | 11 / 0.513 | 4.10 | 38.3 |
| low | slow | 2 | 13 / 0.507 | 15 / 0.523 | 3.09 | 33.9 |
| low | fast | 5 | 6 / 0.498 | 8 / 0.502 | 0.84 | 42.0 |

The model lands one to three codes below the transistors: near the calibration its amplitude per code is a few
percent above theirs, and both searches stop at the last code below the same threshold, so the calibrated amplitudes
differ by 0.8–4.1 %. The cause of the offset in code is not separated by runs (the model drives one amplitude and one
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

### Mismatch

`make mc` [MC] ran both cal benches at tt over seeds 1 to 8, before the integration change above, with the kit's mismatch models on every device of the
whole circuit (the core extracted), outside CI; doc/mc.md gives each sample, misses included.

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
in [CI] (its envelope.dat drawn by scripts/plot_cal.tcl). The dips at each code step are the tail's gate line
settling (doc/failures.md, tail settling; design target open).*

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

The benches drive each logic pin through 500 Ω with 200 ps edges; the cal benches add 100 fF on EN, RANGE, CLK and
each CAP pin, the wire of a logic line on the die.

## Key parameters

All figures from [CI] (extracted core in the cal benches) unless the source column says otherwise; doc/datasheet.md
gives every figure of the cal, model and offset benches at each corner with its source and run.

| parameter | slow | tt | fast | unit | source |
|---|---|---|---|---|---|
| supply VDD = VDDD | 1.08 | 1.2 | 1.32 | V | specification |
| temperature | −40 | 27 | 85 | °C | specification |
| oscillation frequency after calibration, high range | 2.416 | 2.441 | 2.441 | GHz | cal_high |
| oscillation frequency after calibration, low range | 2.449 | 2.428 | 2.427 | GHz | cal_low |
| cap code chosen by run A (nearest 2.44 GHz), high / low | 3 / 2 | 4 / 4 | 6 / 6 | — | cal_high, cal_low |
| amplitude after calibration, high / low | 0.827 / 0.523 | 0.812 / 0.527 | 0.828 / 0.528 | V | cal_high, cal_low |
| calibrated tail code, high / low | 10 / 15 | 6 / 13 | 5 / 10 | LSB | cal_high, cal_low |
| tail current after calibration, high / low | 3.60 / 2.30 | 3.53 / 2.46 | 3.71 / 2.58 | mA | cal_high, cal_low |
| efficiency η = A / (I_tail · R_diff), high / low | 0.85 / 0.81 | 0.83 / 0.77 | 0.80 / 0.74 | — | cal_high, cal_low |
| tank's differential resistance at the chosen code, R_diff, high range | 271 | 278 | 280 | Ω | cal_high |
| supply power after calibration, high / low (VDD + VDDD + VREF) | 4.51 / 3.05 | 5.05 / 3.71 | 5.97 / 4.41 | mW | cal_high, cal_low |
| phase-noise estimate at 1 MHz, high / low | −125.1 / −121.8 | −124.0 / −121.0 | −123.6 / −120.4 | dBc/Hz | cal_high, cal_low (Leeson, .noise) |
| search time, EN to DONE | 1.63 | 1.63 | 1.63 | µs | cal_high (done_ns − 20 ns) |
| tail reference IREF, high / low (ratio) | 32.4 / 16.3 (0.505) | 35.5 / 18.0 (0.506) | 39.2 / 20.8 (0.530) | µA | tailref, schematic |
| pair (per side: two quarters of an ABBA quad, 10 devices of 2 × 10 / 0.45 µm each) | | W/L 400 / 0.45 | | µm | xschem/pair.sch, layout/core.tcl |
| local rails VDDL / VDDDL | 0.99 / 0.89 | 1.10 / 0.98 | 1.21 / 1.08 | V | 0.92 VDD / 0.82 VDDD, unloaded |
| core area | | 314.54 × 232.01 = 72 976 | | µm × µm = µm² | layout/core.tcl (drawn) |

![The drawn core](doc/core_layout.png)

*The drawn core, 314.54 × 232.01 µm, from build/gds/core.gds as layout/core.tcl draws it: `make layout-png`
(KLayout, kit layer colours). Top: Cc arrays beside the pair's ABBA quad, the gate bias between the Rb above it;
middle: the TAIL bus with Ctail at both ends and the DAC row; bottom: the tail row and the resistor rows. Placement
and the extracted figures: doc/layout.md.*

## Views

| view | state |
|---|---|
| schematic (xschem leaves: pair, gbias, tailref, tail, capbank, detector, comparator, vddl, vddlc, vdddl, dbuf) | built |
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

Outside CI: `make -j2 crossings` (doc/crossings.md, about 45 minutes), `make mc MC_JOBS=9` (doc/mc.md, more than an
hour: cal_low's samples repeat run B at reltol 1e-4),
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

Bench times, minutes, from the benches' own logs (`NAME.tcl: RUN took N s`), one ngspice thread a run:

| bench | alone (about one run a core) | in [CI] tt / slow / fast | budget |
|---|---|---|---|
| cal_high | 13.6 at tt (run A 3.6, run B 9.1, run C 0.9), before run B was cut to 1.96 µs and run C to 250 ns | 19.0 / 20.0 / 18.0 | 8 CPU-minutes |
| cal_low | — | 16.4 / 19.0 / 17.3 | 8 CPU-minutes |
| model | 18.6 / 20.5 / 18.0 (`make model-runs`, three at once): each transistor calibration 6.7–8.2, the parameter runs about 1.5 a range | 22.1 / 21.5 / 18.7 | 12 CPU-minutes |
| offset, a sample | — | 0.23–0.33 a sample (14–20 s from each sample's deck and log file times), 30 samples at tt | 0.3 |

"Alone" is a run with at most one run a core on the machine's 8 cores: `signoff sim ... cal_high --corner tt`, and
`make model-runs` with the crossings' run B decks beside them. [CI] ran its three configurations at once, timbrel's
with seven runs at a time, and the model sweeps (`make sweeps`, eight runs at the lowest priority) beside it, so its
figures are wall times with more runs than cores. The cal benches are at about 1.7 times their budget and the model
bench at about 1.6 times its budget: run B, 1.96 µs of the whole circuit with the logic, the core extracted, is still
7–9 minutes of each. **CI's wall time: 4 659 s (78 minutes)** for `make test` in [CI], beside the sweeps; on an idle machine the sign-off benches
alone are about 205 CPU-minutes (six cal benches, three model benches, the model fault's three model benches, 30
offset samples), about 29 minutes on seven cores after about 5 minutes of build, tests and DRC, so CI's 30-minute
aim is not met there either.

## Files

`xschem/` leaf schematics, `spice/` hand SPICE above them, `layout/` the core's Magic script, `rtl/` the search
logic, `model/` the Verilog-A model, `benches/` the benches (decks, the Tcl command benches `cal.tcl`, `model.tcl` and `core.tcl`, the block benches) and their
includes, `scripts/` the measurement code, the netlister, the layout helpers and the kit-rule script (Tcl; the
layout picture is a KLayout script), `tests/` tcltest tests, their cases and the planted faults, `flow/` the stock
flow's script and constraints, `signoff/` the configurations, the locked limits and the pending list, `doc/` the
review table (`design_review.rst`), the design failures (`failures.md`), the drawn core (`layout.md`), the crossings
(`crossings.md`), the mismatch samples (`mc.md`), the model sweeps (`sweeps.md`), the datasheet (`datasheet.md`) and the plots.
