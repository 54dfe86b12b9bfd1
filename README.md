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
logic as its Verilator build in d_cosim); no layout or extraction exists yet, and the model is not built. Runs:

- **[F]** `signoff run signoff/timbrel.toml`, 2026-12-25, every bench at tt, slow and fast, with the logic on 0.92 VDDD
  and run A without its oscillation check (the circuit and bench as they stood before the two fixes below).
- **[Sf]** `signoff sim signoff/timbrel.toml cal_high --corner fast` and `... cal_low --corner fast`, after the logic
  rail moved to 0.82 VDDD (`vdddl`).
- **[Ss]** `signoff sim signoff/timbrel.toml cal_low --corner slow`, with run A's oscillation check.
- **[C]** `make cal`: cal_high at tt on the final circuit (the plot below).

CI's own run (`make test`) prints the current table; `signoff/pending` lists what it does not meet.

| row | limit | tt | slow | fast | source | runs | state |
|---|---|---|---|---|---|---|---|
| `function_tt` | 0.72–0.88 V (tt only) | 0.826 | — | — | schematic | [C] | met |
| `fullscale_high` | ≤ 27 LSB | 10 | 16 | 6 | schematic | [C] [F] [Sf] | met |
| `fullscale_low` | ≤ 27 LSB | 17 | **31** | 12 | schematic | [F] [Ss] [Sf] | missed at slow |
| `amp_high` | 0.72–0.88 V | 0.826 | 0.825 | 0.814 | schematic | [C] [F] [Sf] | met |
| `amp_low` | 0.44–0.56 V | 0.524 | 0.455 | 0.506 | schematic | [F] [Ss] [Sf] | met |
| `offset_high` | σ ≤ 5 mV (30 seeds, tt) | 3.05 | — | — | schematic | [F] | met |
| `offset_low` | σ ≤ 5 mV (30 seeds, tt) | 3.79 | — | — | schematic | [F] | met |
| `startup_high` | ≤ 150 ns | 31.5 | **290.0** | 31.7 | schematic | [C] [F] [Sf] | missed at slow |
| `startup_low` | ≤ 150 ns | 43.4 | **359.8** | 42.1 | schematic | [F] [Ss] [Sf] | missed at slow |
| `freq_high` | ≤ 2 % | 0.75 | 1.83 | 0.66 | schematic | [C] [F] [Sf] | met |
| `freq_low` | ≤ 2 % | 0.21 | **6.22** | 0.13 | schematic | [F] [Ss] [Sf] | missed at slow |
| `power_high` | ≤ 7 mW (tt only) | 6.25 | (5.66) | (7.10) | schematic | [C] [F] [Sf] | met |
| `stress_hv_high` | ≤ 3.3 V | 1.699 | 1.575 | 1.894 | schematic | [C] [F] [Sf] | met |
| `stress_hv_low` | ≤ 3.3 V | 1.529 | 1.308 | 1.621 | schematic | [F] [Ss] [Sf] | met |
| `stress_lv_high` | ≤ 1.32 V | 1.222 | 1.208 ¹ | 1.299 | schematic | [C] [F] [Sf] | met |
| `stress_lv_low` | ≤ 1.32 V | 1.305 ¹ | 1.163 | 1.298 | schematic | [F] [Ss] [Sf] | met |
| `triode_high` | ≥ 0.5 | 1.21 | 1.40 | 1.08 | schematic | [C] [F] [Sf] | met |
| `triode_low` | ≥ 0.5 | 2.27 | 3.19 | 1.95 | schematic | [F] [Ss] [Sf] | met |
| `squegging_high` | ≤ 5 % | 0.40 | 1.99 | 0.50 | schematic | [C] [F] [Sf] | met |
| `squegging_low` | ≤ 5 % | 0.55 | 4.06 | 0.63 | schematic | [F] [Ss] [Sf] | met |
| `tailref_high` | ≥ 60° | 87.5 | 90.1 | 86.5 | schematic | [F] | met |
| `tailref_low` | ≥ 60° | 87.7 | 88.2 | 90.5 | schematic | [F] | met |
| `pn_high (stretch, estimate)` | ≤ −118 dBc/Hz | −122.1 | −123.1 | −121.3 | schematic | [C] [F] [Sf] | met |
| `pn_low (stretch, estimate)` | ≤ −113 dBc/Hz | −118.9 | −119.0 | −118.1 | schematic | [F] [Ss] [Sf] | met |
| `ode_high` | ≤ 0 dB | −14.9 | −14.5 | −15.4 | schematic | [C] [F] [Sf] | met |
| `ode_low` | ≤ 0 dB | −16.4 | −17.6 | −17.2 | schematic | [F] [Ss] [Sf] | met |
| `model_high, model_low` | ≤ 8 % | — | — | — | — | — | not built |
| `logic_bench` | 0 failures | 0 | — | — | logic / flow | [F] (no corners) | met |
| `logic_reset` | 0 unknown | 0 | — | — | logic / flow | [F] (no corners) | met |
| `flow_routed` | 0 violations | 0 | — | — | logic / flow | [F] (flow's own corners) | met |
| `flow_setup` | ≥ 0 ns | 43.0 | — | — | logic / flow | [F] (worst of slow, fast) | met |
| `flow_hold` | ≥ 0 ns | 0.339 | — | — | logic / flow | [F] (worst of slow, fast) | met |

Each row's figure, its unit as in the limit. Runs are listed tt, slow, fast. Power is a row at tt only; the bracketed
corner values are printed for information. ¹ On the logic rail of 0.92 VDDD (run [F]), before `vdddl`; the other
corners of those rows were re-run on 0.82 VDDD. Misses at slow are open and stand in `signoff/pending`.

Offset rows: 30 fixed seeds at tt (σ; mean threshold 831.6 mV high, 513.8 mV low) [F]. Stretch rows (phase noise)
gate nothing; the phase noise is a Leeson estimate from .noise device densities at the balanced bias (ngspice has no
periodic noise analysis), and says so.

![High-range calibration at typical: envelope and tail code](docs/cal_high_tt.png)

*Envelope (cycle peaks of LP − LN) and tail code during the high-range search at tt, schematic, run [C].*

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
| oscillation frequency at the chosen cap code, high range | 2.395 | 2.422 | 2.456 | GHz | cal_high [F] [C] [Sf] |
| cap-bank span, codes 0..7 at tail code 16, high range | — | 2.549 … 2.272 | 2.604 … 2.348 | GHz | cal_high run A [C] [Sf] |
| amplitude after calibration, high / low | 0.825 / 0.455 | 0.826 / 0.524 | 0.814 / 0.506 | V | cal_high, cal_low |
| calibrated tail code, high / low | 16 / 31 | 10 / 17 | 6 / 12 | LSB | cal_high, cal_low |
| supply power after calibration, high / low (VDD + VDDD + VREF) | 5.66 / 3.97 | 6.25 / 4.57 ² | 7.10 / 5.22 | mW | cal_high, cal_low |
| VDD current after calibration, high range (tail, bias, rails, detector) | 4.98 | 5.06 | 5.20 | mA | cal_high (power_vdd_mw / VDD) |
| phase-noise estimate at 1 MHz, high / low | −123.1 / −119.0 | −122.1 / −118.9 | −121.3 / −118.1 | dBc/Hz | cal_high, cal_low (Leeson, .noise) |
| search time, EN to DONE | 1.63 | 1.63 | 1.63 | µs | cal_high (done_ns − 20 ns) |
| tail reference IREF, high / low | 40.5 / 20.7 | 44.9 / 23.2 | 50.1 / 26.5 | µA | tailref [F] |
| pair (per side, two halves of an ABBA quad) | | W/L 400 / 0.45 | | µm | xschem/pair.sch |
| local rails VDDL / VDDDL | 0.99 / 0.89 | 1.10 / 0.98 | 1.21 / 1.08 | V | 0.92 VDD / 0.82 VDDD, unloaded |
| area | | not drawn | | | |

² Low range at tt on the 0.92 VDDD logic rail [F] (0.17 mW more VDDD standing current than now).

## Views

| view | state |
|---|---|
| schematic (xschem leaves: pair, gbias, tailref, tail, capbank, detector, comparator, vddl, vdddl, dbuf) | first cut |
| hand SPICE above them (spice/core.spice, spice/timbrel.spice) | first cut |
| schematic simulation, tt / slow / fast | run; tt met, slow and fast partly (see `signoff/pending`) |
| layout (Magic Tcl, core) | not drawn |
| DRC, LVS, extraction, extracted simulation | not run (no layout) |
| behavioural model (Verilog-A, OpenVAF) | not built |
| logic `timbrel_cal` (SystemVerilog), self-checking bench, reset test | built, passing |
| logic in the analog transient (Verilator build in d_cosim) | built |
| stock OpenROAD flow of the logic | run, no violation, slack positive at slow and fast |

## Commands

    make cal     # the high-range calibration at typical (cal_high, tt) and docs/cal_high_tt.png
    make test    # the Tcl tests of the measurement code, then `signoff run` on each configuration in signoff/

Needed tools: `signoff` (the project's sign-off; `signoff help`), ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts ($FLOW_HOME), tclsh with tcllib, gnuplot.
`.ci/run` installs the Debian packages and runs `make test`. The last line of `signoff run` is the verdict: only
**SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

## Run time

Measured on this machine, one ngspice thread a run; a cal bench corner's CPU time is its wall time (one thread).

| bench | CPU-minutes at tt | budget | note |
|---|---|---|---|
| cal_high | 16.0 | 8 | run A 2.0, run B 12.5, run C 1.4, noise and V_T < 0.1 [F]; 15.7 in [C] |
| cal_low | 13.7 | 8 | run A 1.8, run B 10.4, run C 1.4 [F]; at slow run A runs twice (code 16, then 31) |
| offset | 8.0 (30 samples, 0.27 each) | 9 (0.3 a sample) | [F] |
| tailref | < 0.1 | — | [F] |
| logic, flow | < 0.1, 1.7 | — | no corners [F] |

The cal benches are twice over their budget: run B (2.1 µs of the whole circuit with the logic) dominates; see
`docs/failures.md`. Wall time on 8 cores: the whole `signoff run` [F] took 18 minutes (its spec check 16); `.ci/run` prints its own
("CI wall time"); on this commit it is not yet recorded here.

## Files

`xschem/` leaf schematics, `spice/` hand SPICE above them, `rtl/` the search logic, `benches/` the benches (decks
and the Tcl command bench `cal.tcl`) and their includes, `scripts/` the measurement code (Tcl) and the netlister,
`tests/` tcltest tests, their cases and the planted faults, `flow/` the stock flow's script and constraints,
`signoff/` the configuration, the locked limits and the pending list, `docs/` the review table (`review.md`) and
the design failures (`failures.md`).
