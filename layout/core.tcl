# core.tcl: the drawn core (pair, gate bias, tail DAC) from the kit's Magic generators

# ================================================================================================================
# Parameters (um). Sizes follow the schematics; the reasons for them are beside the devices there.
# ================================================================================================================
array set P {
    pair_w 10.0   pair_l 0.45  pair_nf 2    pair_m 10
    pair_dum_nf 2 pair_dpitch 2.6  pair_qgap 1.4  pair_dum_gap 1.0
    cc_w 17.92    cc_l 26.74   cc_nx 3  cc_ny 3
    ct_w 19.18    ct_l 21.70   ct_nx 2  ct_ny 2
    cv_w 15.40    cv_l 21.70   cv_nx 2  cv_ny 2
    cf2_w 20.44   cf2_l 21.70  cf2_nx 3 cf2_ny 2
    cn_w 12.88    cn_l 24.22   cn_nx 2  cn_ny 1
    cf_w 4.06     cf_l 7.84    cf_nx 2  cf_ny 1
    cap_gap 0.6
    rb_w 0.5      rb_l 26.97
    unit_w 2.5    unit_l 0.5   unit_nf 4   unit_gap 0.6
    ped 17        bits 5       dac_dum 1
    mr_w 2.5      mr_l 0.5
    rep_w 10.0    rep_l 0.45
    swp_w 1.0     swp_l 0.45
    res_w 0.5
    rf_l 41.57 r1_l 3.62 r2_l 11.40 r3_l 62.00 rv_l 19.19
    rls_l 280.0   rt_l 100.0   rx_w 1.0  rx_l 77.0   rnt_l 95.0
    res_pitch 2.4 res_stagger 1.2
    rail_h 0.5    rail_pitch 0.9
    dev_gap 0.8   well_gap 2.0
}
# Tail row (xschem/tail.sch), west to east: type name w l nf drain gate source. w is the finger width; a device
# drawn as two cells (M5, M6, M6D of m = 12) is two lines of nf 6. "|" starts a new group: nmos groups sit on a
# substrate tie strip, pmos groups in one NWell on VDDL with its n-tap strip.
#   switches: each bit's pull-down (to the park line GP, gate P) and nmos pass device (gate S) together, then the pmos
#           halves of the TGs (gate P) in their well; MGPD, GP's standby pull-down, beside MENPD;
#   driver: M6D | M6 | M6R | M6 | M6D, so the replica diode M6R sits at the centroid of the line diode M6 and both
#           see the same neighbours (the dummy diode M6D on the outsides); M5 | M5R | M5 likewise for the PMOS; the park
#           line's diode M6P (four units' fingers, the units' orientation) and its source M5P (four cells of one finger:
#           the generator's two-finger cell of this size writes contacts that Magic's GDS output rejects) beside them;
#   amplifier: MN1 beside MN2, MP3 beside MP4, MLS1 beside MLS2 (matched pairs side by side, same orientation);
#   pull-up: MIN, MIN2, MIP, MIP2, MBS, MB.
set TAILROW {
    n MPD0  2.0  0.13 1  GB0 P0  GP
    n MSN0  4.0  0.13 1  GE  S0  GB0
    n MPD1  4.0  0.13 1  GB1 P1  GP
    n MSN1  8.0  0.13 1  GE  S1  GB1
    n MPD2  8.0  0.13 1  GB2 P2  GP
    n MSN2  8.0  0.13 2  GE  S2  GB2
    n MPD3  8.0  0.13 2  GB3 P3  GP
    n MSN3  8.0  0.13 4  GE  S3  GB3
    n MPD4  8.0  0.13 4  GB4 P4  GP
    n MSN4  8.0  0.13 8  GE  S4  GB4
    n MENPD 2.0  0.13 1  GE  ENB VSS
    n MGPD  1.0  0.13 1  GP  ENB VSS
    |
    p MSP0  4.0  0.13 1  GE  P0  GB0
    p MSP1  8.0  0.13 1  GE  P1  GB1
    p MSP2  8.0  0.13 2  GE  P2  GB2
    p MSP3  8.0  0.13 4  GE  P3  GB3
    p MSP4  8.0  0.13 8  GE  P4  GB4
    |
    n M6DW  1.0  2.0  6  DD  DD  VSS
    n M6W   1.0  2.0  6  GE  GE  VSS
    n M6R   1.0  2.0  1  GM  GM  VSS
    n M6E   1.0  2.0  6  GE  GE  VSS
    n M6DE  1.0  2.0  6  DD  DD  VSS
    n M6P   2.5  0.5  16 GP  GP  VSS
    n MN1   2.0  2.0  1  NM  XRS NS
    n MN2   2.0  2.0  1  N1  XS  NS
    n MIN   2.5  0.5  1  K   GE  VSS
    n MIN2  1.0  0.13 1  KB  K   VSS
    |
    p M5W   6.0  2.0  6  D5  N1  VDDL
    p M5R   6.0  2.0  1  D5R N1  VDDL
    p M5E   6.0  2.0  6  D5  N1  VDDL
    p M5P1  6.0  2.0  1  GP  N1  VDDL
    p M5P2  6.0  2.0  1  GP  N1  VDDL
    p M5P3  6.0  2.0  1  GP  N1  VDDL
    p M5P4  6.0  2.0  1  GP  N1  VDDL
    p MSAR  1.33 0.13 1  GM  VSS D5R
    p MSA   8.0  0.13 2  GE  ENB D5
    p MSB   8.0  0.13 2  DD  EN  D5
    p MP3   2.0  2.0  1  NM  NM  VDDL
    p MP4   2.0  2.0  1  N1  NM  VDDL
    p MLS1  3.0  0.5  1  VSS XR  XRS
    p MLS2  3.0  0.5  1  VSS IREF XS
    p MIP   0.3  4.0  1  K   GE  VDDL
    p MIP2  2.0  0.13 1  KB  K   VDDL
    p MBS   8.0  0.13 1  VB2 ENB VDDL
    p MB    8.0  0.13 1  GE  KB  VB2
}
# Interlock row (row C2, xschem/tail.sch), as above: each bit's cross-coupled NOR pair, S = NOR(DB, P) and
# P = NOR(DL, S) with DL = NOT DB (MNI, MPI), the nmos of all five bits in one group on their tie strip, the pmos
# (SM, PM the stacks' middle nodes) in one NWell; bit by bit west to east, so each bit's S, P and DL run short.
# MNSAk 1/5 um (MNSA4 1/3 um): S falls over a few ns, so a leaving bit holds GE until the arriving one has its gate
# charge (xschem/tail.sch gives the runs).
set BBMROW {
    n MNSA0 1.0  5.0  1  S0  D0B VSS
    n MNSB0 1.0  0.13 1  S0  P0  VSS
    n MNPA0 1.0  0.13 1  P0  DL0 VSS
    n MNPB0 1.0  0.13 1  P0  S0  VSS
    n MNI0  1.0  0.13 1  DL0 D0B VSS
    n MNSA1 1.0  5.0  1  S1  D1B VSS
    n MNSB1 1.0  0.13 1  S1  P1  VSS
    n MNPA1 1.0  0.13 1  P1  DL1 VSS
    n MNPB1 1.0  0.13 1  P1  S1  VSS
    n MNI1  1.0  0.13 1  DL1 D1B VSS
    n MNSA2 1.0  5.0  1  S2  D2B VSS
    n MNSB2 1.0  0.13 1  S2  P2  VSS
    n MNPA2 1.0  0.13 1  P2  DL2 VSS
    n MNPB2 1.0  0.13 1  P2  S2  VSS
    n MNI2  1.0  0.13 1  DL2 D2B VSS
    n MNSA3 1.0  5.0  1  S3  D3B VSS
    n MNSB3 1.0  0.13 1  S3  P3  VSS
    n MNPA3 1.0  0.13 1  P3  DL3 VSS
    n MNPB3 1.0  0.13 1  P3  S3  VSS
    n MNI3  1.0  0.13 1  DL3 D3B VSS
    n MNSA4 1.0  3.0  1  S4  D4B VSS
    n MNSB4 1.0  0.13 1  S4  P4  VSS
    n MNPA4 1.0  0.13 1  P4  DL4 VSS
    n MNPB4 1.0  0.13 1  P4  S4  VSS
    n MNI4  1.0  0.13 1  DL4 D4B VSS
    |
    p MPSA0 2.0  0.13 1  SM0 D0B VDDL
    p MPSB0 2.0  0.13 1  S0  P0  SM0
    p MPPA0 2.0  0.13 1  PM0 DL0 VDDL
    p MPPB0 2.0  0.13 1  P0  S0  PM0
    p MPI0  2.0  0.13 1  DL0 D0B VDDL
    p MPSA1 2.0  0.13 1  SM1 D1B VDDL
    p MPSB1 2.0  0.13 1  S1  P1  SM1
    p MPPA1 2.0  0.13 1  PM1 DL1 VDDL
    p MPPB1 2.0  0.13 1  P1  S1  PM1
    p MPI1  2.0  0.13 1  DL1 D1B VDDL
    p MPSA2 2.0  0.13 1  SM2 D2B VDDL
    p MPSB2 2.0  0.13 1  S2  P2  SM2
    p MPPA2 2.0  0.13 1  PM2 DL2 VDDL
    p MPPB2 2.0  0.13 1  P2  S2  PM2
    p MPI2  2.0  0.13 1  DL2 D2B VDDL
    p MPSA3 2.0  0.13 1  SM3 D3B VDDL
    p MPSB3 2.0  0.13 1  S3  P3  SM3
    p MPPA3 2.0  0.13 1  PM3 DL3 VDDL
    p MPPB3 2.0  0.13 1  P3  S3  PM3
    p MPI3  2.0  0.13 1  DL3 D3B VDDL
    p MPSA4 2.0  0.13 1  SM4 D4B VDDL
    p MPSB4 2.0  0.13 1  S4  P4  SM4
    p MPPA4 2.0  0.13 1  PM4 DL4 VDDL
    p MPPB4 2.0  0.13 1  P4  S4  PM4
    p MPI4  2.0  0.13 1  DL4 D4B VDDL
}
# Tail resistor rows (row D), top to bottom: each row west to east, name length width net net. RLS1 and RLS2 set
# the two level shifters' currents: side by side between dummy rows. Dummies have both heads on VSS.
set TAILRES {
    {DT1 rls_l res_w VSS VSS}
    {RLS1 rls_l res_w VDDL XRS}
    {RLS2 rls_l res_w VDDL XS}
    {DT2 rls_l res_w VSS VSS}
    {RF rt_l res_w TAIL XR  RF2 rt_l res_w TAIL XR2  RX rx_l rx_w IREF XR2}
    {RNT rnt_l res_w NS VSS}
}
# Gate-bias resistor rows (xschem/gbias.sch), top to bottom, as above: the string R1, R2, R3 (the divider that
# sets alpha) in rows of its own between dummy rows, RF and RV below.
set GBRES {
    {DG1 r3_l res_w VSS VSS}
    {R3 r3_l res_w TAPH REP}
    {R1 r1_l res_w VDD TAPL  R2 r2_l res_w TAPL TAPH}
    {DG2 r3_l res_w VSS VSS}
    {RF rf_l res_w VDD REP  RV rv_l res_w VBS VB}
}

foreach k {pair_nf pair_m unit_nf ped bits dac_dum cc_nx cc_ny ct_nx ct_ny cv_nx cv_ny cf2_nx cf2_ny cn_nx cn_ny cf_nx cf_ny} {
    if {![string is integer -strict $P($k)] || $P($k) < 1} { error "parameter $k must be a positive count, not '$P($k)'" }
}
# Unit cmims (Ctail is ct_nx x ct_ny units at each end of the TAIL bus): each side at most 30 um (Magic's TopMetal1
# width without slots, Slt.c) and on the TopVia1 grid, 1.26 m + 1.54 um: Magic reads a GDS plate's contacts back as
# the via array grown by 0.36 um, which covers the whole TopMetal1 plate only on this grid (else MIM.e).
foreach c {cc ct cv cf2 cn cf} {
    foreach d {w l} {
        set v $P(${c}_$d)
        set m [expr {($v - 1.54) / 1.26}]
        if {$v > 30.0 || abs($m - round($m)) > 1e-6} { error "${c}_$d = $v um: a unit cmim side must be 1.26 m + 1.54 um and at most 30 um" }
    }
}
if {$P(pair_nf) != 2} { error "pair_nf: the pair's devices are two-finger devices (shared drain in the middle)" }

# ================================================================================================================
# Helpers
# ================================================================================================================
# A coordinate in um on the 5 nm grid, as text.
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
# Set the box over a rectangle in um, corners in any order.
proc bx {x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
}
# Paint one rectangle of a layer.
proc R {type x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $type }
# Paint a via area from metal n to n+1 (cuts are filled in on output).
proc V {n x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint via$n }
# Paint via areas from metal lo up to metal hi.
proc stack {lo hi x1 y1 x2 y2} { for {set n $lo} {$n < $hi} {incr n} { V $n $x1 $y1 $x2 $y2 } }
set METAL {0 - 1 metal1 2 metal2 3 metal3 4 metal4 5 metal5 6 metal6 7 metal7}
# Paint one rectangle of metal n.
proc M {n x1 y1 x2 y2} { R [dict get $::METAL $n] $x1 $y1 $x2 $y2 }

# Device cells from the kit's generators, one cell per parameter set.
proc dev {gen args} {
    set key "$gen $args"
    if {![info exists ::DEVCELL($key)]} {
        set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
        set ::DEVCELL($key) $cell
        # Read the port labels now: findlabel stops finding them once later generators have run.
        load $cell
        select top cell
        set ::BBOX($cell) [box values]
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
        puts "core.tcl rppd: $name at [box values]"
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
# x of column i of a device placed at ox.
proc colx {geo ox i} { return [expr {$ox + [dict get $geo x0] + $i * [dict get $geo pitch]}] }
# Gate via over a gate bar or pad: via1 pad 0.3 x 0.3, 0.22 above the diffusion's metal2 (M2.b), on the bar's m1.
proc gatevia {x yg {dir 1}} {
    V 1 [expr {$x - 0.15}] [expr {$yg - $dir * 0.03}] [expr {$x + 0.15}] [expr {$yg + $dir * 0.27}]
}
# TopVia2 landing: via6 area 2 x 2 um with TopMetal1 and TopMetal2 0.5 um around. Cap top plates are reached from
# TopMetal2 through one of these at each unit's centre, so no added TopMetal1 comes near a MIM edge (MIM.e).
proc tv2 {x y} {
    M 6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    M 7 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    V 6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}
# Drop from TopMetal2 at (x, y) down to metal4 (a link) or, with lo 3, onto a metal3 rail under it: pads grow
# with the level so that every via keeps its enclosure; the metal4 pad is booked against the links.
proc drop {x y {lo 4}} {
    tv2 $x $y
    V 5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    M 5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    V 4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    M 4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    book4 [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$y - 0.5}] [expr {$y + 0.5}] drop
    if {$lo == 3} { V 3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
}
# Substrate tie: contact strip with its implant (0.07 around) and metal1.
proc ptap {x1 y1 x2 y2 {hv 0}} {
    set c [expr {$hv ? "hvpsc" : "psc"}]; set d [expr {$hv ? "hvpsd" : "psd"}]
    R $d [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    R $c $x1 $y1 $x2 $y2
    M 1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}
# Well tie, as ptap.
proc ntap {x1 y1 x2 y2 {hv 0}} {
    set c [expr {$hv ? "hvnsc" : "nsc"}]; set d [expr {$hv ? "hvnsd" : "nsd"}]
    R $d [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    R $c $x1 $y1 $x2 $y2
    M 1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}
# Define a band of metal3 rails, one per net, from y0 in direction dir; each terminal goes straight to its rail.
proc band {name y0 dir nets} {
    set i 0
    foreach n $nets {
        set y [expr {$y0 + $dir * $i * $::P(rail_pitch)}]
        dict set ::BAND($name) $n [list [expr {min($y, $y + $dir * $::P(rail_h))}] [expr {max($y, $y + $dir * $::P(rail_h))}]]
        incr i
    }
}
# A net's rail in a band: its y1 and y2.
proc rail {name net} { return [dict get $::BAND($name) $net] }
# A band's y extent.
proc bandspan {name} {
    set ys {}
    dict for {n yy} $::BAND($name) { lappend ys {*}$yy }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
# Every stub is checked against the stubs of other nets drawn so far (metal2 space 0.21 um, M2.b): a slip in a
# placement is an error here, not a short for LVS to find.
set STUBS {}
# Draw a metal2 stub from a terminal (x, y) to its net's rail in a band, with a via2 on the rail.
proc tap {name net x y {w 0.2}} {
    if {![dict exists $::BAND($name) $net]} { error "band $name has no rail $net" }
    lassign [rail $name $net] r1 r2
    set ye [expr {$y < $r1 ? $r2 : $r1}]
    set sx1 [expr {$x - $w/2}]; set sx2 [expr {$x + $w/2}]
    set sy1 [expr {min($y, $ye)}]; set sy2 [expr {max($y, $ye)}]
    foreach st $::STUBS {
        lassign $st ox1 ox2 oy1 oy2 onet
        if {$onet eq $net} continue
        if {$sx1 < $ox2 + 0.21 && $sx2 > $ox1 - 0.21 && $sy1 < $oy2 + 0.21 && $sy2 > $oy1 - 0.21} {
            error "stub of $net at x [g $x] (band $name, y [g $sy1] .. [g $sy2]) meets the stub of $onet at x [g $ox1] .. [g $ox2] (y [g $oy1] .. [g $oy2])"
        }
    }
    lappend ::STUBS [list $sx1 $sx2 $sy1 $sy2 $net]
    M 2 [expr {$x - $w/2}] $y [expr {$x + $w/2}] $ye
    V 2 [expr {$x - $w/2}] $r1 [expr {$x + $w/2}] $r2
    lappend ::SPAN($name,$net) [expr {$x - $w/2}] [expr {$x + $w/2}]
}
# Paint each rail of a band over the span of its taps and links.
proc band_draw {name} {
    dict for {net yy} $::BAND($name) {
        if {![info exists ::SPAN($name,$net)]} continue
        set xs $::SPAN($name,$net)
        lassign $yy y1 y2
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]; set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        M 3 $x1 $y1 $x2 $y2
        set ::RAILX($name,$net) [list $x1 $x2]
    }
}
# Metal4 bookings (links, drop pads, straps): x1 x2 y1 y2 what.
set M4 {}
# Book a metal4 area.
proc book4 {x1 x2 y1 y2 what} { lappend ::M4 [list $x1 $x2 $y1 $y2 $what] }
# The x nearest to xw at which a 0.4 um line from y1 to y2 keeps 0.5 um from every booking whose y range it meets.
proc free4 {xw y1 y2} {
    for {set k 0} {$k < 2000} {incr k} {
        foreach s {1 -1} {
            set x [expr {$xw + $s * $k * 0.1}]
            set ok 1
            foreach b $::M4 {
                lassign $b bx1 bx2 by1 by2
                if {$by2 < $y1 - 0.5 || $by1 > $y2 + 0.5} continue
                if {$x + 0.2 + 0.5 > $bx1 && $x - 0.2 - 0.5 < $bx2} { set ok 0; break }
            }
            if {$ok} { return $x }
        }
    }
    error "no free metal4 column near $xw for y $y1 .. $y2"
}
# Link: one vertical metal4 line joining a net's rails in the given bands, with a via3 on each rail; the rails are
# extended to it. Its x is the mean of the net's taps, moved to the nearest free column.
proc link {net bands {xw ""}} {
    set ys {}; set xs {}
    foreach b $bands {
        lappend ys {*}[rail $b $net]
        if {[info exists ::SPAN($b,$net)]} { lappend xs {*}$::SPAN($b,$net) }
    }
    if {$xw eq ""} {
        if {![llength $xs]} { error "link $net: no taps in $bands" }
        set xw [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    }
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    set x [free4 $xw $y1 $y2]
    M 4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    book4 [expr {$x - 0.2}] [expr {$x + 0.2}] $y1 $y2 "link $net"
    foreach b $bands {
        lassign [rail $b $net] r1 r2
        V 3 [expr {$x - 0.2}] $r1 [expr {$x + 0.2}] $r2
        lappend ::SPAN($b,$net) [expr {$x - 0.2}] [expr {$x + 0.2}]
    }
    return $x
}
# The ports, and the rppd outlines for the EXTBlock marks.
set PORTS {}
set RPPD {}
# Port label on a metal at a point.
proc pin {name layer x y} {
    bx $x $y $x $y
    label $name c $layer
    select area label
    port make
    select clear
    lappend ::PORTS $name
}
# Label a port on the west end of its rail in a band.
proc railpin {band net} {
    lassign [rail $band $net] y1 y2
    pin $net metal3 [expr {[lindex $::RAILX($band,$net) 0] + 0.2}] [expr {($y1 + $y2) / 2.0}]
}

# Cap array: nx x ny unit cmims, lower-left corner at (x0, y0), pitch one unit cell plus cap_gap (TopMetal1 plates
# 1.6 + gap apart, TM1.b), the gaps filled with metal5 so the bottom plates are one piece. Returns the units'
# centres and the array's outline {x1 y1 x2 y2}.
proc caparray {name cell nx ny x0 y0} {
    lassign [capsize $cell 1 1] cw ch
    set px [expr {$cw + $::P(cap_gap)}]
    set py [expr {$ch + $::P(cap_gap)}]
    set cs {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set cx [expr {$x0 + $cw / 2.0 + $i * $px}]
            set cy [expr {$y0 + $ch / 2.0 + $j * $py}]
            place $cell $cx $cy ${name}_$i$j
            lappend cs [list $cx $cy]
        }
    }
    set x2 [expr {$x0 + $nx * $px - $::P(cap_gap)}]
    set y2 [expr {$y0 + $ny * $py - $::P(cap_gap)}]
    M 5 $x0 $y0 $x2 $y2
    return [list $cs [list $x0 $y0 $x2 $y2]]
}
# An array's outline, width and height, from its unit cell.
proc capsize {cell nx ny} {
    lassign $::BBOX($cell) bx1 by1 bx2 by2
    return [list [expr {$nx * ($bx2 - $bx1 + $::P(cap_gap)) - $::P(cap_gap)}] [expr {$ny * ($by2 - $by1 + $::P(cap_gap)) - $::P(cap_gap)}]]
}
# TopMetal2 over an array's top plates: a landing at each unit's centre, a strap down each column and one across
# the middle row.
proc capmesh {cs} {
    set cols {}; set rows {}
    foreach c $cs {
        lassign $c x y
        dict lappend cols $x $y
        dict lappend rows $y $x
    }
    dict for {x ys} $cols {
        if {[llength $ys] > 1} {
            M 7 [expr {$x - 1.5}] [tcl::mathfunc::min {*}$ys] [expr {$x + 1.5}] [tcl::mathfunc::max {*}$ys]
        }
    }
    set ysorted [lsort -real [dict keys $rows]]
    set ym [lindex $ysorted [expr {[llength $ysorted] / 2}]]
    set xs [dict get $rows $ym]
    if {[llength $xs] > 1} {
        M 7 [tcl::mathfunc::min {*}$xs] [expr {$ym - 1.5}] [tcl::mathfunc::max {*}$xs] [expr {$ym + 1.5}]
    }
    return $ym
}
# Resistor rows, horizontal, heads up to a band above: rows top to bottom from ytop, pitch res_pitch, each row's
# start moved east by res_stagger from the row above so no head stub crosses another head. Returns the rows' x extent.
proc resrows {band rows x0 ytop} {
    set xe $x0
    set k 0
    set heads {}
    foreach row $rows {
        set rowheads {}
        set y [expr {$ytop - $k * $::P(res_pitch)}]
        set x [expr {$x0 + $k * $::P(res_stagger)}]
        foreach {name lk wk n1 n2} $row {
            set L $::P($lk); set W $::P($wk)
            set cell [dev rppd w $W l $L bar 0 guard 0]
            lassign [lab $cell R1] - h
            set cx [expr {$x + 0.6 + $h}]
            place $cell $cx $y ${band}_$name 90
            # Turned by 90: heads at cx -+ h. A head's stub goes up past the rows above: no head of theirs there.
            foreach xh [list [expr {$cx - $h}] [expr {$cx + $h}]] {
                foreach xo $heads {
                    if {abs($xh - $xo) < 0.8} { error "resistor rows: $name's head at [g $xh] is under a head at [g $xo]" }
                }
            }
            tap $band $n1 [expr {$cx - $h}] $y 0.3
            tap $band $n2 [expr {$cx + $h}] $y 0.3
            lappend rowheads [expr {$cx - $h}] [expr {$cx + $h}]
            set x [expr {$cx + $h + 2.6}]
        }
        set xe [expr {max($xe, $x)}]
        lappend heads {*}$rowheads
        incr k
    }
    return [list $x0 $xe]
}

# Place a row of MOS devices from a table (type name w l nf d g s, "|" between groups): diffusion tops at ytop, gates
# tapped up to band gb, sources and drains down to band sb. Returns per-group {type x1 x2 ybottom}.
proc mosrow {table x0 ytop gb sb} {
    set groups {}
    set cur {}
    foreach line [split [string trim $table] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$line eq "|"} { lappend groups $cur; set cur {}; continue }
        if {[llength $line] != 8} { error "tail row: eight fields a device: '$line'" }
        lappend cur $line
    }
    lappend groups $cur
    set x $x0
    set out {}
    set first 1
    foreach grp $groups {
        set type [lindex $grp 0 0]
        if {!$first} { set x [expr {$x + $::P(well_gap)}] }
        set first 0
        set gx1 $x; set ybot $ytop
        foreach d $grp {
            lassign $d t name w l nf dn gn sn
            if {$t ne $type} { error "tail row: $name is $t in a group of $type" }
            set gen [expr {$t eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            set cell [dev $gen w $w l $l nf $nf m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 guard 0]
            set geo [mosgeo $cell $nf]
            set ncol [dict get $geo ncol]
            set span [expr {($ncol - 1) * [dict get $geo pitch]}]
            set dw [expr {$span + 0.30}]
            set ox [expr {$x + 0.15 - [dict get $geo x0]}]
            set oy [expr {$ytop - $w / 2.0 - [dict get $geo yc]}]
            place $cell $ox $oy $name
            set yc [expr {$oy + [dict get $geo yc]}]
            set yg [expr {$oy + [dict get $geo yg]}]
            for {set c 0} {$c < $ncol} {incr c} {
                tap $sb [expr {$c % 2 ? $sn : $dn}] [colx $geo $ox $c] $yc
                # a narrow device's contact metal is under Metal1's minimum area (M1.d): pad it downwards
                if {$w < 0.5} { M 1 [expr {[colx $geo $ox $c] - 0.15}] [expr {$yc - 0.3}] [expr {[colx $geo $ox $c] + 0.15}] [expr {$yc + 0.1}] }
            }
            if {$nf == 1} {
                set xg [expr {([colx $geo $ox 0] + [colx $geo $ox 1]) / 2.0}]
            } else {
                set xg [colx $geo $ox [midsrc $ncol]]
            }
            gatevia $xg $yg
            tap $gb $gn $xg [expr {$yg - 0.03}] 0.3
            puts "core.tcl tail row: $name at x [g $x] .. [g [expr {$x + $dw}]], gate via at ([g $xg], [g $yg])"
            set ybot [expr {min($ybot, $ytop - $w)}]
            set x [expr {$x + $dw + $::P(dev_gap)}]
            dict set ::TROW $name [list $xg $yg]
        }
        lappend out [list $type $gx1 [expr {$x - $::P(dev_gap)}] $ybot]
    }
    return $out
}

# ================================================================================================================
# Start
# ================================================================================================================
drc off

cellname rename (UNNAMED) core
load core
box 0 0 0 0

# ---- device cells ------------------------------------------------------------------------------------------------
# Not drawn: the estimated wire loads (CWP, CWN, CWG), which the LVS netlist drops (scripts/core_lvs.tcl).
# MOS: one gate bar on top (topc, conn_gates), no bottom contact. Pair: each device of two fingers has its own
# gate bar and contact (the kit's hv model puts its rgo in every device), drain in the middle on metal2, sources on
# metal2 (they cross the substrate tie strip to the TAIL bus). DAC units: drains on metal2, sources on metal1.
set C(pair)  [dev sg13_hv_nmos w $P(pair_w) l $P(pair_l) nf $P(pair_nf) m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 guard 0]
set C(pdum)  [dev sg13_hv_nmos w $P(pair_w) l $P(pair_l) nf $P(pair_dum_nf) m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 guard 0]
set C(unit)  [dev sg13_lv_nmos w $P(unit_w) l $P(unit_l) nf $P(unit_nf) m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 100 guard 0]
set C(udum)  [dev sg13_lv_nmos w $P(unit_w) l $P(unit_l) nf $P(unit_nf) m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 guard 0]
set C(mr)    [dev sg13_lv_nmos w $P(mr_w) l $P(mr_l) nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 100 guard 0]
set C(rep)   [dev sg13_hv_nmos w $P(rep_w) l $P(rep_l) nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 100 viadrn 100 guard 0]
set C(swp)   [dev sg13_hv_pmos w $P(swp_w) l $P(swp_l) nf 1 m 1 topc 1 botc 0 viagate 0 viasrc 100 viadrn 100 guard 0]
# Each unit cmim cell carries its own TopVia2 landing at its centre (TopMetal1 and TopMetal2 pads and the via,
# painted into the generator's cell): the cell above draws no TopMetal1 over a cap and joins the units on TopMetal2.
foreach c {cc ct cv cf2 cn cf} {
    set C($c) [dev cap_cmim w $P(${c}_w) l $P(${c}_l)]
    if {![info exists CAPTV($C($c))]} {
        load $C($c)
        tv2 0 0
        load core
        set CAPTV($C($c)) 1
    }
}
set C(rb)    [dev rppd w $P(rb_w) l $P(rb_l) bar 0 guard 0]

set G(pair) [mosgeo $C(pair) $P(pair_nf)]
set G(pdum) [mosgeo $C(pdum) $P(pair_dum_nf)]
set G(unit) [mosgeo $C(unit) $P(unit_nf)]
set G(mr)   [mosgeo $C(mr) 1]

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
# Row, west to east: dummy(s), leftover filler pairs, mirrored half, centre, half, fillers, dummy(s).
set eastHalf $order
set westHalf [lreverse $order]
set row {}
for {set i 0} {$i < $P(dac_dum)} {incr i} { lappend row DUM }
foreach n $leftover { lappend row $n }
lappend row {*}$westHalf $centre {*}$eastHalf
foreach n $leftover { lappend row DUM }
for {set i 0} {$i < $P(dac_dum)} {incr i} { lappend row DUM }
set nrow [llength $row]
# The row must hold each group's count: a slip in the assignment is an error here, not a wrong DAC.
dict for {n c} $groups {
    if {[llength [lsearch -all -exact $row $n]] != $c} { error "DAC row holds [llength [lsearch -all -exact $row $n]] units of $n, not $c" }
}
puts "core.tcl row: DAC row west to east: $row"
set ucol [dict get $G(unit) ncol]
set uspan [expr {($ucol - 1) * [dict get $G(unit) pitch]}]      ;# first to last column
set udiff [expr {$uspan + 0.30}]                                 ;# diffusion width (0.15 past the end contacts)
set upitch [expr {$udiff + $P(unit_gap)}]
set rowx0 [expr {-($nrow - 1) * $upitch / 2.0}]                  ;# centre of the first unit; row centred on x = 0

# Vertical stack of row A (y): VSS rail with its tie strip, unit diffusions, gate rails (band ug), TAIL bus.
set yA 0.0
set vss_y1 $yA; set vss_y2 [expr {$yA + 3.0}]
set udiff_y1 [expr {$vss_y2 + 0.8}]
set uoy [expr {$udiff_y1 + $P(unit_w) / 2.0 - [dict get $G(unit) yc]}]
set uyg [expr {$uoy + [dict get $G(unit) yg]}]
set ugnets {GE GB4 GB3 GB2 GB1 GB0 GM IREF}
band ug [expr {$uyg + 0.9}] 1 $ugnets
set tail_y1 [expr {$uyg + 0.9 + [llength $ugnets] * $P(rail_pitch) + 0.6}]
set tail_y2 [expr {$tail_y1 + 4.0}]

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
    tap ug $n $xs [expr {$uyg - 0.03}] 0.3
}
set dac_x1 [expr {$rowx0 - $udiff / 2}]
set dac_x2 [expr {$rowx0 + ($nrow - 1) * $upitch + $udiff / 2}]

# MR, the reference device (one unit finger), beside the row's west end on the unit rows' line: same orientation,
# same gate length, same surroundings on its east side, so I_unit = 4 x IREF holds against a gradient near the row.
# Drain up to IREF, gate (via east of the drain's stub, on the gate pad) up to GM, source down to the VSS rail.
set mrx [expr {$dac_x1 - 1.6}]
set mroy [expr {$udiff_y1 + $P(mr_w) / 2.0 - [dict get $G(mr) yc]}]
place $C(mr) $mrx $mroy MR
set mryg [expr {$mroy + [dict get $G(mr) yg]}]
set xd [colx $G(mr) $mrx 0]; set xs [colx $G(mr) $mrx 1]
M 1 [expr {$xs - 0.15}] [expr {$vss_y2 - 0.1}] [expr {$xs + 0.15}] [expr {$udiff_y1 + 0.3}]
tap ug IREF $xd [expr {$mroy + [dict get $G(mr) yc]}]
gatevia [expr {$mrx + 0.14}] $mryg
tap ug GM [expr {$mrx + 0.14}] [expr {$mryg - 0.03}] 0.3
set rowA_x1 [expr {$mrx - 2.0}]

# VSS rail (metal1) with its substrate tie strip under the units and MR (LU.b: every N+ of row A is within 20 um of
# it), and the TAIL bus: metal2 and metal3 joined by a via2 field, 4 um tall (the pair's and the DAC's current, ~8 mA
# at full scale), both out to the Ctail units at the row's ends.
set ct_cell $C(ct)
lassign [capsize $ct_cell $P(ct_nx) $P(ct_ny)] ct_aw ct_ah
set ctx1 [expr {$dac_x2 + 3.5}]                      ;# east Ctail array, west edge (the west one mirrors it)
set ctx2 [expr {$ctx1 + $ct_aw}]
M 1 [expr {-$ctx1 + 1.0}] $vss_y1 [expr {$ctx1 - 1.0}] $vss_y2
ptap [expr {$rowA_x1 + 0.3}] [expr {$vss_y1 + 1.35}] [expr {$dac_x2 + 0.7}] [expr {$vss_y1 + 1.65}]
M 2 [expr {-$ctx1 + 3.0}] $tail_y1 [expr {$ctx1 - 3.0}] $tail_y2
M 3 [expr {-$ctx1 + 3.0}] $tail_y1 [expr {$ctx1 - 3.0}] $tail_y2
V 2 $dac_x1 $tail_y1 $dac_x2 $tail_y2
pin VSS metal1 [expr {-$ctx1 + 1.2}] [expr {($vss_y1 + $vss_y2) / 2.0}]

# ---- Ctail: 2 units at each end of the TAIL bus, stacked below it, mirror images, so the 2 f0 current of the tail
# node has the same short path to either half; top plates by TopMetal2 straight up to a drop on the bus, bottom
# plates (one metal5 piece a side) by a metal5 tab onto the VSS rail's end.
set ct_y2 [expr {$tail_y1 - 1.5}]
set ct_y1 [expr {$ct_y2 - $ct_ah}]
foreach sx {-1 1} {
    set x0 [expr {$sx > 0 ? $ctx1 : -$ctx2}]
    lassign [caparray CT[expr {$sx > 0 ? "E" : "W"}] $ct_cell $P(ct_nx) $P(ct_ny) $x0 $ct_y1] cs obox
    set ym [capmesh $cs]
    set xs [lmap c $cs {lindex $c 0}]
    set cx [expr {$sx > 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    set ytb [expr {($tail_y1 + $tail_y2) / 2.0}]
    M 7 [expr {$cx - 1.5}] $ym [expr {$cx + 1.5}] $ytb
    set xb [expr {$sx * ($ctx1 - 4.5)}]
    M 7 [expr {min($cx, $xb) - 1.5}] [expr {$ytb - 1.5}] [expr {max($cx, $xb) + 1.5}] [expr {$ytb + 1.5}]
    drop $xb $ytb 3
    # bottom plate tab west (east) of the column onto the VSS rail, its via stack 1.3 um outside the plate
    set xt [expr {$sx * ($ctx1 - 1.3)}]
    M 5 [expr {$sx > 0 ? $xt - 0.5 : $xt + 0.5}] [expr {$vss_y1 + 0.3}] [expr {$sx > 0 ? $ctx1 + 1.0 : -$ctx1 - 1.0}] [expr {$vss_y2 - 0.3}]
    stack 1 5 [expr {$xt - 0.3}] [expr {$vss_y1 + 0.5}] [expr {$xt + 0.3}] [expr {$vss_y2 - 0.5}]
    M 4 [expr {$xt - 0.5}] [expr {$vss_y1 + 0.4}] [expr {$xt + 0.5}] [expr {$vss_y2 - 0.4}]
    book4 [expr {$xt - 0.5}] [expr {$xt + 0.5}] $vss_y1 $vss_y2 "ctail vss"
}

# ================================================================================================================
# Row B: the pair as a common-centroid quad A B B A (M1A M2A M2B M1B), each quarter pair_m separate devices of two
# fingers, with a dummy at each end, so that a gradient along the row cancels between M1 and M2 and every quarter
# sees the same neighbours. Each device: drain (middle column) north to its quarter's collector, sources south
# across the substrate tie strip to the TAIL bus, its own gate contact on the outer column away from the quad's
# centre (mirror images about x = 0) up to its gate rail.
# ================================================================================================================
set quad {M1A A M2A B M2B B M1B A}
if {[llength $quad] != 8 || [lsort [lmap {n s} $quad {set s}]] ne {A A B B}} { error "the quad must be four quarters, two A, two B" }
set pcol [dict get $G(pair) ncol]
set pspan [expr {($pcol - 1) * [dict get $G(pair) pitch]}]
set pdiff [expr {$pspan + 0.30}]
set qw [expr {($P(pair_m) - 1) * $P(pair_dpitch) + $pdiff}]      ;# a quarter's width, diffusion to diffusion
set qpitch [expr {$qw + $P(pair_qgap)}]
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
set ndev 0
foreach {name side} $quad {
    set qx1 [expr {($k - 2) * $qpitch + $P(pair_qgap) / 2.0}]       ;# quarter's west diffusion edge
    set net [expr {$side eq "A" ? "G1" : "G2"}]
    set dxs {}
    for {set j 0} {$j < $P(pair_m)} {incr j} {
        set xc [expr {$qx1 + $pdiff / 2.0 + $j * $P(pair_dpitch)}]
        set ox [expr {$xc - [dict get $G(pair) x0] - $pspan / 2.0}]
        place $C(pair) $ox $poy ${name}_$j
        incr ndev
        for {set c 0} {$c < $pcol} {incr c} {
            set x [colx $G(pair) $ox $c]
            if {$c % 2 == 0} {
                M 2 [expr {$x - 0.1}] [expr {$tail_y2 - 0.5}] [expr {$x + 0.1}] $pyc
            } else {
                M 2 [expr {$x - 0.1}] $pyc [expr {$x + 0.1}] $col_y2
                V 2 [expr {$x - 0.1}] [expr {$col_y1 + 0.2}] [expr {$x + 0.1}] [expr {$col_y2 - 0.2}]
                lappend dxs $x
            }
        }
        # Gate contact on the outer column away from x = 0.
        set cg [expr {$xc < 0 ? 0 : $pcol - 1}]
        set xg [colx $G(pair) $ox $cg]
        gatevia $xg $pyg
        tap pair $net $xg [expr {$pyg - 0.03}] 0.3
    }
    set PX($name) [list [tcl::mathfunc::min {*}$dxs] [tcl::mathfunc::max {*}$dxs] [expr {$qx1 + $qw / 2.0}]]
    incr k
}
if {$ndev != 4 * $P(pair_m)} { error "the pair has $ndev devices, not [expr {4 * $P(pair_m)}]" }
puts "core.tcl pair: $ndev devices of $P(pair_nf) fingers, each with its own gate contact"
# Dummies: all terminals on VSS through a metal1 sheet down to the tie strip.
set qx2 [expr {2 * $qpitch - $P(pair_qgap) / 2.0}]
set dumx [expr {$qx2 + $P(pair_dum_gap) + $ddiff / 2.0}]
foreach {nm sx} [list pdumW -1 pdumE 1] {
    set ox [expr {$sx * $dumx - ([dict get $G(pdum) x0] + ($dcol - 1) * [dict get $G(pdum) pitch] / 2.0)}]
    place $C(pdum) $ox $poy $nm
    M 1 [expr {$sx * $dumx - $ddiff / 2.0}] $ptie_y1 [expr {$sx * $dumx + $ddiff / 2.0}] [expr {$pyg + 0.08}]
}
set qxe [expr {$dumx + $ddiff / 2.0}]
# Substrate tie strip under the quad (LU.b: the quad's N+ is within 11 um of it), joined to VSS below by two
# metal4 straps past the quad's ends, mirror images.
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
book4 [expr {$a1x - 1.5}] [expr {$a2x + 1.5}] $br_y1 $br_y2 "LP bridge"
# LP and LN leave the quad as mirror images: metal5 straps at -dx (LP, from the bridge) and +dx (LN, from the B
# collector), then TopMetal2 straps west to CC2's plates (LP) and east to CC1's (LN).
set dx 6.0
set tm_y1 [expr {$br_y2 + 1.0}]; set tm_y2 [expr {$tm_y1 + 4.0}]
stack 3 5 [expr {$dx - 1.5}] [expr {$col_y1 + 0.2}] [expr {$dx + 1.5}] [expr {$col_y2 - 0.2}]
M 4 [expr {$dx - 1.5}] [expr {$col_y1 + 0.2}] [expr {$dx + 1.5}] [expr {$col_y2 - 0.2}]
M 5 [expr {$dx - 1.5}] [expr {$col_y1 + 0.2}] [expr {$dx + 1.5}] $tm_y2
V 4 [expr {-$dx - 1.5}] [expr {$br_y1 + 0.2}] [expr {-$dx + 1.5}] [expr {$br_y2 - 0.2}]
M 5 [expr {-$dx - 1.5}] [expr {$br_y1 + 0.2}] [expr {-$dx + 1.5}] $tm_y2
foreach sx {-1 1} {
    V 5 [expr {$sx * $dx - 1.0}] [expr {$tm_y1 + 0.5}] [expr {$sx * $dx + 1.0}] [expr {$tm_y2 - 0.5}]
}
# Gate rails: each over the whole quad; G1 leaves east to CC1, G2 west to CC2.
set xge [expr {$qxe + 2.0}]
lappend SPAN(pair,G1) [expr {-$xge + 2.0}] $xge
lappend SPAN(pair,G2) [expr {-$xge}] [expr {$xge - 2.0}]
band_draw pair
# Rb beside the exits, vertical, their G ends at the rails' height, VB at the top.
set rbx [expr {$xge + 1.6}]
lassign [lab $C(rb) R2] - rb_yb
lassign [lab $C(rb) R1] - rb_yt
lassign [capsize $C(cc) $P(cc_nx) $P(cc_ny)] cc_aw cc_ah
set ccx1 [expr {$rbx + 4.0}]                          ;# CC1's west edge; CC2 mirrors it
set cc_y1 [expr {$tail_y2 + 2.0}]
lassign [caparray CC1 $C(cc) $P(cc_nx) $P(cc_ny) $ccx1 $cc_y1] cs1 ob1
lassign [caparray CC2 $C(cc) $P(cc_nx) $P(cc_ny) [expr {-$ccx1 - $cc_aw}] $cc_y1] cs2 ob2
capmesh $cs1
capmesh $cs2
# Both Rb at the same height (their G ends at G1's rail height), so that VB meets them alike.
lassign [rail pair G1] y1 y2
set roy [expr {($y1 + $y2) / 2.0 - $rb_yb}]
set vb_y [expr {$roy + $rb_yt}]
foreach {sx net rname} {1 G1 RB1 -1 G2 RB2} {
    lassign [rail pair $net] y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set xe [expr {$sx * $xge}]
    stack 3 5 [expr {$xe - 0.6}] $y1 [expr {$xe + 0.6}] $y2
    # metal5 from the rail's end over Rb's G end onto the array's bottom plate.
    M 5 [expr {$xe - $sx * 0.6}] [expr {$ym - 1.0}] [expr {$sx * ($ccx1 + 1.0)}] [expr {$ym + 1.0}]
    set rx [expr {$sx * $rbx}]
    place $C(rb) $rx $roy $rname
    set yr [expr {$roy + $rb_yb}]
    stack 2 5 [expr {$rx - 0.3}] [expr {$yr - 0.3}] [expr {$rx + 0.3}] [expr {$yr + 0.3}]
    V 2 [expr {$rx - 0.3}] [expr {$vb_y - 0.3}] [expr {$rx + 0.3}] [expr {$vb_y + 0.3}]
}
# VB rail (metal3) across the top between both Rb.
band rb [expr {$vb_y - 0.25}] 1 {VB}
lappend SPAN(rb,VB) [expr {-$rbx - 0.3}] [expr {$rbx + 0.3}]
# TopMetal2 straps from the exits to the arrays' meshes (LP west to CC2, LN east to CC1), on the arrays' west
# (east) column.
set tmy [expr {($tm_y1 + $tm_y2) / 2.0}]
foreach sx {-1 1} cs [list $cs2 $cs1] {
    M 6 [expr {$sx * $dx - 1.5}] $tm_y1 [expr {$sx * $dx + 1.5}] $tm_y2
    tv2 [expr {$sx * $dx}] $tmy
    set xs [lmap c $cs {lindex $c 0}]
    set xin [expr {$sx > 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    M 7 [expr {$sx * $dx}] [expr {$tmy - 1.5}] $xin [expr {$tmy + 1.5}]
}
pin LN metal7 [expr {$dx + 3.0}] $tmy
pin LP metal7 [expr {-$dx - 3.0}] $tmy
# VSS straps from the tie strip down to the row's VSS rail past the quad's ends (metal4 over the TAIL bus, the
# gate rails and the units), mirror images; they go on up to the gate bias block's VSS rail.
set vssx [expr {$qxe + 0.8}]
foreach sx {-1 1} {
    set xv [expr {$sx * $vssx}]
    M 1 [expr {min($xv - 0.4, $sx * $qxe)}] $ptie_y1 [expr {max($xv + 0.4, $sx * $qxe)}] [expr {$ptie_y1 + 0.5}]
    stack 1 4 [expr {$xv - 0.4}] $ptie_y1 [expr {$xv + 0.4}] [expr {$ptie_y1 + 0.5}]
    stack 1 4 [expr {$xv - 0.4}] [expr {$vss_y1 + 0.5}] [expr {$xv + 0.4}] [expr {$vss_y2 - 0.5}]
}

# ================================================================================================================
# Gate bias, above the quad between the Rb: its replica MR (one pair finger as a diode) near the pair's centre, so
# it tracks the pair's local threshold; the range switches MSH/MSL in one NWell on VDD; the band; the resistor
# rows; CV (2 x 2 units) east of them. VB joins the Rb's VB rail by a link.
# ================================================================================================================
set gb_r_top [expr {$vb_y + 2.5}]                         ;# top resistor row's centre
set gbnets {VB VBS REP TAPH TAPL VDD VSS}
set gb_y0 [expr {$gb_r_top + 1.6}]
band gb $gb_y0 1 $gbnets
lassign [bandspan gb] - gb_top
set gbx0 [expr {-$rbx + 4.0}]
set rr [resrows gb $GBRES $gbx0 $gb_r_top]
set gb_res_x2 [lindex $rr 1]
# devices above the band: S/D down to it, gates up to the range rails.
set gdev_y1 [expr {$gb_top + 1.4}]                        ;# diffusion bottoms
set grep [mosgeo $C(rep) 1]
# between R2 and RF's east heads: no resistor head stub comes up under these devices
set mrhx [expr {$gbx0 + 24.0}]
set mrhoy [expr {$gdev_y1 + $P(rep_w) / 2.0 - [dict get $grep yc]}]
place $C(rep) $mrhx $mrhoy MRH
set xd [colx $grep $mrhx 0]; set xs [colx $grep $mrhx 1]
set yg [expr {$mrhoy + [dict get $grep yg]}]; set yc [expr {$mrhoy + [dict get $grep yc]}]
# diode: gate bar to drain on metal1
M 1 [expr {$xd - 0.15}] [expr {$yg - 0.35}] $mrhx [expr {$yg + 0.08}]
tap gb REP $xd $yc
tap gb VSS $xs $yc
# substrate tie beside MR
set t1 [expr {$mrhx + 2.0}]
ptap $t1 $gdev_y1 [expr {$t1 + 0.3}] [expr {$gdev_y1 + $P(rep_w)}] 1
V 1 [expr {$t1 - 0.05}] [expr {$gdev_y1 + 0.2}] [expr {$t1 + 0.35}] [expr {$gdev_y1 + 0.7}]
tap gb VSS [expr {$t1 + 0.15}] [expr {$gdev_y1 + 0.2}] 0.4
# MSH, MSL: gates up to RL, RH
set gsw [mosgeo $C(swp) 1]
set k 0
band rng [expr {$gdev_y1 + $P(swp_w) + 2.0}] 1 {RL RH}
foreach {name gnet snet} {MSH RL TAPH MSL RH TAPL} {
    set ox [expr {$mrhx + 6.0 + $k * 3.0}]
    set oy [expr {$gdev_y1 + $P(swp_w) / 2.0 - [dict get $gsw yc]}]
    place $C(swp) $ox $oy $name
    set xdd [colx $gsw $ox 0]; set xss [colx $gsw $ox 1]
    set yc [expr {$oy + [dict get $gsw yc]}]; set yg [expr {$oy + [dict get $gsw yg]}]
    tap gb VBS $xdd $yc
    tap gb $snet $xss $yc
    set xg [expr {($xdd + $xss) / 2.0}]
    gatevia $xg $yg
    tap rng $gnet $xg [expr {$yg - 0.03}] 0.3
    incr k
}
# NWell over both switches with an hv n-tap strip east of them, tied to VDD.
set nwx1 [expr {$mrhx + 6.0 - 1.6}]; set nwx2 [expr {$mrhx + 9.0 + 3.2}]
R nwell $nwx1 [expr {$gdev_y1 - 1.0}] $nwx2 [expr {$gdev_y1 + $P(swp_w) + 1.2}]
set ntx [expr {$mrhx + 9.0 + 2.0}]
ntap [expr {$ntx - 0.3}] [expr {$gdev_y1 - 0.2}] [expr {$ntx + 0.3}] [expr {$gdev_y1 + $P(swp_w) + 0.2}] 1
V 1 [expr {$ntx - 0.15}] [expr {$gdev_y1 - 0.1}] [expr {$ntx + 0.15}] [expr {$gdev_y1 + 0.3}]
tap gb VDD $ntx [expr {$gdev_y1 - 0.1}] 0.3
# CV east of the resistor rows: top plate (VB) by its mesh and a drop onto the band's VB rail, bottom plate (VSS)
# by a metal5 tab and via stack onto the band's VSS rail west of the array.
set cvx1 [expr {max($gb_res_x2, $mrhx + 16.0) + 3.0}]
set cvy1 [expr {$gb_r_top - 1.0}]
lassign [caparray CV $C(cv) $P(cv_nx) $P(cv_ny) $cvx1 $cvy1] csv obv
set ymv [capmesh $csv]
lassign [rail gb VB] y1 y2
set xvb [expr {$cvx1 - 3.0}]
M 7 [expr {$xvb - 1.5}] $ymv [expr {[lindex $csv 0 0] + 1.5}] [expr {$ymv + 3.0}]
M 7 [expr {$xvb - 1.5}] [expr {($y1 + $y2) / 2.0}] [expr {$xvb + 1.5}] [expr {$ymv + 3.0}]
drop $xvb [expr {($y1 + $y2) / 2.0}] 3
lappend SPAN(gb,VB) [expr {$xvb - 0.3}] [expr {$xvb + 0.3}]
lassign [rail gb VSS] y1 y2
set xcv [expr {$cvx1 - 1.4}]
M 5 [expr {$xcv - 0.5}] [expr {$y1 - 0.2}] [expr {$cvx1 + 1.0}] [expr {$y2 + 0.2}]
stack 3 5 [expr {$xcv - 0.3}] $y1 [expr {$xcv + 0.3}] $y2
M 4 [expr {$xcv - 0.5}] [expr {$y1 - 0.2}] [expr {$xcv + 0.5}] [expr {$y2 + 0.2}]
book4 [expr {$xcv - 0.5}] [expr {$xcv + 0.5}] [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] "cv vss"
lappend SPAN(gb,VSS) [expr {$xcv - 0.3}] [expr {$xcv + 0.3}]
# gate bias VSS down to the quad's tie strip: one metal4 line a side over the dummies, mirror images, with a via
# stack onto the strip; the pair's VSS straps below the strip take it on to the row's VSS rail.
foreach sx {-1 1} {
    set xv [expr {$sx * $vssx}]
    M 4 [expr {$xv - 0.4}] [expr {$vss_y1 + 0.5}] [expr {$xv + 0.4}] [expr {$ptie_y1 + 0.5}]
    book4 [expr {$xv - 0.4}] [expr {$xv + 0.4}] $vss_y1 [expr {$ptie_y1 + 0.5}] "pair vss strap"
    set xl [expr {$sx * ($qxe - 1.2)}]
    lassign [rail gb VSS] y1 y2
    M 4 [expr {$xl - 0.2}] $ptie_y1 [expr {$xl + 0.2}] $y2
    stack 1 4 [expr {$xl - 0.2}] $ptie_y1 [expr {$xl + 0.2}] [expr {$ptie_y1 + 0.5}]
    V 3 [expr {$xl - 0.2}] $y1 [expr {$xl + 0.2}] $y2
    book4 [expr {$xl - 0.2}] [expr {$xl + 0.2}] $ptie_y1 $y2 "gb vss"
    lappend SPAN(gb,VSS) [expr {$xl - 0.2}] [expr {$xl + 0.2}]
}
link VB {rb gb}
band_draw rb
band_draw gb
band_draw rng
railpin gb VDD
railpin rng RH
railpin rng RL

# ================================================================================================================
# Rows C and C2: MOS rows under the DAC row, each with its gates up to a band above it and its sources and drains down
# to a band below it, ties under each group (a substrate strip under the nmos, an n-tap strip under the pmos inside
# their NWell), each tie joined to its rail (VSS, VDDL) at the group's west end.
# ================================================================================================================
# Place one MOS row from a table: gate band gbn (nets gnets) from y0 down, the row, its ties, sd band sbn (nets
# snets). Returns the y of the sd band's bottom.
proc tailrow {rowname table gbn gnets y0 sbn snets} {
    band $gbn $y0 -1 $gnets
    lassign [bandspan $gbn] gb_bot -
    # Diffusion tops: the highest gate via keeps 0.6 um below the band; ties 1 um under the deepest diffusion, the sd
    # band 1 um under the ties.
    set maxbar 0.0
    set deep 0.0
    foreach line [split [string trim $table] \n] {
        set line [string trim $line]
        if {$line eq "|" || $line eq ""} continue
        lassign $line t name w l nf
        set gen [expr {$t eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set cell [dev $gen w $w l $l nf $nf m 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 guard 0]
        set geo [mosgeo $cell $nf]
        set maxbar [expr {max($maxbar, [dict get $geo yg] - [dict get $geo yc] - $w / 2.0)}]
        set deep [expr {max($deep, $w)}]
    }
    set top [expr {$gb_bot - 0.6 - 0.27 - $maxbar}]
    set tie_y2 [expr {$top - $deep - 1.0}]
    set tie_y1 [expr {$tie_y2 - 0.3}]
    band $sbn [expr {$tie_y1 - 1.2}] -1 $snets
    set x0 [expr {-$::ctx1 + 3.0}]
    set grps [mosrow $table $x0 $top $gbn $sbn]
    set x2 [lindex $grps end 2]
    puts "core.tcl $rowname: x [g $x0] .. [g $x2], diffusion tops at [g $top]"
    if {$x2 > $::ctx1 - 1.0} { error "the $rowname ([g $x2]) runs into the east Ctail column ([g $::ctx1])" }
    foreach gr $grps {
        lassign $gr type x1 x2 ybot
        if {$type eq "n"} {
            ptap [expr {$x1 - 0.6}] $tie_y1 [expr {$x2 + 0.3}] $tie_y2
            V 1 [expr {$x1 - 0.6}] $tie_y1 [expr {$x1 - 0.3}] $tie_y2
            tap $sbn VSS [expr {$x1 - 0.45}] [expr {($tie_y1 + $tie_y2) / 2.0}] 0.3
        } else {
            R nwell [expr {$x1 - 1.2}] [expr {$tie_y1 - 0.6}] [expr {$x2 + 1.0}] [expr {$top + 1.0}]
            ntap [expr {$x1 - 0.6}] $tie_y1 [expr {$x2 + 0.3}] $tie_y2
            V 1 [expr {$x1 - 0.6}] $tie_y1 [expr {$x1 - 0.3}] $tie_y2
            tap $sbn VDDL [expr {$x1 - 0.45}] [expr {($tie_y1 + $tie_y2) / 2.0}] 0.3
        }
    }
    lassign [bandspan $sbn] sb_bot -
    return $sb_bot
}
# Row C: the tail row, gates up to band tg (under the VSS rail), sources and drains down to band ts. The line driver
# M6 taps GE straight into the rail that runs under every unit: the shortest gate-line wiring.
set tgnets {GE GM IREF VSS EN ENB S0 S1 S2 S3 S4 P0 P1 P2 P3 P4 DD N1 NM XR XRS XS K KB GP}
set tsnets {GE GB4 GB3 GB2 GB1 GB0 GP GM VSS VDDL D5 DD D5R NM N1 NS XRS XS K KB VB2}
set ts_bot [tailrow "tail row" $TAILROW tg $tgnets [expr {$vss_y1 - 1.0}] ts $tsnets]
# Row C2: the bits' interlocks, gates up to band tg2 (the code pins DB, the cross-coupled S, P and DL), sources and
# drains down to band ts2. The pins D0..D4 have rails of their own at the band's west end: the interlock reads DB
# alone, so D enters the cell and drives nothing there.
set tg2nets {D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B S0 S1 S2 S3 S4 P0 P1 P2 P3 P4 DL0 DL1 DL2 DL3 DL4}
set ts2nets {S0 S1 S2 S3 S4 P0 P1 P2 P3 P4 DL0 DL1 DL2 DL3 DL4 SM0 SM1 SM2 SM3 SM4 PM0 PM1 PM2 PM3 PM4 VSS VDDL}
set ts2_bot [tailrow "interlock row" $BBMROW tg2 $tg2nets [expr {$ts_bot - 1.0}] ts2 $ts2nets]
foreach n {D0 D1 D2 D3 D4} { lappend SPAN(tg2,$n) [expr {-$ctx1 + 0.6}] [expr {-$ctx1 + 1.6}] }

# ================================================================================================================
# Row D: the tail's resistor rows (heads up to band rs) and CF2, CN, CF under them.
# ================================================================================================================
set rsnets {VDDL XRS XS TAIL XR XR2 IREF NS N1 VSS}
band rs [expr {$ts2_bot - 1.0}] -1 $rsnets
lassign [bandspan rs] rs_bot -
set res_top [expr {$rs_bot - 1.0}]
set rsx0 [expr {-$ctx2 + 2.0}]
set rr [resrows rs $TAILRES $rsx0 $res_top]
set res_bot [expr {$res_top - ([llength $TAILRES] - 1) * $P(res_pitch) - 1.0}]
# caps below the rows, west to east: CF2 (2 x 2, XR2), CN (N1 over VDDL), CF (XR); each top plate by TopMetal2 up
# over the rows to a drop onto its rail, each bottom plate by metal5 to a via stack on the VSS or VDDL rail.
set capy2 [expr {$res_bot - 2.0}]
set capx [expr {$rsx0 + 4.0}]
set caplist [list CF2 cf2 XR2 VSS CN cn N1 VDDL CF cf XR VSS]
foreach {nm c top bot} $caplist {
    set cell $C($c)
    lassign [capsize $cell $P(${c}_nx) $P(${c}_ny)] aw ah
    lassign [caparray $nm $cell $P(${c}_nx) $P(${c}_ny) $capx [expr {$capy2 - $ah}]] cs ob
    set ym [capmesh $cs]
    # top plate: TopMetal2 up from the unit nearest the array's west edge
    set xt [lindex $cs 0 0]
    lassign [rail rs $top] y1 y2
    set yt [expr {($y1 + $y2) / 2.0}]
    M 7 [expr {$xt - 1.5}] $ym [expr {$xt + 1.5}] $yt
    drop $xt $yt 3
    lappend SPAN(rs,$top) [expr {$xt - 0.3}] [expr {$xt + 0.3}]
    # bottom plate: metal5 tab up the array's east edge past the rows to the band, via stack onto its rail
    lassign $ob ax1 ay1 ax2 ay2
    set xb [expr {$ax2 + 1.5}]
    lassign [rail rs $bot] y1 y2
    M 5 [expr {$ax2 - 1.0}] [expr {$ay2 - 3.0}] [expr {$xb + 0.5}] [expr {$ay2 - 1.0}]
    M 5 [expr {$xb - 0.5}] [expr {$ay2 - 3.0}] [expr {$xb + 0.5}] $y2
    stack 3 5 [expr {$xb - 0.3}] $y1 [expr {$xb + 0.3}] $y2
    M 4 [expr {$xb - 0.5}] [expr {$y1 - 0.2}] [expr {$xb + 0.5}] [expr {$y2 + 0.2}]
    book4 [expr {$xb - 0.5}] [expr {$xb + 0.5}] [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] "$nm bottom"
    lappend SPAN(rs,$bot) [expr {$xb - 0.3}] [expr {$xb + 0.3}]
    set capx [expr {$ax2 + 5.0}]
}

# ================================================================================================================
# Links between the bands, then the rails, then the pins.
# ================================================================================================================
# The TAIL bus is a band of one rail for the link to RF, RF2.
set ::BAND(tb) [dict create TAIL [list $tail_y1 $tail_y2]]
# The row's VSS rail (metal1) as a band of one rail: the VSS link gets a via stack down to it.
set ::BAND(va) [dict create VSS [list [expr {$vss_y1 + 0.6}] [expr {$vss_y2 - 0.6}]]]
set nets_bands {}
foreach b {ug tg ts tg2 ts2 rs tb va} {
    dict for {n yy} $BAND($b) {
        if {[info exists SPAN($b,$n)] || $b in {tb va}} { dict lappend nets_bands $n $b }
    }
}
dict for {n bs} $nets_bands {
    if {[llength $bs] > 1} {
        set x [link $n $bs]
        puts "core.tcl link: $n at x [g $x] joins $bs"
        if {"va" in $bs} {
            lassign [rail va VSS] y1 y2
            stack 1 3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        }
    }
}
foreach b {ug tg ts tg2 ts2 rs} { band_draw $b }
foreach n {EN ENB} { railpin tg $n }
foreach n {D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B} { railpin tg2 $n }
railpin ts VDDL
railpin ug IREF

# ================================================================================================================
# EXTBlock (111/0) over every rppd: Magic does not write it, and without it the resistor is no device. The marks
# go into a small GDS cell of their own (scripts/gdswrite.tcl), read back with 'gds readonly true' so that Magic
# copies it into its output as it is. Each mark covers the resistor's poly, body and heads, with 0.18 um to spare
# (Rppd.d).
# ================================================================================================================
source [file join [file dirname [file normalize [info script]]] .. scripts gdswrite.tcl]
# OUT: the GDS to write (make layout)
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
