# The drawn core

The core (`core`, spice/core.spice: pair with Cc, Rb and Ctail, gbias, the tail DAC) is drawn by one Magic Tcl
script, `layout/core.tcl`, from the kit's device generators (libs.tech/magic), and wired by hand. `make layout` writes
build/gds/core.gds and the LVS netlist build/netlist/core_lvs.spice; `signoff/core.toml` signs it off.

![The drawn core](core_layout.png)

*The drawn core, 266.15 x 159.51 um (42 454 um²), from build/gds/core.gds as the layout script committed with this page draws it:
`make layout-png` (scripts/layout_png.py, KLayout, kit layer colours). Bottom row: gate bias (resistor string, MR,
MSH/MSL), CV, Ctail. Middle: the DAC row with its switches (west), gate lines and TAIL bus. Top: CC2, the pair quad
with Rb on both sides, CC1.*

## Placement and what each answers

| part | placement | concern |
|---|---|---|
| pair | M1A M2A M2B M1B in one row (A B B A), 20 fingers of 10/0.45 um each half, a 2-finger dummy at each end | common centroid: a linear gradient along the row cancels between M1 and M2; the dummies give the outer halves the inner ones' neighbours |
| pair gates | a gate bar on each half with a tab at both ends; G1 and G2 rails mirror images of each other, each over the whole quad | both nets' gates fed alike; each rail crosses the same drain columns, so the gate-to-drain wiring capacitance is shared alike |
| LP, LN | drains north to collectors; A collectors joined by a metal4 bridge; metal5 straps at x = ∓6 um, TopMetal2 to CC2/CC1 | mirror-image exits, equal length, 3–4 um wide |
| Cc, Rb | CC2 (LP top plate, G2) west, CC1 (LN, G1) east of the quad; Rb vertical between each cap and the quad, both at the same height | shortest gate loops, mirror images; VB reaches both Rb alike |
| Ctail | under the DAC row's centre; top plate straight up to the TAIL bus (TopMetal2), bottom plate straight up to the VSS rail | shortest loop for the 2 f0 current |
| DAC | one row of 51 units (4 x 2.5/0.5 um): each bit's units in mirror pairs about the centre unit (GB0), interleaved by weight; the pedestal fills the rest; one dummy at each end, one filler dummy paired with the pedestal's odd unit | common centroid by weight; the pedestal's centroid moves by half a pitch at most |
| MD | one unit finger beside the row's west end, same orientation and gate length | the mirror's reference matched to the units |
| switches | west of the row, each terminal tapped to its net's rail (gate lines south, pins north), pmos in one NWell on VDDL | more lv devices (the gate-line driver) are more lines of the SWITCHES table |
| gbias | the string R1 R2 R3 between dummies, RF, RV in one row; MR with its own substrate tie; MSH/MSL turned over in one NWell on VDD | equal neighbours for the divider ratio |
| ties | substrate strips under the DAC row, under the quad, beside the switches and MR | LU.b: every N+ area within 20 um of a tie |
| wide metal | TAIL bus 4 um (metal2 + metal3), VSS rail 3 um (metal1), LP/LN 3–4 um, VSS straps 0.8 um to 3 um | current and loss |

All sizes and counts are in the parameter block at the top of the script; the DAC row comes from the pedestal and
bit counts, the pair's fingers from the generator's finger count.

The pair's estimated wire loads CWP and CWN (xschem/pair.sch) are wiring, not devices: they are not drawn, and
scripts/core_lvs.tcl drops them (`WIRE_LOADS` in the Makefile) from the LVS netlist, failing if either is not found.

The kit's traps met: Magic writes rppd without EXTBlock (111/0), so the resistor is no device; the script writes
the marks into a GDS cell of its own (scripts/gdswrite.tcl) and reads it back with `gds readonly true`. The cmim
generator stops at 30 um unless `wmax`/`lmax` are raised. `findlabel` in a generator cell stops working once later
generators have run, so each cell's labels are read right after it is made. Magic exits 0 after a script error, so
`make layout` fails on an "Error" line or a missing "wrote" line in its log.

## Figures (extracted layout)

From `make layout`, `signoff run signoff/core.toml` and `signoff extract signoff/core.toml core` (2026-12-25) on the layout
script committed with this page:

| check or figure | value |
|---|---|
| DRC, kit KLayout deck | 0 |
| DRC, Magic drc(full) (`make magic-drc`) | 12 (Magic's total): Slt.c on the four cmim top plates (TopMetal1 over 30 um; the kit's deck exempts MIM, Slt.e1_TM1), MIM.e beside Ctail's and CV's top plates |
| LVS | match |
| area (CELL.area_um2) | 42 454 um² (266.15 x 159.51 um) |
| CELL.wiring_fF | 939.2 fF |
| LP: all wiring C / to VSS / to TAIL | 110.5 / 26.6 / 55.0 fF |
| LN: all wiring C / to VSS / to TAIL | 104.9 / 20.6 / 55.1 fF |
| LP–LN | 3.6 fF |
| TAIL: all / to VSS | 332.6 / 124.8 fF |

## Two kit rules measured by our own script

`make rules` (scripts/rules.tcl on build/gds/core.gds; tests in tests/rules.test):

| rule | figure | place |
|---|---|---|
| LU.b (≤ 20 um) | 11.03 um | M1A's diffusion corner (-36.80, 31.82), over the quad's tie strip |
| Metal1 (M1.e/M1.f) | margin 0.380 um, 0 violations | M1.e at (-108.29, 5.05) |
| Metal2 | margin 0.795 um, 0 violations | M2.e at (-74.38, -6.61) |
| Metal3 | margin 0.160 um, 0 violations | M3.e at (-129.68, 32.62), the pin rails |
| Metal4 | margin 0.960 um, 0 violations | M4.e at (6.00, 38.14) |
| Metal5, TopMetal2 | no wide line faces metal within the rule's space + 1 um | — |

The row core_fullscale stays open until its bench `core` exists (signoff/pending).
