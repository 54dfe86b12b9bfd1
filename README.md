# Timbrel: 2.44 GHz Class-C LC oscillator core with amplitude calibration (IHP SG13G2)

Timbrel is the oscillator core of the synthesizer of a low-power 2.4 GHz IoT radio: a Class-C cross-coupled hv pair
on an off-core 2 nH tank, with a 3-bit cap bank for coarse frequency. A start-up search (a 5-bit SAR in logic, a
replica-cancelled peak detector and a clocked comparator) sets the tail current so that the differential peak
amplitude is 0.8 V (RANGE = 1) or 0.5 V (RANGE = 0), within 7 mW at typical.

**State: first cut, schematic only.** Every analog block is transistors on the kit, the search logic runs in the
whole-circuit transient, and the main function is met at typical (`function_tt`). The corners are not closed, the
core is not drawn, and the behavioural model is not built: what misses or is missing stands in `signoff/pending`.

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
                 tail DAC: lv mirror, pedestal + 5 binary bits <--- IREF <-- tailref (OTA V-to-I; RANGE halves)
                          |
                         VSS     core = pair + Ctail + gbias + tail DAC       VDDL = 0.92 VDD (vddl), analog lv rail
                                                                              VDDDL = 0.82 VDDD (vdddl), logic rail
```

## Results

Every figure below is from the **schematic** (xschem leaves netlisted by the build, hand SPICE above them, the search
logic as its Verilator build in d_cosim); no layout or extraction exists yet, and the model is not built. All come
from one run, **[CI]**: `.ci/run` on a clean clone of commit df03b2f, whose circuit and benches stand unchanged
(2026-12-25, `make test`, i.e. `signoff run signoff/timbrel.toml` at tt, slow and fast, 1001 s of wall time). The
plot comes from `make cal` on the same circuit. `signoff/pending` lists what the run does not meet.

| row | limit | tt | slow | fast | source | run | state |
|---|---|---|---|---|---|---|---|
| `function_tt` | 0.72–0.88 V (tt only) | 0.826 | — | — | schematic | [CI] | met |
| `fullscale_high` | ≤ 27 LSB | 10 | 16 | 6 | schematic | [CI] | met |
| `fullscale_low` | ≤ 27 LSB | 17 | **31** | 12 | schematic | [CI] | missed at slow |
| `amp_high` | 0.72–0.88 V | 0.826 | 0.825 | 0.814 | schematic | [CI] | met |
| `amp_low` | 0.44–0.56 V | 0.524 | 0.455 | 0.506 | schematic | [CI] | met |
| `offset_high` | σ ≤ 5 mV (30 seeds, tt) | 3.05 | — | — | schematic | [CI] | met |
| `offset_low` | σ ≤ 5 mV (30 seeds, tt) | 3.79 | — | — | schematic | [CI] | met |
| `startup_high` | ≤ 150 ns | 31.5 | **290.0** | 31.7 | schematic | [CI] | missed at slow |
| `startup_low` | ≤ 150 ns | 43.4 | **359.8** | 42.1 | schematic | [CI] | missed at slow |
| `freq_high` | ≤ 2 % | 0.75 | 1.83 | 0.66 | schematic | [CI] | met |
| `freq_low` | ≤ 2 % | 0.21 | **6.22** | 0.13 | schematic | [CI] | missed at slow |
| `power_high` | ≤ 7 mW (tt only) | 6.25 | (5.52) | (7.10) | schematic | [CI] | met |
| `stress_hv_high` | ≤ 3.3 V | 1.699 | 1.575 | 1.894 | schematic | [CI] | met |
| `stress_hv_low` | ≤ 3.3 V | 1.529 | 1.308 | 1.621 | schematic | [CI] | met |
| `stress_lv_high` | ≤ 1.32 V | 1.222 | 1.164 | 1.299 | schematic | [CI] | met |
| `stress_lv_low` | ≤ 1.32 V | 1.224 | 1.163 | 1.298 | schematic | [CI] | met |
| `triode_high` | ≥ 0.5 | 1.21 | 1.40 | 1.08 | schematic | [CI] | met |
| `triode_low` | ≥ 0.5 | 2.27 | 3.19 | 1.95 | schematic | [CI] | met |
| `squegging_high` | ≤ 5 % | 0.40 | 1.99 | 0.50 | schematic | [CI] | met |
| `squegging_low` | ≤ 5 % | 0.54 | 4.06 | 0.63 | schematic | [CI] | met |
| `tailref_high` | ≥ 60° | 87.5 | 90.1 | 86.5 | schematic | [CI] | met |
| `tailref_low` | ≥ 60° | 87.7 | 88.2 | 90.5 | schematic | [CI] | met |
| `pn_high (stretch, estimate)` | ≤ −118 dBc/Hz | −122.1 | −123.1 | −121.3 | schematic | [CI] | met |
| `pn_low (stretch, estimate)` | ≤ −113 dBc/Hz | −118.9 | −119.0 | −118.1 | schematic | [CI] | met |
| `ode_high` | ≤ 0 dB | −14.9 | −14.5 | −15.4 | schematic | [CI] | met |
| `ode_low` | ≤ 0 dB | −16.4 | −17.6 | −17.2 | schematic | [CI] | met |
| `model_high, model_low` | ≤ 8 % | — | — | — | — | — | not built |
| `logic_bench` | 0 failures | 0 | — | — | logic (Icarus) | [CI], no corners | met |
| `logic_reset` | 0 unknown | 0 | — | — | logic (Icarus) | [CI], no corners | met |
| `flow_routed` | 0 violations | 0 | — | — | logic (stock flow) | [CI], the flow's corners | met |
| `flow_setup` | ≥ 0 ns (worst of slow, fast) | 43.0 | — | — | logic (stock flow) | [CI], the flow's corners | met |
| `flow_hold` | ≥ 0 ns (worst of slow, fast) | 0.339 | — | — | logic (stock flow) | [CI], the flow's corners | met |

Each row's figure in the unit of its limit. Power is a row at tt only; the bracketed corner values are printed for
information. The misses at slow are open and stand in `signoff/pending`.

Offset rows: 30 fixed seeds at tt (σ; mean threshold 831.6 mV high, 513.8 mV low, from the samples' logs) [CI].
Stretch rows (phase noise) gate nothing; the phase noise is a Leeson estimate from .noise device densities at the
balanced bias (ngspice has no periodic noise analysis), and says so.

![High-range calibration at typical: envelope and tail code](doc/cal_high_tt.png)

*Envelope (cycle peaks of LP − LN) and tail code during the high-range search at tt, schematic: `make cal` (cal_high,
tt; the same figures as [CI]'s cal_high at tt).*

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
| CMP | out | 0..VDDL | comparator decision (1 = amplitude above threshold), observation only |

## Key parameters (schematic)

| parameter | slow | tt | fast | unit | source |
|---|---|---|---|---|---|
| supply VDD = VDDD | 1.08 | 1.2 | 1.32 | V | specification |
| temperature | −40 | 27 | 85 | °C | specification |
| oscillation frequency at the chosen cap code, high range | 2.395 | 2.422 | 2.456 | GHz | cal_high [CI] |
| cap-bank span, codes 0..7 at tail code 16, high range | — | 2.549 … 2.272 | 2.604 … 2.348 | GHz | cal_high run A [CI] |
| amplitude after calibration, high / low | 0.825 / 0.455 | 0.826 / 0.524 | 0.814 / 0.506 | V | cal_high, cal_low |
| calibrated tail code, high / low | 16 / 31 | 10 / 17 | 6 / 12 | LSB | cal_high, cal_low |
| supply power after calibration, high / low (VDD + VDDD + VREF) | 5.52 / 3.97 | 6.25 / 4.38 | 7.10 / 5.22 | mW | cal_high, cal_low |
| VDD current after calibration, high range (tail, bias, rails, detector) | 4.98 | 5.06 | 5.20 | mA | cal_high (power_vdd_mw / VDD) |
| phase-noise estimate at 1 MHz, high / low | −123.1 / −119.0 | −122.1 / −118.9 | −121.3 / −118.1 | dBc/Hz | cal_high, cal_low (Leeson, .noise) |
| search time, EN to DONE | 1.63 | 1.63 | 1.63 | µs | cal_high (done_ns − 20 ns) |
| tail reference IREF, high / low | 40.5 / 20.7 | 44.9 / 23.2 | 50.1 / 26.5 | µA | tailref [CI] |
| pair (per side, two halves of an ABBA quad) | | W/L 400 / 0.45 | | µm | xschem/pair.sch |
| local rails VDDL / VDDDL | 0.99 / 0.89 | 1.10 / 0.98 | 1.21 / 1.08 | V | 0.92 VDD / 0.82 VDDD, unloaded |
| area | | not drawn | | | |

## Views

| view | state |
|---|---|
| schematic (xschem leaves: pair, gbias, tailref, tail, capbank, detector, comparator, vddl, vdddl, dbuf) | first cut |
| hand SPICE above them (spice/core.spice, spice/timbrel.spice) | first cut |
| schematic simulation, tt / slow / fast | run; every built row met at tt and fast, four missed at slow (`signoff/pending`) |
| layout (Magic Tcl, core) | not drawn |
| DRC, LVS, extraction, extracted simulation | not run (no layout) |
| behavioural model (Verilog-A, OpenVAF) | not built |
| logic `timbrel_cal` (SystemVerilog), self-checking bench, reset test | built, passing |
| logic in the analog transient (Verilator build in d_cosim) | built |
| stock OpenROAD flow of the logic | run, no violation, slack positive at slow and fast |

## Commands

    make cal     # the high-range calibration at typical (cal_high, tt) and doc/cal_high_tt.png
    make test    # the Tcl tests of the measurement code, then `signoff run` on each configuration in signoff/

Needed tools: `signoff` (the project's sign-off; `signoff help`), ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts ($FLOW_HOME), tclsh with tcllib, gnuplot.
`.ci/run` installs the Debian packages and runs `make test`. The last line of `signoff run` is the verdict: only
**SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

## Run time

Measured in [CI] on this machine, one ngspice thread a run: each run's wall time, taken as its CPU time.

| bench | CPU-minutes at tt | budget | note |
|---|---|---|---|
| cal_high | 16.3 | 8 | run A 1.8, run B 12.8, run C 1.7, noise and V_T < 0.1 |
| cal_low | 13.9 | 8 | run A 1.7, run B 10.4, run C 1.8; at slow run A runs twice (code 16, then 31) |
| offset | 6.5 (30 samples, 0.22 each) | 9 (0.3 a sample) | |
| tailref | < 0.1 | — | |
| logic, flow | < 0.1, 1.7 | — | no corners |

The cal benches are twice over their budget: run B (2.1 µs of the whole circuit with the logic) dominates; see
`doc/failures.md`. CI's wall time on 8 cores: 1001 s (16.7 minutes) for `make test` in [CI], of which the spec
check took 984 s; `.ci/run` prints it as "CI wall time".

## Files

`xschem/` leaf schematics, `spice/` hand SPICE above them, `rtl/` the search logic, `benches/` the benches (decks
and the Tcl command bench `cal.tcl`) and their includes, `scripts/` the measurement code (Tcl) and the netlister,
`tests/` tcltest tests, their cases and the planted faults, `flow/` the stock flow's script and constraints,
`signoff/` the configuration, the locked limits and the pending list, `doc/` the review table (`review.md`) and
the design failures (`failures.md`).
