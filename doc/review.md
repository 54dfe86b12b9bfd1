# Timbrel review table

Each known risk of the design, with the row, bench or run that shows it handled, and its state. R1–R14 are the
findings of the plan review (by reading, before any circuit); S1–S3 are cases from a second reading of the plan and
the specification. States: **shown** (the named run was made and shows it handled), **built, not yet shown** (the
fix is in the circuit or logic, the run that shows it is not made or not at every corner), **open** (not handled),
**not built** (the part does not exist yet; the rule is in its description and the item is in `signoff/pending`).
Figures come from the schematic (no layout exists yet) at tt unless a corner is named; the runs are those named in
the README's results.

| # | risk | fix in the design | shown by | state |
|---|---|---|---|---|
| R1 | Low range runs out of code at slow | `tailref`: OTA forces a VREF tap across rppd; RANGE picks a tap of half the voltage; 17-LSB pedestal | `fullscale_high`, `fullscale_low` at every corner; `tailref_high`, `tailref_low` | **open**: `fullscale_high` met at every corner (6 / 10 / 16 fast / tt / slow); `fullscale_low` 31 at slow (tail node at 0.22 V there); `tailref_*` met (PM ≥ 86°) |
| R2 | The 1 mV imbalance decays before the pair has gain | kick 2.1 fC 20 ns after EN (benches/include/kick.spice); bias on while EN is low; CODE holds 16 while EN is low | `startup_high`, `startup_low`; run B's envelope plot | **open**: `startup_*` met at tt and fast (31–43 ns), missed at slow (290 / 360 ns); the envelope plot (doc/cal_high_tt.png) shows the kick start at tt |
| R3 | lv stress at fast | every switching lv circuit on VDDL (`vddl`, 0.92·VDD); pins through `dbuf`; the bench names the device that sets `vmax_lv_v` | `stress_lv_high`, `stress_lv_low` at fast | **shown** on the schematic: `vmax_lv_v` 1.299 V high, 1.298 V low at fast, set by the comparator's latch NMOS on VDDL (run [CI] of the README) |
| R4 | RANGE changed while EN is high leaves a stale code with DONE high | RANGE and CAP synchronised; any change while EN is high restarts the search | logic bench (tests/logic/tb_timbrel_cal.sv: RANGE and CAP toggled mid-search and after DONE), row `logic_bench` | **shown**: `logic_bench` 0 failures (1260 checks) |
| R5 | Calibrating before choosing CAP | run A sweeps CAP at code 16 and keeps the nearest; run B sets CAP before EN | `freq_high`, `freq_low`, `squegging_high`, `squegging_low` | **open**: CAP set before EN in every cal run; `freq_high` met at every corner, `freq_low` 6.2 % at slow; run A now counts only slots that oscillate |
| R6 | NAND SR latch after a PMOS StrongARM | NOR latch; reset while CLK is high; CMP = 1 when PK > REF; settled ≥ 45 ns before the sampling edge | comparator block bench (`comparator_dec`: polarity, setup margin); `function_tt` | **shown** at tt: comparator_dec (CMP = 1 above threshold, decision 3.2 ns, settled 46.6 ns before the sampling edge); `function_tt` met |
| R7 | Detector matching against the tank budget | followers and replica 150 µm² each; coupling caps ≥ 9 × input C | `offset_high`, `offset_low`; `freq_high`, `freq_low` | **shown** at tt: `offset_high` σ 3.05 mV, `offset_low` σ 3.79 mV (30 seeds); detector input 0.279 pF, 0.095 mS per node (detector_pk) |
| R8 | Replica cancellation holds in one range only | RANGE scales the replica sink; taps at V0 + k_d·A_th/2 | `amp_high`, `amp_low` at every corner; the offset bench's mean threshold | **shown** on the schematic for `amp_high` and `amp_low` at every corner (0.814–0.826 V, 0.455–0.524 V); the low range reaches 0.455 V at slow only at full scale |
| R9 | Power would include the bench's load | the buffer-input loads have their own 1.2 V source; `power_mw` sums VDD, VDDD and VREF | `power_high` | **shown**: `power_high` 6.44 mW at tt with the buffer loads on their own source |
| R10 | The bench's buffer-model device breaks the lv stress row at fast | its drain rail is a bench source of its own; `vmax_lv_v` covers the IP's devices only | `stress_lv_high` at fast | **shown**: the buffer-model device is not in `vmax_lv_v` (its drain rail is a bench source); `stress_lv_*` met at fast |
| R11 | CI would take 40–50 minutes | CPU-minute budget per bench, measured and recorded; offset by a DC search | bench times and CI wall time in the README | **open**: each cal bench takes 14–16 CPU-minutes a corner against 8; CI wall time in the README |
| R12 | The ODE row flips with a narrow reading of "core power" | P is the VDD source's power at the calibrated code; F from device noise current densities into a noiseless sense resistor | `ode_high`, `ode_low` with the densities printed | **shown**: `ode_high` −14.9 dB, `ode_low` −16.4 dB at tt, with S_i, R_diff and F printed |
| R13 | Pair size, tank budget and η disagreed | pair W 400 µm at L 0.45 µm (≈ 1.0 pF per node), Rb·Cc ≤ 100 ns | `fullscale_low` at slow, `power_high`, `startup_low` at slow | **open**: `power_high` met (6.25 mW at tt); `fullscale_low` and `startup_low` missed at slow |
| R14 | The model row's 8 % is spent by the window's own terms | the model bench takes its threshold from a zero-mismatch detector run; threshold +3.3 % / +2.6 % above target | `model_high`, `model_low`; `amp_high`, `amp_low` | **not built**: no model yet (`signoff/pending`) |
| S1 | The search can miss an enable (no reset; stopped CLK), leaving DONE high with a stale code | EN low clears the search asynchronously (CODE 16, DONE 0, synchronisers cleared); only its release is synchronised | logic bench: enable after CLK stopped with stale flops, EN-low pulses of 2 ns and 25 ns between edges, EN low with CLK stopped after DONE; reset test in Icarus | **shown**: `logic_bench` and `logic_reset` met with these scenarios in the bench |
| S2 | Signed frequency and model errors pass their rows however negative they are | `freq_err_pct` is the magnitude of the error (scripts/measure.tcl `meas::freq_err_pct`); the model's `err_*_pct` is defined as a magnitude too | tests/measure.test `ferr-sign` (−4.1 % and +4.1 % both read 4.098) | **shown** for `freq_err_pct` (test `ferr-sign`); the model's `err_*_pct` is **not built** (the rule is in the pending row) |
| S3 | The search logic's lv cells at 1.32 V, unseen by the stress rows | the logic runs from its own local rail VDDDL (`vdddl` on VDDD, ≈ 0.82·VDDD: the kit flop's stack nodes swing 0.17–0.19 V beyond its rails); its inputs come from `dbuf`s; representative kit cells (reset flop, inverter, buffer) switch on VDDDL in run B and are in `vmax_lv_v` | `stress_lv_high`, `stress_lv_low` at fast | **shown** on the schematic: the logic's cells at 0.82·VDDD; `vmax_lv_v` at fast 1.299 V (was 1.383 V on 0.92·VDDD, set by the flop's stack node) |
