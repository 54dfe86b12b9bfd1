# core.tcl: the drawn core of Timbrel (cell `core`, spice/core.spice): the cross-coupled hv pair with Cc, Rb and
# Ctail (xschem/pair.sch), the gate bias (xschem/gbias.sch) and the lv tail DAC (xschem/tail.sch), placed from the
# kit's Magic device generators (libs.tech/magic) and wired by hand.
# Run in batch by `make layout`:  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   layout/core.tcl   with OUT (the GDS to write) in the environment; writes build/gds/core.gds and nothing else.
# Every size and count is in the parameter block below; the pair's fingers and the DAC row come from loops over it.
# The pair's estimated wire loads (CWP, CWN in pair.sch) are wiring, not devices: they are not drawn here, and the
# LVS netlist drops them (scripts/core_lvs.tcl).
# Floorplan, bottom to top: row 0 gate bias, Ctail, CV; row A the DAC row, its switches and the TAIL bus; row B CC2,
# the pair quad with its north band and the two Rb, CC1.

# ================================================================================================================
# Parameters (um). Sizes follow the schematics as they stand; the reasons for them are beside the devices there.
# ================================================================================================================
array set P {
    pair_w 10.0   pair_l 0.45  pair_nf 20
    pair_dum_nf 2
    pair_gap 2.0  pair_dum_gap 1.2
    cc_w 65.8     ct_w 57.7    cv_w 36.5
    rb_w 0.5      rb_l 26.97
    unit_w 2.5    unit_l 0.5   unit_nf 4   unit_gap 0.6
    ped 17        bits 5       dac_dum 1
    md_w 2.5      md_l 0.5
    rep_w 10.0    rep_l 0.45
    swp_w 1.0     swp_l 0.45
    res_w 0.5
    rf_l 41.57 r1_l 3.62 r2_l 11.40 r3_l 62.00 rv_l 19.19
    res_pitch 2.4
    rail_h 0.5    rail_pitch 0.9
}
# Tail switches (xschem/tail.sch): name type w l drain gate source. The pmos bodies are VDDL (their well).
# A gate-line driver or more switches go in as more lines here: each terminal is tapped to its net's rail.
set SWITCHES {
    MEN    n 4.0 0.13 IREF EN   GE
    MENPD  n 1.0 0.13 GE   ENB  VSS
    MSN0   n 1.0 0.13 GE   D0   GB0
    MPD0   n 1.0 0.13 GB0  D0B  VSS
    MSN1   n 1.0 0.13 GE   D1   GB1
    MPD1   n 1.0 0.13 GB1  D1B  VSS
    MSN2   n 1.0 0.13 GE   D2   GB2
    MPD2   n 1.0 0.13 GB2  D2B  VSS
    MSN3   n 1.0 0.13 GE   D3   GB3
    MPD3   n 1.0 0.13 GB3  D3B  VSS
    MSN4   n 1.0 0.13 GE   D4   GB4
    MPD4   n 1.0 0.13 GB4  D4B  VSS
    MENP   p 4.0 0.13 GE   ENB  IREF
    MSP0   p 2.0 0.13 GB0  D0B  GE
    MSP1   p 2.0 0.13 GB1  D1B  GE
    MSP2   p 2.0 0.13 GB2  D2B  GE
    MSP3   p 2.0 0.13 GB3  D3B  GE
    MSP4   p 2.0 0.13 GB4  D4B  GE
}
# Gate-bias resistors (xschem/gbias.sch), west to east in one row with a dummy at each end: name length bottom top.
set GRES {
    DUMW  r3_l VSS  VSS
    R1    r1_l VDD  TAPL
    R2    r2_l TAPL TAPH
    R3    r3_l TAPH REP
    RF    rf_l VDD  REP
    RV    rv_l VBS  VB
    DUME  r3_l VSS  VSS
}

foreach k {pair_nf unit_nf ped bits dac_dum} {
    if {![string is integer -strict $P($k)] || $P($k) < 1} { error "parameter $k must be a positive count, not '$P($k)'" }
}
if {[llength $SWITCHES] % 7} { error "SWITCHES: seven fields a device" }
if {[llength $GRES] % 4} { error "GRES: four fields a resistor" }

# ================================================================================================================
# Helpers
# ================================================================================================================
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
}
# R: paint one rectangle of a layer. V: a via area from metal n to n+1 (cuts are filled in on output).
proc R {type x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $type }
proc V {n x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint via$n }
proc stack {lo hi x1 y1 x2 y2} { for {set n $lo} {$n < $hi} {incr n} { V $n $x1 $y1 $x2 $y2 } }
set METAL {0 - 1 metal1 2 metal2 3 metal3 4 metal4 5 metal5 6 metal6 7 metal7}
proc M {n x1 y1 x2 y2} { R [dict get $::METAL $n] $x1 $y1 $x2 $y2 }

# Device cells from the kit's generators, one cell per parameter set.
proc dev {gen args} {
    set key "$gen $args"
    if {![info exists ::DEVCELL($key)]} {
        set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
        set ::DEVCELL($key) $cell
        # Read the port labels now: findlabel stops finding them once later generators have run.
        load $cell
        foreach name {D0 S1 D S G R1 R2 C1 C2} {
            box 0 0 0 0
            if {![catch {findlabel $name}]} {
                set b [box values]
                set ::LAB($cell,$name) [list [lindex $b 0] [lindex $b 1]]
            }
        }
        load core
    }
    return $::DEVCELL($key)
}
# Position of a port label in a device cell (cell coordinates).
proc lab {cell name} {
    if {![info exists ::LAB($cell,$name)]} { error "no label $name in $cell" }
    return $::LAB($cell,$name)
}
# Place a cell with its origin at (x, y); orient is a Magic orientation (0, 180, 90 ...).
proc place {cell x y name {orient 0}} {
    bx $x $y $x $y
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
    identify $name
    if {[string match rppd_* $cell]} {
        select cell $name
        lappend ::RPPD [box values]
    }
    select clear
}
# MOS geometry from the generator's labels: columns (drain even, source odd), diffusion centre, gate bar.
proc mosgeo {cell nf} {
    if {$nf == 1} { set d D; set s S } else { set d D0; set s S1 }
    lassign [lab $cell $d] x0 yc
    lassign [lab $cell $s] x1
    lassign [lab $cell G] - yg
    return [dict create x0 $x0 pitch [expr {$x1 - $x0}] yc $yc yg $yg ncol [expr {$nf + 1}]]
}
# Source column nearest the middle of a multi-finger device.
proc midsrc {ncol} { set c [expr {$ncol / 2}]; return [expr {$c % 2 ? $c : $c - 1}] }
proc colx {geo ox i} { return [expr {$ox + [dict get $geo x0] + $i * [dict get $geo pitch]}] }
# Gate via over a gate bar or pad: via1 pad 0.3 x 0.3, 0.22 above the diffusion's metal2 (M2.b), on the bar's m1.
proc gatevia {x yg {dir 1}} {
    V 1 [expr {$x - 0.15}] [expr {$yg - $dir * 0.03}] [expr {$x + 0.15}] [expr {$yg + $dir * 0.27}]
}
# TopVia2 landing: via6 area 2 x 2 um with TopMetal1 and TopMetal2 0.5 um around. Cap top plates are reached from
# TopMetal2 through one of these inside the plate, so no other TopMetal1 comes near a MIM edge (MIM.e).
proc tv2 {x y} {
    M 6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    M 7 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    V 6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}
# Substrate and well ties: contact strip with its implant (0.07 around) and metal1.
proc ptap {x1 y1 x2 y2 {hv 0}} {
    set c [expr {$hv ? "hvpsc" : "psc"}]; set d [expr {$hv ? "hvpsd" : "psd"}]
    R $d [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    R $c $x1 $y1 $x2 $y2
    M 1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}
proc ntap {x1 y1 x2 y2 {hv 0}} {
    set c [expr {$hv ? "hvnsc" : "nsc"}]; set d [expr {$hv ? "hvnsd" : "nsd"}]
    R $d [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    R $c $x1 $y1 $x2 $y2
    M 1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}
# Rail bands: one metal3 rail per net; tap draws a metal2 stub from a terminal (x, y) to its net's rail with a via2
# there. band_draw then paints each rail over the span of its taps. No routing: each terminal goes straight to its rail.
proc band {name y0 dir nets} {
    set i 0
    foreach n $nets {
        set y [expr {$y0 + $dir * $i * $::P(rail_pitch)}]
        dict set ::BAND($name) $n [list [expr {min($y, $y + $dir * $::P(rail_h))}] [expr {max($y, $y + $dir * $::P(rail_h))}]]
        incr i
    }
}
proc rail {name net} { return [dict get $::BAND($name) $net] }
proc tap {name net x y {w 0.2}} {
    if {![dict exists $::BAND($name) $net]} { error "band $name has no rail $net" }
    lassign [rail $name $net] r1 r2
    M 2 [expr {$x - $w/2}] $y [expr {$x + $w/2}] [expr {$y < $r1 ? $r2 : $r1}]
    V 2 [expr {$x - $w/2}] $r1 [expr {$x + $w/2}] $r2
    lappend ::SPAN($name,$net) [expr {$x - $w/2}] [expr {$x + $w/2}]
}
proc band_draw {name {extend {}}} {
    dict for {net yy} $::BAND($name) {
        if {![info exists ::SPAN($name,$net)]} continue
        set xs $::SPAN($name,$net)
        if {[dict exists $extend $net]} { lappend xs {*}[dict get $extend $net] }
        lassign $yy y1 y2
        M 3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y2
        set ::RAILX($name,$net) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
}
# Port label on a metal at a point.
set PORTS {}
set RPPD {}
proc pin {name layer x y} {
    bx $x $y $x $y
    label $name c $layer
    select area label
    port make
    select clear
    lappend ::PORTS $name
}

# ================================================================================================================
# Start
# ================================================================================================================
drc off

cellname rename (UNNAMED) core
load core
box 0 0 0 0

# ---- device cells ------------------------------------------------------------------------------------------------
# MOS: one gate bar on top (topc, conn_gates), no bottom contact, drains on metal2 (viadrn); sources on metal1 only
# in the DAC and switches where they go south, on metal2 in the pair where they cross the substrate tie strip.
set C(pair)  [dev sg13_hv_nmos w $P(pair_w) l $P(pair_l) nf $P(pair_nf) m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 guard 0]
set C(pdum)  [dev sg13_hv_nmos w $P(pair_w) l $P(pair_l) nf $P(pair_dum_nf) m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 guard 0]
set C(unit)  [dev sg13_lv_nmos w $P(unit_w) l $P(unit_l) nf $P(unit_nf) m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 100 guard 0]
set C(udum)  [dev sg13_lv_nmos w $P(unit_w) l $P(unit_l) nf $P(unit_nf) m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 guard 0]
set C(md)    [dev sg13_lv_nmos w $P(md_w) l $P(md_l) nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 100 guard 0]
set C(rep)   [dev sg13_hv_nmos w $P(rep_w) l $P(rep_l) nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 100 viadrn 100 guard 0]
set C(swp)   [dev sg13_hv_pmos w $P(swp_w) l $P(swp_l) nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 100 viadrn 100 guard 0]
set C(cc)    [dev cap_cmim w $P(cc_w) l $P(cc_w) wmax 80 lmax 80]
set C(ct)    [dev cap_cmim w $P(ct_w) l $P(ct_w) wmax 80 lmax 80]
set C(cv)    [dev cap_cmim w $P(cv_w) l $P(cv_w) wmax 80 lmax 80]
set C(rb)    [dev rppd w $P(rb_w) l $P(rb_l) bar 0 guard 0]
foreach {name type w l d gn s} $SWITCHES {
    set C(sw,$name) [dev [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}] w $w l $l nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 100 viadrn 100 guard 0]
}
foreach {name lk b t} $GRES { set C(res,$name) [dev rppd w $P(res_w) l $P($lk) bar 0 guard 0] }

set G(pair) [mosgeo $C(pair) $P(pair_nf)]
set G(pdum) [mosgeo $C(pdum) $P(pair_dum_nf)]
set G(unit) [mosgeo $C(unit) $P(unit_nf)]
set G(udum) [mosgeo $C(udum) $P(unit_nf)]
set G(md)   [mosgeo $C(md) 1]

# ================================================================================================================
# Row A: the DAC row. One row of unit devices; each bit's units are spread symmetrically about the row's centre
# (common centroid by weight, so a linear gradient along the row cancels in every bit), the pedestal fills the
# rest, one dummy unit at each end keeps the outer units' surroundings equal to the inner ones'.
# ================================================================================================================
# Groups: pedestal (gate line GE) and bits 0..bits-1 (gate lines GB<i>), counts in units.
set groups [list GE $P(ped)]
for {set b 0} {$b < $P(bits)} {incr b} { lappend groups GB$b [expr {1 << $b}] }
# Mirror-pair assignment: the odd group of least weight takes the centre; every other group is placed as mirror
# pairs, interleaved along the half row by largest remaining share; a group left with one unit is paired with a
# dummy filler (its centroid then moves by half a unit pitch at most, only for the pedestal).
set odd {}
dict for {n c} $groups { if {$c % 2} { lappend odd $n } }
set centre [lindex $odd end]   ;# the LSB (GB0 has one unit)
set half {}
dict for {n c} $groups {
    set k [expr {$n eq $centre ? ($c - 1) / 2 : $c / 2}]
    if {$k > 0} { dict set half $n $k }
}
set leftover {}
foreach n $odd { if {$n ne $centre} { lappend leftover $n } }
set npairs 0
dict for {n k} $half { incr npairs $k }
set order {}
set placed [dict map {n k} $half {set k 0}]
for {set i 0} {$i < $npairs} {incr i} {
    set best ""; set bestd 1e9
    dict for {n k} $half {
        if {[dict get $placed $n] >= $k} continue
        set d [expr {double([dict get $placed $n] + 0.5) / $k}]
        if {$d < $bestd} { set bestd $d; set best $n }
    }
    lappend order $best
    dict incr placed $best
}
# Row, west to east: dummy(s), MD, leftover filler pairs, mirrored half, centre, half, fillers, dummy(s).
set eastHalf $order
set westHalf [lreverse $order]
set row {}
for {set i 0} {$i < $P(dac_dum)} {incr i} { lappend row DUM }
foreach n $leftover { lappend row $n }
lappend row {*}$westHalf $centre {*}$eastHalf
foreach n $leftover { lappend row DUM }
for {set i 0} {$i < $P(dac_dum)} {incr i} { lappend row DUM }
set nrow [llength $row]
puts "core.tcl row: DAC row west to east: $row"
set ucol [dict get $G(unit) ncol]
set uspan [expr {($ucol - 1) * [dict get $G(unit) pitch]}]      ;# first to last column
set udiff [expr {$uspan + 0.30}]                                 ;# diffusion width (0.15 past the end contacts)
set upitch [expr {$udiff + $P(unit_gap)}]
set rowx0 [expr {-($nrow - 1) * $upitch / 2.0}]                  ;# centre of the first unit; row centred on x = 0

# Vertical stack of row A (y): VSS rail with its tie strip, unit diffusions, gate rails, TAIL bus.
set yA 0.0
set vss_y1 $yA; set vss_y2 [expr {$yA + 3.0}]
set udiff_y1 [expr {$vss_y2 + 0.8}]
set uoy [expr {$udiff_y1 + $P(unit_w) / 2.0 - [dict get $G(unit) yc]}]
set uyg [expr {$uoy + [dict get $G(unit) yg]}]
band dac [expr {$uyg + 0.9}] 1 {GE GB4 GB3 GB2 GB1 GB0 IREF VSS}
set tail_y1 [expr {$uyg + 0.9 + 8 * $P(rail_pitch) + 0.6}]
set tail_y2 [expr {$tail_y1 + 4.0}]

set units {}
for {set i 0} {$i < $nrow} {incr i} {
    set n [lindex $row $i]
    set ox [expr {$rowx0 + $i * $upitch}]
    if {$n eq "DUM"} {
        place $C(udum) $ox $uoy udum$i
        # Dummy: gate, drains and sources all on VSS through one metal1 sheet down to the VSS rail.
        M 1 [expr {$ox - $udiff/2}] [expr {$vss_y2 - 0.1}] [expr {$ox + $udiff/2}] [expr {$uyg + 0.08}]
        continue
    }
    place $C(unit) $ox $uoy u$i
    lappend units $i $n
    for {set c 0} {$c < $ucol} {incr c} {
        set x [colx $G(unit) $ox $c]
        if {$c % 2} {
            # Source to the VSS rail on metal1.
            M 1 [expr {$x - 0.15}] [expr {$vss_y2 - 0.1}] [expr {$x + 0.15}] [expr {$udiff_y1 + 0.3}]
        } else {
            # Drain on metal2 north across the gate rails to the TAIL bus.
            M 2 [expr {$x - 0.1}] [expr {$uoy + [dict get $G(unit) yc]}] [expr {$x + 0.1}] [expr {$tail_y1 + 0.5}]
            V 2 [expr {$x - 0.1}] $tail_y1 [expr {$x + 0.1}] $tail_y2
        }
    }
    # Gate: via on the gate bar above the middle source column, metal2 stub to its gate line.
    set xs [colx $G(unit) $ox [midsrc $ucol]]
    gatevia $xs $uyg
    tap dac $n $xs [expr {$uyg - 0.03}] 0.3
}
set dac_x1 [expr {$rowx0 - $udiff / 2}]
set dac_x2 [expr {$rowx0 + ($nrow - 1) * $upitch + $udiff / 2}]

# MD, the mirror diode (one unit finger), beside the row's west end on the unit rows' line: same orientation,
# same gate length, same surroundings on its east side.
set mdx [expr {$dac_x1 - 1.6}]
place $C(md) $mdx [expr {$udiff_y1 + $P(md_w) / 2.0 - [dict get $G(md) yc]}] md
set mdoy [expr {$udiff_y1 + $P(md_w) / 2.0 - [dict get $G(md) yc]}]
set mdyg [expr {$mdoy + [dict get $G(md) yg]}]
set xd [colx $G(md) $mdx 0]; set xs [colx $G(md) $mdx 1]
M 1 [expr {$xs - 0.15}] [expr {$vss_y2 - 0.1}] [expr {$xs + 0.15}] [expr {$udiff_y1 + 0.3}]
gatevia [expr {$mdx}] $mdyg
M 2 [expr {$xd - 0.1}] [expr {$mdyg - 0.03}] [expr {$mdx + 0.15}] [expr {$mdyg + 0.27}]   ;# gate to drain
tap dac IREF $xd [expr {$mdoy + [dict get $G(md) yc]}]

# ---- switches, west of the DAC row, north of the rails: drains and sources tap the rails below, gates the pin
# rails above. nmos first, then the pmos in one NWell on VDDL.
set sw_y1 [expr {$uyg + 0.9 + 8 * $P(rail_pitch) + 1.6}]          ;# diffusion bottom
set swx [expr {$mdx - 3.0}]
set swgeo {}
set sw_pmos_x1 {}; set sw_pmos_x2 {}
set maxtop $sw_y1
# Widths first, so that the block ends 3 um west of MD; pmos after a 2 um gap, in one NWell.
set swgap 0.8
set wsum 0.0
set seenp 0
foreach {name type w l d gn s} $SWITCHES {
    set geo [mosgeo $C(sw,$name) 1]
    dict set swgeo $name $geo
    if {$type eq "p" && !$seenp} { set wsum [expr {$wsum + 2.0}]; set seenp 1 }
    set wsum [expr {$wsum + [dict get $geo pitch] + 0.30 + $swgap}]
}
set x [expr {$swx - $wsum}]
set seenp 0
set sw_x1 $x
foreach {name type w l d gn s} $SWITCHES {
    set geo [dict get $swgeo $name]
    if {$type eq "p" && !$seenp} { set x [expr {$x + 2.0}]; set seenp 1 }
    set dw [expr {[dict get $geo pitch] + 0.30}]
    set ox [expr {$x + $dw / 2.0 - ([dict get $geo x0] + [dict get $geo pitch] / 2.0)}]
    set oy [expr {$sw_y1 + $w / 2.0 - [dict get $geo yc]}]
    place $C(sw,$name) $ox $oy sw_$name
    set yc [expr {$oy + [dict get $geo yc]}]
    set yg [expr {$oy + [dict get $geo yg]}]
    # Drain and source south to their rails, gate north to its pin rail.
    tap dac $d [colx $geo $ox 0] $yc
    tap dac $s [colx $geo $ox 1] $yc
    set xg [expr {([colx $geo $ox 0] + [colx $geo $ox 1]) / 2.0}]
    gatevia $xg $yg
    lappend swgates $gn $xg [expr {$yg - 0.03}]
    if {$type eq "p"} { lappend sw_pmos_x1 [expr {$x - 0.0}]; lappend sw_pmos_x2 [expr {$x + $dw}] }
    set maxtop [expr {max($maxtop, $sw_y1 + $w)}]
    set x [expr {$x + $dw + $swgap}]
}
set sw_x2 $x
# Ties beside the switches: a substrate strip north of the nmos (to the VSS rail below, at the block's west end),
# an n-tap strip inside the pmos NWell (to VDDL, above).
set tie_y1 [expr {$maxtop + 1.2}]
set nm_x2 [expr {[tcl::mathfunc::min {*}$sw_pmos_x1] - 2.0}]
set pm_x1 [expr {[tcl::mathfunc::min {*}$sw_pmos_x1]}]
set pm_x2 [expr {[tcl::mathfunc::max {*}$sw_pmos_x2]}]
ptap [expr {$sw_x1 - 1.5}] $tie_y1 $nm_x2 [expr {$tie_y1 + 0.3}]
M 1 [expr {$sw_x1 - 1.5}] [expr {$tie_y1}] [expr {$sw_x1 - 1.0}] [expr {$tie_y1 + 0.3}]
V 1 [expr {$sw_x1 - 1.55}] $tie_y1 [expr {$sw_x1 - 1.05}] [expr {$tie_y1 + 0.3}]
tap dac VSS [expr {$sw_x1 - 1.3}] [expr {$tie_y1 + 0.15}] 0.3
R nwell [expr {$pm_x1 - 0.6}] [expr {$sw_y1 - 0.6}] [expr {$pm_x2 + 1.8}] [expr {$tie_y1 + 1.6}]
ntap [expr {$pm_x1}] $tie_y1 [expr {$pm_x2 + 1.2}] [expr {$tie_y1 + 1.0}]
band pins [expr {$tie_y1 + 2.4}] 1 {VDDL EN ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B}
V 1 [expr {$pm_x2 + 0.75}] [expr {$tie_y1 + 0.35}] [expr {$pm_x2 + 1.05}] [expr {$tie_y1 + 0.65}]
tap pins VDDL [expr {$pm_x2 + 0.9}] [expr {$tie_y1 + 0.35}] 0.3
foreach {gn xg yg} $swgates { tap pins $gn $xg $yg 0.3 }
# The rails' VSS joins the VSS rail of the row at the block's west end; the TAIL bus spans the units.
set vssx [expr {$sw_x1 - 2.6}]
M 2 [expr {$vssx - 0.2}] [expr {$vss_y1 + 0.5}] [expr {$vssx + 0.2}] [lindex [rail dac VSS] 1]
V 1 [expr {$vssx - 0.2}] [expr {$vss_y1 + 0.5}] [expr {$vssx + 0.2}] [expr {$vss_y2 - 0.5}]
V 2 [expr {$vssx - 0.2}] {*}[list [lindex [rail dac VSS] 0]] [expr {$vssx + 0.2}] [lindex [rail dac VSS] 1]
band_draw dac [dict create VSS [list [expr {$vssx - 0.2}]]]
band_draw pins
# VSS rail (metal1) with its substrate tie strip, under the units, MD and the switches (LU.b: every N+ of row A is
# within 20 um of it).
set vss_xw [expr {$vssx - 1.0}]
M 1 $vss_xw $vss_y1 [expr {$dac_x2 + 1.0}] $vss_y2
ptap [expr {$vss_xw + 0.3}] [expr {$vss_y1 + 1.35}] [expr {$dac_x2 + 0.7}] [expr {$vss_y1 + 1.65}]
# TAIL bus: metal2 and metal3 joined by a via2 field, 4 um tall, over the whole row (wide metal: the pair's and the
# DAC's current, ~8 mA at full scale).
V 2 $dac_x1 $tail_y1 $dac_x2 $tail_y2
foreach n {VDDL EN ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B} {
    lassign [rail pins $n] y1 y2
    pin $n metal3 [expr {[lindex $::RAILX(pins,$n) 0] + 0.2}] [expr {($y1 + $y2) / 2.0}]
}
lassign [rail dac IREF] y1 y2
pin IREF metal3 [expr {[lindex $::RAILX(dac,IREF) 0] + 0.2}] [expr {($y1 + $y2) / 2.0}]
pin VSS metal1 [expr {$vss_xw + 0.2}] [expr {($vss_y1 + $vss_y2) / 2.0}]

# ================================================================================================================
# Row B: the pair as a common-centroid quad A B B A (M1A M2A M2B M1B) in one row, with a dummy at each end, so that a
# gradient along the row cancels between M1 and M2 and every half sees the same neighbours. Drains go north to
# their collectors, sources south across the substrate tie strip to the TAIL bus; the gate bars end in tabs at both
# ends of every half, so both nets' gates are fed alike.
# ================================================================================================================
set quad {M1A A M2A B M2B B M1B A}
if {[llength $quad] != 8 || [lsort [lmap {n s} $quad {set s}]] ne {A A B B}} { error "the quad must be four halves, two A, two B" }
set pcol [dict get $G(pair) ncol]
set pspan [expr {($pcol - 1) * [dict get $G(pair) pitch]}]
set pdiff [expr {$pspan + 0.30}]
set ppitch [expr {$pdiff + $P(pair_gap)}]
set dcol [dict get $G(pdum) ncol]
set ddiff [expr {($dcol - 1) * [dict get $G(pdum) pitch] + 0.30}]
set ptie_y1 [expr {$tail_y2 + 1.0}]
set pdiff_y1 [expr {$tail_y2 + 2.6}]
set poy [expr {$pdiff_y1 + $P(pair_w) / 2.0 - [dict get $G(pair) yc]}]
set pyc [expr {$poy + [dict get $G(pair) yc]}]
set pyg [expr {$poy + [dict get $G(pair) yg]}]
band pair [expr {$pyg + 0.9}] 1 {G1 G2}
set col_y1 [expr {$pyg + 2.7}]; set col_y2 [expr {$col_y1 + 3.0}]       ;# drain collectors (metal3)
set br_y1 [expr {$col_y2 + 1.0}]; set br_y2 [expr {$br_y1 + 3.0}]      ;# LP bridge (metal4)
set k 0
set xs_all {}
foreach {name side} $quad {
    set ox [expr {($k - 1.5) * $ppitch}]
    place $C(pair) $ox $poy $name
    set net [expr {$side eq "A" ? "G1" : "G2"}]
    set c0 [colx $G(pair) $ox 0]; set cN [colx $G(pair) $ox [expr {$pcol - 1}]]
    for {set c 0} {$c < $pcol} {incr c} {
        set x [colx $G(pair) $ox $c]
        if {$c % 2} {
            M 2 [expr {$x - 0.1}] [expr {$tail_y2 - 0.5}] [expr {$x + 0.1}] $pyc
        } else {
            M 2 [expr {$x - 0.1}] $pyc [expr {$x + 0.1}] $col_y2
            V 2 [expr {$x - 0.1}] [expr {$col_y1 + 0.2}] [expr {$x + 0.1}] [expr {$col_y2 - 0.2}]
        }
    }
    # Gate tabs at both ends: metal1 past the end drain, via, metal2 stub to the gate rail.
    M 1 [expr {$c0 - 0.65}] [expr {$pyg - 0.08}] $c0 [expr {$pyg + 0.08}]
    M 1 $cN [expr {$pyg - 0.08}] [expr {$cN + 0.65}] [expr {$pyg + 0.08}]
    gatevia [expr {$c0 - 0.5}] $pyg
    gatevia [expr {$cN + 0.5}] $pyg
    tap pair $net [expr {$c0 - 0.5}] [expr {$pyg - 0.03}] 0.3
    tap pair $net [expr {$cN + 0.5}] [expr {$pyg - 0.03}] 0.3
    set PX($name) [list $c0 $cN $ox]
    incr k
}
# Dummies: all terminals on VSS through a metal1 sheet down to the tie strip.
set qx2 [expr {1.5 * $ppitch + $pdiff / 2.0}]
set dumx [expr {$qx2 + $P(pair_dum_gap) + $ddiff / 2.0}]
foreach {nm sx} [list pdumW -1 pdumE 1] {
    set ox [expr {$sx * $dumx - ([dict get $G(pdum) x0] + ($dcol - 1) * [dict get $G(pdum) pitch] / 2.0)}]
    place $C(pdum) $ox $poy $nm
    M 1 [expr {$sx * $dumx - $ddiff / 2.0}] $ptie_y1 [expr {$sx * $dumx + $ddiff / 2.0}] [expr {$pyg + 0.08}]
}
set qxe [expr {$dumx + $ddiff / 2.0}]
# Substrate tie strip under the quad (LU.b: the quad's N+ is within 11 um of it), joined to VSS below by two
# metal2 straps past the quad's ends, mirror images.
ptap [expr {-$qxe}] $ptie_y1 $qxe [expr {$ptie_y1 + 0.5}] 1
# Drain collectors and the LP bridge.
lassign $PX(M1A) a1 a1e a1x; lassign $PX(M2A) b1 - -; lassign $PX(M2B) - b2e -; lassign $PX(M1B) a2 a2e a2x
M 3 [expr {$a1 - 0.3}] $col_y1 [expr {$a1e + 0.3}] $col_y2
M 3 [expr {$a2 - 0.3}] $col_y1 [expr {$a2e + 0.3}] $col_y2
M 3 [expr {$b1 - 0.3}] $col_y1 [expr {$b2e + 0.3}] $col_y2
foreach xa [list $a1x $a2x] {
    M 3 [expr {$xa - 1.5}] $col_y2 [expr {$xa + 1.5}] $br_y2
    V 3 [expr {$xa - 1.3}] [expr {$br_y1 + 0.2}] [expr {$xa + 1.3}] [expr {$br_y2 - 0.2}]
}
M 4 [expr {$a1x - 1.5}] $br_y1 [expr {$a2x + 1.5}] $br_y2
# LP and LN leave the quad as mirror images: metal5 straps at -dx (LP, from the bridge) and +dx (LN, from the B
# collector), then TopMetal1 straps west to CC2's top plate (LP) and east to CC1's (LN).
set dx 6.0
set tm_y1 [expr {$br_y2 + 1.0}]; set tm_y2 [expr {$tm_y1 + 4.0}]
stack 3 5 [expr {$dx - 1.5}] [expr {$col_y1 + 0.2}] [expr {$dx + 1.5}] [expr {$col_y2 - 0.2}]
M 5 [expr {$dx - 1.5}] [expr {$col_y1 + 0.2}] [expr {$dx + 1.5}] $tm_y2
V 4 [expr {-$dx - 1.5}] [expr {$br_y1 + 0.2}] [expr {-$dx + 1.5}] [expr {$br_y2 - 0.2}]
M 5 [expr {-$dx - 1.5}] [expr {$br_y1 + 0.2}] [expr {-$dx + 1.5}] $tm_y2
foreach sx {-1 1} {
    V 5 [expr {$sx * $dx - 1.0}] [expr {$tm_y1 + 0.5}] [expr {$sx * $dx + 1.0}] [expr {$tm_y2 - 0.5}]
}
# Gate rails: mirror images of each other, each over the whole quad; G1 leaves east to CC1, G2 west to CC2.
set xge [expr {$qxe + 2.0}]
band_draw pair [dict create G1 [list [expr {-$xge + 2.0}] $xge] G2 [list [expr {-$xge}] [expr {$xge - 2.0}]]]
# Rb beside the exits, vertical, their G ends at the rails' height, VB at the top.
set rbx [expr {$xge + 1.6}]
lassign [lab $C(rb) R2] - rb_yb
lassign [lab $C(rb) R1] - rb_yt
set cc_half [expr {$P(cc_w) / 2.0 + 0.6}]
set ccx [expr {$rbx + 4.0 + $cc_half}]
set cc_y1 [expr {$tail_y2 + 2.0}]
set ccy [expr {$cc_y1 + $cc_half}]
place $C(cc) $ccx $ccy CC1
place $C(cc) [expr {-$ccx}] $ccy CC2
# Both Rb at the same height (their G ends at G1's rail height), so that VB meets them alike.
lassign [rail pair G1] y1 y2
set roy [expr {($y1 + $y2) / 2.0 - $rb_yb}]
set vb_y [expr {$roy + $rb_yt}]
foreach {sx net rname} {1 G1 RB1 -1 G2 RB2} {
    lassign [rail pair $net] y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set xe [expr {$sx * $xge}]
    stack 3 5 [expr {$xe - 0.6}] $y1 [expr {$xe + 0.6}] $y2
    # metal5 from the rail's end over Rb's G end to the cap's bottom plate.
    M 5 [expr {$xe - $sx * 0.6}] [expr {$ym - 1.0}] [expr {$sx * ($ccx - $cc_half + 1.0)}] [expr {$ym + 1.0}]
    set rx [expr {$sx * $rbx}]
    place $C(rb) $rx $roy $rname
    set yr [expr {$roy + $rb_yb}]
    stack 2 5 [expr {$rx - 0.3}] [expr {$yr - 0.3}] [expr {$rx + 0.3}] [expr {$yr + 0.3}]
    stack 2 4 [expr {$rx - 0.3}] [expr {$vb_y - 0.3}] [expr {$rx + 0.3}] [expr {$vb_y + 0.3}]
}
# VB rail (metal4) across the top between both Rb.
M 4 [expr {-$rbx - 2.5}] [expr {$vb_y - 0.5}] [expr {$rbx + 0.3}] [expr {$vb_y + 0.5}]
set vbx [expr {-$rbx - 2.0}]
# TopMetal2 straps to the caps' top plates (LP west to CC2, LN east to CC1), landing inside each plate.
set ccin [expr {$ccx - $P(cc_w) / 2.0 + 0.2}]
set tmy [expr {($tm_y1 + $tm_y2) / 2.0}]
foreach sx {-1 1} {
    M 6 [expr {$sx * $dx - 1.5}] $tm_y1 [expr {$sx * $dx + 1.5}] $tm_y2
    tv2 [expr {$sx * $dx}] $tmy
    tv2 [expr {$sx * ($ccin + 6.0)}] $tmy
    M 7 [expr {$sx * $dx}] [expr {$tmy - 1.5}] [expr {$sx * ($ccin + 6.0)}] [expr {$tmy + 1.5}]
}
pin LN metal7 [expr {$ccin + 6.0}] $tmy
pin LP metal7 [expr {-$ccin - 6.0}] $tmy
# VSS straps from the tie strip down to the row's VSS rail past the quad's ends (metal4 over the TAIL bus, the
# gate rails and the units), mirror images.
foreach sx {-1 1} {
    set xv [expr {$sx * ($qxe + 0.8)}]
    M 1 [expr {min($xv - 0.4, $sx * $qxe)}] $ptie_y1 [expr {max($xv + 0.4, $sx * $qxe)}] [expr {$ptie_y1 + 0.5}]
    stack 1 4 [expr {$xv - 0.4}] $ptie_y1 [expr {$xv + 0.4}] [expr {$ptie_y1 + 0.5}]
    M 4 [expr {$xv - 0.4}] [expr {$vss_y1 + 0.5}] [expr {$xv + 0.4}] [expr {$ptie_y1 + 0.5}]
    stack 1 4 [expr {$xv - 0.4}] [expr {$vss_y1 + 0.5}] [expr {$xv + 0.4}] [expr {$vss_y2 - 0.5}]
}

# ================================================================================================================
# Row 0: the gate bias (west), CV under the VB strap, Ctail under the DAC row's centre (its top plate straight up
# to the TAIL bus, its bottom plate straight up to the VSS rail: the shortest loop for the 2 f0 current).
# ================================================================================================================
band gb -1.5 -1 {VSS VDD TAPL TAPH REP VBS VB}
set gb_bot [lindex [rail gb VB] 0]
set res_top [expr {$gb_bot - 1.0}]
set cv_half [expr {$P(cv_w) / 2.0 + 0.6}]
set cvx $vbx
set cvy [expr {$res_top - 5.8 - $cv_half}]
place $C(cv) $cvx $cvy CV
# Resistors, west of CV: one row, tops aligned under the band, the string R1-R2-R3 together between dummies (equal
# neighbours for the divider's ratio, alpha), then RF and RV.
set nres [expr {[llength $GRES] / 4}]
set devx [expr {$cvx - $cv_half - 2.0}]            ;# east end of the bias devices
set rx [expr {$devx - 12.0 - ($nres - 1) * $P(res_pitch)}]
foreach {name lk bnet tnet} $GRES {
    set cell $C(res,$name)
    lassign [lab $cell R1] - yt
    lassign [lab $cell R2] - yb
    set oy [expr {$res_top - $yt}]
    place $cell $rx $oy $name
    tap gb $tnet $rx $res_top
    set ybot [expr {$oy + $yb}]
    M 2 [expr {$rx - 0.18}] [expr {$ybot - 0.18}] [expr {$rx + 0.9}] [expr {$ybot + 0.18}]
    tap gb $bnet [expr {$rx + 0.8}] $ybot
    set rx [expr {$rx + $P(res_pitch)}]
}
# MR, the replica (one pair finger as a diode): gate to drain on metal1, drain and source north to the band.
set grep [mosgeo $C(rep) 1]
set mrx [expr {$devx - 9.0}]
set mroy [expr {$res_top - 1.0 - 0.5 - [dict get $grep yg]}]
place $C(rep) $mrx $mroy MR
set xd [colx $grep $mrx 0]; set xs [colx $grep $mrx 1]
set yg [expr {$mroy + [dict get $grep yg]}]; set yc [expr {$mroy + [dict get $grep yc]}]
M 1 [expr {$xd - 0.15}] [expr {$yg - 0.35}] $mrx [expr {$yg + 0.08}]
tap gb REP $xd $yc
tap gb VSS $xs $yc
# Substrate tie beside MR.
set t1 [expr {$mrx + 1.6}]
ptap $t1 [expr {$yc - 4.0}] [expr {$t1 + 0.3}] [expr {$yc + 4.0}] 1
V 1 [expr {$t1 - 0.05}] [expr {$yc + 3.4}] [expr {$t1 + 0.35}] [expr {$yc + 3.9}]
tap gb VSS [expr {$t1 + 0.15}] [expr {$yc + 3.4}] 0.4
# Range switches MSH, MSL (hv pmos, well on VDD), turned over so that the gates face south to the RH/RL pins and
# the drains and sources go north to the band.
set gsw [mosgeo $C(swp) 1]
set k 0
foreach {name gnet snet} {MSH RL TAPH MSL RH TAPL} {
    set ox [expr {$devx - 4.5 + $k * 3.0}]
    set oy [expr {$res_top - 3.0 + [dict get $gsw yc]}]
    place $C(swp) $ox $oy $name 180
    # Turned over: columns and gate mirror through the origin.
    set xdd [expr {$ox - [dict get $gsw x0]}]; set xss [expr {$xdd - [dict get $gsw pitch]}]
    set yc [expr {$oy - [dict get $gsw yc]}]; set yg [expr {$oy - [dict get $gsw yg]}]
    tap gb VBS $xdd $yc
    tap gb $snet $xss $yc
    gatevia [expr {($xdd + $xss) / 2.0}] $yg -1
    lappend msg $gnet [expr {($xdd + $xss) / 2.0}] [expr {$yg + 0.03}]
    set sw_yc $yc; set sw_yg $yg
    incr k
}
# NWell over both switches with its n-tap strip between them, tied to VDD.
set nwx1 [expr {$devx - 4.5 - 1.6}]; set nwx2 [expr {$devx - 1.5 + 1.6}]
R nwell $nwx1 [expr {$sw_yg - 1.2}] $nwx2 [expr {$sw_yc + 1.6}]
set ntx [expr {$devx - 3.0}]
ntap [expr {$ntx - 0.5}] [expr {$sw_yc - 0.8}] [expr {$ntx + 0.5}] [expr {$sw_yc + 0.7}] 1
V 1 [expr {$ntx - 0.15}] [expr {$sw_yc + 0.2}] [expr {$ntx + 0.15}] [expr {$sw_yc + 0.6}]
tap gb VDD $ntx [expr {$sw_yc + 0.2}] 0.3
band rng [expr {$sw_yg - 1.6}] -1 {RH RL}
foreach {gn xg yg} $msg { tap rng $gn $xg $yg 0.3 }
# CV: top plate (VB) by a TopMetal1 tab to a via stack under the band, which the VB strap (metal4) from Rb lands
# on; bottom plate (VSS) by a metal5 tab north to the VSS rail.
set cvtop [expr {$cvy + $P(cv_w) / 2.0 - 0.2}]
set sty1 [expr {$res_top - 3.7}]; set sty2 [expr {$res_top - 0.7}]
tv2 $vbx [expr {$cvtop - 4.0}]
tv2 $vbx [expr {($sty1 + $sty2) / 2.0}]
M 7 [expr {$vbx - 1.5}] [expr {$cvtop - 4.0}] [expr {$vbx + 1.5}] [expr {($sty1 + $sty2) / 2.0}]
M 6 [expr {$vbx - 1.5}] [expr {$sty1 - 0.4}] [expr {$vbx + 1.5}] [expr {$sty2 + 0.4}]
M 5 [expr {$vbx - 1.5}] $sty1 [expr {$vbx + 1.5}] $sty2
V 5 [expr {$vbx - 1.0}] [expr {$sty1 + 0.1}] [expr {$vbx + 1.0}] [expr {$sty2 - 0.1}]
stack 2 5 [expr {$vbx - 1.0}] [expr {$sty1 + 0.1}] [expr {$vbx + 1.0}] [expr {$sty2 - 0.1}]
M 4 [expr {$vbx - 0.5}] [expr {$sty1 + 0.1}] [expr {$vbx + 0.5}] [expr {$vb_y + 0.5}]
tap gb VB [expr {$vbx - 0.8}] [expr {$sty2 - 0.1}] 0.3
set cvvx [expr {$cvx + $cv_half - 4.0}]
M 5 [expr {$cvvx - 1.5}] [expr {$cvy + $cv_half - 1.0}] [expr {$cvvx + 1.5}] [expr {$vss_y2 - 0.5}]
stack 1 5 [expr {$cvvx - 1.5}] [expr {$vss_y1 + 0.5}] [expr {$cvvx + 1.5}] [expr {$vss_y2 - 0.5}]
# Ctail.
set ct_half [expr {$P(ct_w) / 2.0 + 0.6}]
set ctx [expr {$cvx + $cv_half + 2.5 + $ct_half}]
set cty [expr {$vss_y1 - 1.5 - $ct_half}]
place $C(ct) $ctx $cty CT
set cttop [expr {$cty + $P(ct_w) / 2.0 - 0.2}]
foreach xx [list [expr {$ctx - 2.0}] [expr {$ctx + 2.0}]] {
    tv2 $xx [expr {$cttop - 4.0}]
    tv2 $xx [expr {($tail_y1 + $tail_y2) / 2.0}]
}
M 7 [expr {$ctx - 3.5}] [expr {$cttop - 5.5}] [expr {$ctx + 3.5}] [expr {($tail_y1 + $tail_y2) / 2.0 + 1.5}]
M 6 [expr {$ctx - 3.5}] [expr {$tail_y1 - 0.3}] [expr {$ctx + 3.5}] [expr {$tail_y2 + 0.3}]
M 5 [expr {$ctx - 3.5}] [expr {$tail_y1 + 0.3}] [expr {$ctx + 3.5}] [expr {$tail_y2 - 0.3}]
stack 3 5 [expr {$ctx - 3.0}] [expr {$tail_y1 + 0.4}] [expr {$ctx + 3.0}] [expr {$tail_y2 - 0.4}]
V 5 [expr {$ctx - 3.0}] [expr {$tail_y1 + 0.5}] [expr {$ctx + 3.0}] [expr {$tail_y2 - 0.5}]
foreach xx [list [expr {$ctx - 20.0}] [expr {$ctx + 20.0}]] {
    M 5 [expr {$xx - 3.0}] [expr {$cty + $ct_half - 1.0}] [expr {$xx + 3.0}] [expr {$vss_y2 - 0.5}]
    stack 1 5 [expr {$xx - 3.0}] [expr {$vss_y1 + 0.5}] [expr {$xx + 3.0}] [expr {$vss_y2 - 0.5}]
}
# The band's VSS joins the VSS rail above at its east end.
band_draw gb [dict create VB [list [expr {$vbx + 0.3}]]]
band_draw rng
set xv [expr {[lindex $::RAILX(gb,VSS) 1] + 0.5}]
M 3 [lindex $::RAILX(gb,VSS) 1] {*}[list [lindex [rail gb VSS] 0]] [expr {$xv + 0.4}] [lindex [rail gb VSS] 1]
stack 1 3 [expr {$xv - 0.4}] [lindex [rail gb VSS] 0] [expr {$xv + 0.4}] [lindex [rail gb VSS] 1]
M 1 [expr {$xv - 0.4}] [lindex [rail gb VSS] 0] [expr {$xv + 0.4}] [expr {$vss_y1 + 0.5}]
foreach n {VDD} {
    lassign [rail gb $n] y1 y2
    pin $n metal3 [expr {[lindex $::RAILX(gb,$n) 0] + 0.2}] [expr {($y1 + $y2) / 2.0}]
}
foreach n {RH RL} {
    lassign [rail rng $n] y1 y2
    pin $n metal3 [expr {[lindex $::RAILX(rng,$n) 0] + 0.2}] [expr {($y1 + $y2) / 2.0}]
}

# ================================================================================================================
# EXTBlock (111/0) over every rppd: Magic does not write it, and without it the resistor is no device. The marks
# go into a small GDS cell of their own (scripts/gdswrite.tcl), read back with 'gds readonly true' so that Magic
# copies it into its output as it is. Each mark covers the resistor's poly, body and heads, with 0.18 um to spare
# (Rppd.d).
# ================================================================================================================
source [file join [file dirname [file normalize [info script]]] .. scripts gdswrite.tcl]
if {[info exists env(OUT)]} { set out $env(OUT) } else { set out build/gds/core.gds }
file mkdir [file dirname $out]
set marks {}
foreach b $RPPD {
    lassign $b x1 y1 x2 y2
    lappend marks [list box 111 0 [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
}
set extgds [file rootname $out]_extblock.gds
gdsw::write $extgds [list [list core_extblock $marks]]
gds readonly true
gds read $extgds
load core
place core_extblock 0 0 extblock

# ================================================================================================================
# Write
# ================================================================================================================
select top cell
puts "core bbox (um): [box values]"
gds write $out
set nfb [feedback count]
for {set i 1} {$i <= $nfb} {incr i} {
    feedback find $i
    puts "core.tcl: GDS output problem at [box values]: [feedback why]"
}
if {$nfb > 0} { error "$nfb problems in the GDS output" }
puts "wrote $out"
quit -noprompt
