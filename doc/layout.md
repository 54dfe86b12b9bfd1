# The drawn core

The core (`core`, spice/core.spice: pair with Cc, Rb and Ctail, gbias, the tail DAC with its replica loop, line
driver and EN-rise pull-up) is drawn by one Magic Tcl script, `layout/core.tcl`, from the kit's device generators
(libs.tech/magic), and wired by hand. `make layout` writes build/gds/core.gds and the LVS netlist
build/netlist/core_lvs.spice; `signoff/core.toml` signs it off.

![The drawn core](core_layout.png)

*The drawn core, 314.54 x 286.40 um (90 084 um²), from build/gds/core.gds as layout/core.tcl draws it (commit
a93b285): `make layout-png` (scripts/layout_png.py, KLayout, kit layer colours). Top: CC2 and CC1 (3 x 3 units
each) beside the pair quad, the gate bias between the Rb above the quad. Middle: the TAIL bus with Ctail (2 x 2 units)
at both ends, the DAC row under it, the tail row (switches, driver, amplifier, pull-up, the park line's diode and
source) under the DAC row, and under that the interlock row (one break-before-make interlock a bit). Bottom: the
tail's resistor rows, then CF2, CN and CF.*

## Placement and what each answers

| part | placement | concern |
|---|---|---|
| pair | one row A B B A (M1A M2A M2B M1B), each quarter 10 separate devices of two 10/0.45 um fingers on a 2.6 um pitch, a two-finger dummy at each end | common centroid: a gradient along the row cancels between M1 and M2; the dummies give the outer devices the inner ones' neighbours |
| pair devices | each device its own gate bar and contact (the kit's hv model puts rgo = 35 ohm in every device), drain in the middle column shared by its two fingers, gate contact on the outer column away from the quad's centre | the gate loss of xschem/pair.sch; least drain area on LP/LN; mirror images about x = 0 |
| LP, LN | drains north to one collector per quarter; the A collectors joined by a metal4 bridge; metal5 exits at x = -/+6 um, TopMetal2 to CC2/CC1 | mirror-image exits, equal length, 3-4 um wide |
| pair gates | each gate rail over the whole quad; G1 leaves east to CC1, G2 west to CC2 | both nets' gates fed alike |
| Cc, Rb | CC2 (LP top, G2) west, CC1 (LN top, G1) east of the quad, 3 x 3 units each, top plates joined on TopMetal2, bottom plates one metal5 piece; Rb vertical between each array and the quad, both at the same height | shortest gate loops, mirror images; VB reaches both Rb alike |
| Ctail | 2 x 2 units at each end of the TAIL bus, top plates by TopMetal2 onto the bus, bottom plates onto the VSS rail | the 2 f0 current of the tail node has the same short path to either half |
| DAC | one row of 51 units (4 x 2.5/0.5 um): each bit's units in mirror pairs about the centre unit (GB0), interleaved by weight; the pedestal fills the rest; a dummy at each end and a filler dummy paired with the pedestal's odd unit; the script fails if the row does not hold each weight | common centroid by weight; the pedestal's centroid moves by half a pitch at most |
| MR | one unit finger beside the row's west end, same orientation and gate length, drain up to IREF, gate to GM | the reference matched to the units (I_unit = 4 IREF) |
| gate line GE | a metal3 rail under the whole DAC row; the line diode M6 taps straight into it from the tail row | the short, stiff gate line the driver must hold |
| line driver | M6D / M6 / M6R / M6 / M6D (the replica diode at the centroid of the line diode, the dummy diode outside), M5 / M5R / M5 likewise, then MSAR, MSA, MSB | GE = V(GM) by scaling: the 12:1 pairs matched by centroid and neighbours |
| amplifier | MN1 beside MN2, MP3 beside MP4, MLS1 beside MLS2, same orientation; RLS1 and RLS2 in adjacent rows of 280 um between dummy rows | matched pairs side by side: the loop's offset |
| switches | the TGs' nmos (with each bit's pull-down, whose source is the park line GP) and pmos in the tail row's west end, the pmos in one NWell on VDDL; the NMOS gates from S*, the PMOS and pull-down gates from P* | each bit's switch near the links to its gate rail |
| interlocks | row C2 under the tail row: for each bit its inverter and the two cross-coupled NOR gates (S*, P*), nmos on a tie strip, pmos in one NWell on VDDL, gates from the D*B pin rails | break-before-make whatever the skew of D and DB: the interlock reads DB alone; each S pull-down (MNSAk) drawn 1/5 um (bit 4 1/3 um), so a leaving bit stays on until the arriving one has its gate charge |
| park line GP | its four-unit diode M6P and the source M5P (four single-finger cells) in the tail row beside the line driver; MGPD at the row's end | GP tracks a unit's V_GS at the replica's current, about 0.2 V below GE |
| gate bias | above the quad between the Rb: the replica MR (one pair finger as a diode) near the pair's centre, MSH/MSL in one NWell on VDD; the string R1, R2, R3 in rows between dummy rows, RF and RV; CV (2 x 2 units) beside them | the replica tracks the pair's local threshold; equal neighbours for the divider ratio |
| ties | substrate strips under the DAC row, under the quad, under each nmos group of the tail row, beside MR; n-tap strips inside each NWell | LU.b: every N+ area within 20 um of a tie |
| wiring | each terminal straight (metal2) to its net's metal3 rail in the band beside its row; a net with rails in several bands joined by one metal4 link; the script fails on two stubs of different nets closer than 0.21 um | no general router; a slip in a placement is a script error, not a short for LVS to find |
| wide metal | TAIL bus 4 um (metal2 + metal3), VSS rail 3 um (metal1), LP/LN 3-4 um | current and loss |

All sizes and counts are in the parameter block at the top of the script; the DAC row comes from the pedestal and
bit counts, the pair from the device count per quarter, the tail row from its table (TAILROW), the resistor rows from
TAILRES and GBRES.

The estimated wire loads CWP and CWN (xschem/pair.sch) and CWG (xschem/tail.sch) are wiring, not devices: they are not
drawn, and scripts/core_lvs.tcl drops them (`WIRE_LOADS` in the Makefile) from the LVS netlist, failing if one is not
found.

### The cap arrays

Magic allows a TopMetal1 plate at most 30 um wide without slots (Slt.c), and every cmim of the core was wider, so
each is an array of equal unit cmims in parallel (m = N in the schematics, with the reason beside the instance). Each
unit side is on the TopVia1 grid, 1.26 m + 1.54 um: Magic reads a plate's contacts back from the GDS as the via
array grown by 0.36 um, which covers the whole TopMetal1 plate only on that grid; off it, every edge of the plate
reads as unrelated TopMetal1 within 0.6 um of the MIM (MIM.e, the errors the first version had beside Ctail and CV).
The script checks both limits on every unit. Totals from the kit's cmim model (area and perimeter terms), an `.ac` at
1 MHz of each array against the single plate it replaces (tt, cap_typ):

| cap | was | now | kit model, was / now |
|---|---|---|---|
| CC1, CC2 | 65.8 um square | 9 x 17.92 x 26.74 um (3 x 3) | 6.505 / 6.501 pF (-0.06 %) |
| CT (Ctail) | 57.7 um square | 8 x 19.18 x 21.70 um (2 x 2 at each end) | 5.003 / 5.021 pF (+0.35 %) |
| CV | 36.5 um square | 4 x 15.40 x 21.70 um (2 x 2) | 2.004 / 2.017 pF (+0.64 %) |
| CF2 | 51.6 um square | 6 x 20.44 x 21.70 um (3 x 2) | 4.002 / 4.012 pF (+0.25 %) |
| CN | 25 um square | 2 x 12.88 x 24.22 um | 0.9415 / 0.9418 pF (+0.03 %) |
| CF | 8 um square | 2 x 4.06 x 7.84 um | 97.3 / 97.4 fF (+0.12 %) |

CN and CF were under 30 um but off the grid (MIM.e). The deck that was run (`ngspice -b`, PDK_ROOT and PDK set; one
current source into each cap, C = 1/(2 pi f |Z|); here with the lines of the other ten caps left out):

```
* cmim arrays on the TopVia1 grid against the single plates they replace
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
I1 0 a1 dc 0 ac 1
XC1 a1 0 cap_cmim w=65.8e-6 l=65.8e-6 m=1
I2 0 a2 dc 0 ac 1
XC2 a2 0 cap_cmim w=17.92e-6 l=26.74e-6 m=9
.control
ac lin 1 1e6 1e6
foreach n 1 2
  let c = 1e12/(2*3.14159265358979*1e6*mag(v(a$n)))
  print c
end
.endc
.end
```

### The kit's and Magic's traps met

- Magic writes rppd without EXTBlock (111/0), so the resistor is no device: the script writes the marks into a GDS
  cell of its own (scripts/gdswrite.tcl) and reads it back with `gds readonly true`. The marks are found by instance
  name, so every resistor instance has a name of its own (the tail's RF and the gate bias's RF once shared one: the
  gate bias's RF lost its mark and shorted VDD to REP).
- `findlabel` in a generator cell stops working once later generators have run, so each cell's labels are read right
  after it is made.
- The cmim generator stops at 30 um unless `wmax`/`lmax` are raised; the units here stay under it.
- A 0.3 um wide lv device (MIP) has contact metal under Metal1's minimum area (M1.d): the script pads it.
- Magic exits 0 after a script error, so `make layout` fails on an "Error" line or a missing "wrote" line in its log.
- Magic's extraction gives one device per finger: build/extracted/core.spice (`signoff extract signoff/core.toml
  core`) has the pair as 80 instances of one 10/0.45 um finger (40 on LP and G1, 40 on LN and G2), every one with
  1.9 um² of drain area on LP or LN (half of a shared middle diffusion) and 3.4 um² of source area on TAIL: the 40
  two-finger devices with shared drains, each drawn with its own gate contact. No extracted instance has more than
  one finger, so no 20-finger device brings the gate loss back; the extracted pair has the model's rgo in each of its
  80 fingers, half the rgo loss of the schematic's 40 devices of ng = 2.

## Figures (extracted layout)

From `make layout`, `signoff run signoff/core.toml -j 3` and `signoff extract signoff/core.toml core` (2026-12-25) on
layout/core.tcl as committed in 0575c7d, before the interlock row and the park line (the area is now 90 084 um²,
314.54 x 286.40 um; the other figures were not measured again; the README gives the current DRC, LVS and
core_fullscale from [CI]):

| check or figure | value |
|---|---|
| DRC, kit KLayout deck (drc check) | 0 |
| DRC, Magic drc(full) (`make magic-drc`) | 0 (magic_drc_errors = 0, no rule listed) |
| LVS | match |
| area (CELL.area_um2) | 72 976 um² (314.54 x 232.01 um) |
| CELL.wiring_fF | 1 932.0 fF |
| LP: all wiring C / to VSS / to TAIL | 147.9 / 36.8 / 54.8 fF |
| LN: all wiring C / to VSS / to TAIL | 142.5 / 29.7 / 54.8 fF |
| LP-LN | 3.3 fF |
| TAIL: all / to VSS | 401.5 / 180.5 fF |
| GE: all / to VSS / to TAIL | 258.9 / 75.9 / 17.2 fF |
| G1: all / to LP / to LN; G2: all / to LN / to LP | 144.9 / 15.0 / 32.6; 155.5 / 22.0 / 37.9 fF |
| VB: all / to VSS | 33.8 / 31.9 fF |
| extracted devices | 85 sg13_hv_nmos (80 pair fingers, 4 dummy fingers, the replica), 2 sg13_hv_pmos, 256 sg13_lv_nmos, 42 sg13_lv_pmos, 40 cap_cmim units, 17 rppd (4 of them dummies) |

The wiring capacitances are sums of the extracted netlist's coupling capacitors (build/extracted/core.spice) on each
net. They are larger than the schematics' estimates (CWP, CWN 100 fF on LP/LN; CWG 100 fF on GE): the cap bank takes
up the tank's part (the core bench picks the code nearest 2.44 GHz), while GE's 259 fF adds to the 1.5-2.6 pF of unit
gates the driver settles (tail_settle is a schematic bench and has not been run on the extracted core). LP carries
5.4 fF more than LN (the LP bridge over the B collector), and G2 more than G1 (G2's rail is the upper one, nearer the
collectors).

### core_fullscale (extracted core on the IP's own tank, tail code 27)

From `signoff run signoff/core.toml -j 3` (2026-12-25, layout/core.tcl of 0575c7d); bench `core`
(benches/core.tcl), figures from build/signoff/core/report.json:

| corner | fullscale_ratio | A_high (V) | f_high (GHz), CAP | R_diff high (ohm) | A_low (V) | f_low (GHz), CAP | R_diff low (ohm) | bank step high / low (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.671 | 1.376 | 2.4131, 4 | 273.2 | 0.835 | 2.4298, 4 | 276.7 | 41.9 / 41.9 |
| slow | 1.538 | 1.319 | 2.4427, 2 | 280.6 | 0.769 | 2.4495, 2 | 282.6 | 47.7 / 47.7 |
| fast | 1.796 | 1.437 | 2.4367, 5 | 281.2 | 0.922 | 2.4262, 6 | 277.8 | 38.0 / 37.9 |

At every corner the core's frequency lies within one bank step of 2.44 GHz and A/target is at least 1.54 (the low
range at slow sets the row). At each corner and range the first transient ran 58-85 MHz below the .ac resonance of
its code (2.3728-2.4018 GHz), so the bench moved CAP once and ran again: 8 simulations a corner, 19.7 / 18.8 / 16.9
CPU-minutes at tt / slow / fast (the extracted core has one instance per finger, 385 MOS instances against 50 in
the schematics, where m multiplies one instance), 1 194 s of wall time for the whole run with its three corners in parallel, inside the
bench's 30 minutes.

signoff ended that run in **SIGNOFF OPEN**, not PASS: drc, lvs, pex, lock and the planted fault pass, but the spec check
files the row as "met on the schematic" (figure spec.core_fullscale.schematic = 1.5384) because the bench's other
cells (tailref, capbank, detector, comparator, vddl, vdddl, dbuf) have no layout, although the architecture keeps
them schematics in this row. The row stood in signoff/pending with a `tool:` reason; a second whole run with that row
in place gave the same figures and SIGNOFF OPEN (1 310 s of wall time).

Since then signoff/core.toml names the netlist its benches simulate (`extracted = "build/extracted_sim/core.spice"`:
signoff's own extraction with its exactly parallel devices merged, `make extracted`), and the bench takes its load
from the build's netlists; the row is judged on the extracted core and no longer pending. The README's [CI] run
(`.ci/run` on a clean clone of 10f4465) ends signoff/core.toml in SIGNOFF PASS with core_fullscale
1.676 / 1.546 / 1.794 at tt / slow / fast (the same CAP codes, frequencies within 1 MHz and R_diff within 0.5 ohm of
the table above).

## Two kit rules measured by our own script

`make rules` (scripts/rules.tcl on build/gds/core.gds of 0575c7d, 2026-12-25; tests in tests/rules.test):

| rule | figure | place |
|---|---|---|
| LU.b (<= 20 um) | 11.03 um | a pair device's diffusion corner (-47.62, 31.82), over the quad's tie strip |
| Metal1 (M1.e/M1.f) | margin 0.380 um, 0 violations | M1.e at (-108.29, 5.05) |
| Metal2 | no wide line faces metal within the rule's space + 1 um, 0 violations | - |
| Metal3 | margin 0.160 um, 0 violations | M3.e at (-28.38, 67.32), the gate bias's rails |
| Metal4 | margin 0.310 um, 0 violations | M4.e at (-0.05, -46.94), a link beside a cap plate's via pad |
| Metal5, TopMetal2 | no wide line faces metal within the rule's space + 1 um, 0 violations | - |

## The layout picture

scripts/layout_png.py stays a KLayout script. Magic's `plot pnm` does run in batch (magic -dnull, 28 s for this
cell) and ImageMagick's `convert` turns its PNM into a PNG, but the picture it gave of build/gds/core.gds (0575c7d)
shows the via cuts and almost nothing else: the kit's pnm plot style takes its layer colours from the display styles
("default"), which a Magic started without a display does not load. A Magic with a display needs an X server, and
this machine has none (no Xvfb).
