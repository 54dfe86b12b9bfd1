#!/usr/bin/env tclsh
# rules.tcl: the LU.b tie distance and the wide-metal spacing, measured on a GDS.

namespace eval rules {
    # drawing layers of the kit's sg13g2.lyp
    variable LAYERS {Activ {1 0} pSD {14 0} NWell {31 0} Metal1 {8 0} Metal2 {10 0} Metal3 {30 0}
                     Metal4 {50 0} Metal5 {67 0} TopMetal2 {134 0}}
    # name layer width run space: the least space from a line wider than width, over a parallel run longer than run
    # (main_rules.md 5.16, 5.17 and 5.25; TM2.bR is a recommended rule)
    variable WIDE {
        M1.e   Metal1 0.3  1.0  0.22   M1.f   Metal1 10.0 10.0 0.6
        M2.e   Metal2 0.39 1.0  0.24   M2.f   Metal2 10.0 10.0 0.6
        M3.e   Metal3 0.39 1.0  0.24   M3.f   Metal3 10.0 10.0 0.6
        M4.e   Metal4 0.39 1.0  0.24   M4.f   Metal4 10.0 10.0 0.6
        M5.e   Metal5 0.39 1.0  0.24   M5.f   Metal5 10.0 10.0 0.6
        TM2.bR TopMetal2 5.0 50.0 5.0
    }
    # LU.b (main_rules.md 7.2): N+ Activ inside PWell at most 20 um from a pSD-PWell tie
    variable LUB_MAX 20.0
    variable EPS 1e-6
}

# Stop on an input or measurement that cannot be made (exit 2; a violation exits 1).
proc rules::fail {msg} { puts stderr "rules.tcl: $msg"; exit 2 }

# ---- GDSII reader ------------------------------------------------------------------------------------------------
# An 8-byte excess-64 base-16 real.
proc rules::real8 {bytes} {
    binary scan $bytes cu b0
    set m 0
    for {set i 1} {$i < 8} {incr i} {
        binary scan [string index $bytes $i] cu b
        set m [expr {$m * 256 + $b}]
    }
    set v [expr {double($m) / pow(2, 56) * pow(16, ($b0 & 0x7f) - 64)}]
    return [expr {$b0 & 0x80 ? -$v : $v}]
}
# Returns a dict: dbu (um) and cells (name -> list of element dicts).
proc rules::readgds {path} {
    if {![file exists $path]} { error "$path: no such file" }
    set f [open $path rb]; set data [read $f]; close $f
    set n [string length $data]
    set pos 0
    set cells [dict create]
    set dbu ""
    set cell ""; set el ""; set ended 0; set started 0
    # Record types read and ignored: header and library data, text and node details, properties, formats.
    set ignore {0x00 0x01 0x02 0x05 0x0C 0x15 0x16 0x17 0x19 0x1F 0x20 0x22 0x23 0x26 0x2A 0x2B 0x2C 0x2E 0x2F
                0x36 0x37 0x38 0x39 0x3A 0x3B 0x1D 0x1E}
    while {$pos < $n} {
        if {$pos + 4 > $n} { error "$path: truncated at byte $pos" }
        binary scan $data @${pos}Sucucu len type dtype
        if {$len < 4 || $len % 2} {
            # Zero padding after ENDLIB is allowed.
            if {$ended && $len == 0} break
            error "$path: bad record length $len at byte $pos"
        }
        if {$pos + $len > $n} { error "$path: truncated record at byte $pos" }
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]]
        set t [format 0x%02X $type]
        if {!$started && $t ne "0x00"} { error "$path: not a GDSII stream (no HEADER record)" }
        set started 1
        switch -- $t {
            0x03 { set dbu [expr {[rules::real8 [string range $body 8 15]] * 1e6}] }
            0x06 { set cell [string trimright $body \x00]; dict set cells $cell {} }
            0x07 { set cell "" }
            0x08 - 0x09 - 0x0A - 0x0B - 0x2D {
                if {$cell eq ""} { error "$path: element outside a structure at byte $pos" }
                set el [dict create kind [dict get {0x08 boundary 0x09 path 0x0A sref 0x0B aref 0x2D box} $t] \
                        layer 0 dt 0 width 0 pathtype 0 strans 0 mag 1.0 angle 0.0 ext {0 0}]
            }
            0x0C - 0x15 { set el [dict create kind ignore] }
            0x0D { dict set el layer [rules::s16 $body] }
            0x0E { dict set el dt [rules::s16 $body] }
            0x2E { dict set el dt [rules::s16 $body] }
            0x0F { binary scan $body I w; dict set el width $w }
            0x21 { dict set el pathtype [rules::s16 $body] }
            0x30 { binary scan $body I e; dict set el ext [list $e [lindex [dict get $el ext] 1]] }
            0x31 { binary scan $body I e; dict set el ext [list [lindex [dict get $el ext] 0] $e] }
            0x10 { binary scan $body I* xy; dict set el xy $xy }
            0x12 { dict set el sname [string trimright $body \x00] }
            0x13 { binary scan $body SS c r; dict set el colrow [list $c $r] }
            0x1A { binary scan $body Su s; dict set el strans $s }
            0x1B { dict set el mag [rules::real8 $body] }
            0x1C { dict set el angle [rules::real8 $body] }
            0x11 {
                if {$el eq ""} { error "$path: ENDEL without an element at byte $pos" }
                if {[dict get $el kind] ne "ignore"} { dict lappend cells $cell $el }
                set el ""
            }
            0x04 { set ended 1 }
            default {
                if {[lsearch -exact $ignore $t] < 0} { error "$path: unknown record type $t at byte $pos" }
            }
        }
        incr pos $len
        if {$ended} break
    }
    if {!$ended} { error "$path: truncated (no ENDLIB)" }
    if {$dbu eq "" || $dbu <= 0} { error "$path: no UNITS record" }
    return [dict create dbu $dbu cells $cells]
}
# A signed 16-bit integer.
proc rules::s16 {b} { binary scan $b S v; return $v }

# ---- flattening: transforms are {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty ------------------------
# The transform p after q.
proc rules::compose {p q} {
    lassign $p a b c d e f; lassign $q A B C D E F
    return [list [expr {$a*$A + $b*$C}] [expr {$a*$B + $b*$D}] [expr {$c*$A + $d*$C}] [expr {$c*$B + $d*$D}] \
                 [expr {$a*$E + $b*$F + $e}] [expr {$c*$E + $d*$F + $f}]]
}
# The transform of a reference at (x, y): reflection, magnification, angle.
proc rules::reftrans {el x y} {
    set r [expr {[dict get $el strans] & 0x8000 ? -1.0 : 1.0}]
    set m [dict get $el mag]
    set t [expr {[dict get $el angle] * acos(-1) / 180.0}]
    set co [expr {round(cos($t) * 1e12) / 1e12}]; set si [expr {round(sin($t) * 1e12) / 1e12}]
    return [list [expr {$m*$co}] [expr {-$m*$si*$r}] [expr {$m*$si}] [expr {$m*$co*$r}] $x $y]
}
# A point through a transform.
proc rules::apply {tr x y} {
    lassign $tr a b c d e f
    return [list [expr {$a*$x + $b*$y + $e}] [expr {$c*$x + $d*$y + $f}]]
}
# Flattens the top cell into a dict "layer/datatype" -> list of rectangles {x1 y1 x2 y2} in um.
proc rules::flatten {gds} {
    set cells [dict get $gds cells]
    set refd {}
    dict for {name els} $cells {
        foreach el $els { if {[dict exists $el sname]} { lappend refd [dict get $el sname] } }
    }
    set tops {}
    dict for {name els} $cells { if {[lsearch -exact $refd $name] < 0} { lappend tops $name } }
    if {[llength $tops] != 1} { error "expected one top cell, found [llength $tops]: $tops" }
    set out [dict create]
    set s [dict get $gds dbu]
    rules::walk $cells [lindex $tops 0] [list $s 0 0 $s 0 0] out 0
    return $out
}
# Add a cell's shapes under transform tr to the flat layer dict, references recursively.
proc rules::walk {cells name tr outVar depth} {
    upvar 1 $outVar out
    if {$depth > 50} { error "reference loop through $name" }
    if {![dict exists $cells $name]} { error "reference to a missing cell $name" }
    foreach el [dict get $cells $name] {
        set k [dict get $el kind]
        if {![dict exists $el xy]} { error "$k element without XY in $name" }
        set xy [dict get $el xy]
        switch -- $k {
            boundary - box {
                set pts {}
                foreach {x y} $xy { lappend pts {*}[rules::apply $tr $x $y] }
                foreach r [rules::polyrects $pts] { dict lappend out "[dict get $el layer]/[dict get $el dt]" $r }
            }
            path {
                set pts {}
                foreach {x y} $xy { lappend pts {*}[rules::apply $tr $x $y] }
                set w [expr {abs([dict get $el width]) * abs([lindex $tr 0] + [lindex $tr 1])}]
                set pt [dict get $el pathtype]
                if {$pt == 0 || $pt == 1} { set ends {0 0}
                } elseif {$pt == 2} { set ends [list [expr {$w/2}] [expr {$w/2}]]
                } else { set ends [lmap e [dict get $el ext] {expr {$e * abs([lindex $tr 0] + [lindex $tr 1])}}] }
                foreach r [rules::pathrects $pts $w $ends] { dict lappend out "[dict get $el layer]/[dict get $el dt]" $r }
            }
            sref {
                lassign $xy x y
                rules::walk $cells [dict get $el sname] [rules::compose $tr [rules::reftrans $el $x $y]] out [expr {$depth + 1}]
            }
            aref {
                lassign [dict get $el colrow] nc nr
                lassign $xy x0 y0 xc yc xr yr
                if {$nc < 1 || $nr < 1} { error "AREF with $nc x $nr elements" }
                for {set i 0} {$i < $nc} {incr i} {
                    for {set j 0} {$j < $nr} {incr j} {
                        set x [expr {$x0 + $i * ($xc - $x0) / double($nc) + $j * ($xr - $x0) / double($nr)}]
                        set y [expr {$y0 + $i * ($yc - $y0) / double($nc) + $j * ($yr - $y0) / double($nr)}]
                        rules::walk $cells [dict get $el sname] [rules::compose $tr [rules::reftrans $el $x $y]] out [expr {$depth + 1}]
                    }
                }
            }
        }
    }
}
# Round to 1e-5 um, so that equal coordinates compare equal.
proc rules::r5 {v} { return [expr {round($v * 1e5) / 1e5}] }
# A Manhattan polygon (closed point list, um) as rectangles by horizontal slabs (even-odd rule).
proc rules::polyrects {pts} {
    set n [expr {[llength $pts] / 2}]
    if {$n < 4} { error "polygon with $n points" }
    set ys {}; set edges {}
    for {set i 0} {$i < $n} {incr i} {
        set x1 [rules::r5 [lindex $pts [expr {2*$i}]]]; set y1 [rules::r5 [lindex $pts [expr {2*$i+1}]]]
        set j [expr {($i + 1) % $n}]
        set x2 [rules::r5 [lindex $pts [expr {2*$j}]]]; set y2 [rules::r5 [lindex $pts [expr {2*$j+1}]]]
        if {$x1 != $x2 && $y1 != $y2} { error "non-Manhattan edge ($x1,$y1)-($x2,$y2)" }
        if {$x1 == $x2 && $y1 != $y2} { lappend edges [list $x1 [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]] }
        lappend ys $y1
    }
    set ys [lsort -real -unique $ys]
    set rects {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set ya [lindex $ys $k]; set yb [lindex $ys [expr {$k + 1}]]
        set ym [expr {($ya + $yb) / 2.0}]
        set xs {}
        foreach e $edges { lassign $e x e1 e2; if {$e1 < $ym && $ym < $e2} { lappend xs $x } }
        set xs [lsort -real $xs]
        foreach {xa xb} $xs { if {$xb > $xa} { lappend rects [list $xa $ya $xb $yb] } }
    }
    return $rects
}
# A Manhattan path as one rectangle a segment, each extended by w/2 at inner vertices and by the end extensions.
proc rules::pathrects {pts w ends} {
    set n [expr {[llength $pts] / 2}]
    set h [expr {$w / 2.0}]
    set rects {}
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $pts [expr {2*$i}] [expr {2*$i+3}]] x1 y1 x2 y2
        set e1 [expr {$i == 0 ? [lindex $ends 0] : $h}]
        set e2 [expr {$i == $n - 2 ? [lindex $ends 1] : $h}]
        if {abs($y1 - $y2) < 1e-9} {
            if {$x1 > $x2} { lassign [list $x2 $x1 $e2 $e1] x1 x2 e1 e2 }
            lappend rects [list [expr {$x1 - $e1}] [expr {$y1 - $h}] [expr {$x2 + $e2}] [expr {$y1 + $h}]]
        } elseif {abs($x1 - $x2) < 1e-9} {
            if {$y1 > $y2} { lassign [list $y2 $y1 $e2 $e1] y1 y2 e1 e2 }
            lappend rects [list [expr {$x1 - $h}] [expr {$y1 - $e1}] [expr {$x1 + $h}] [expr {$y2 + $e2}]]
        } else { error "non-Manhattan path segment" }
    }
    return $rects
}

# ---- rectangle sets ----------------------------------------------------------------------------------------------
# Whether two rectangles share area.
proc rules::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}
# Rectangle a less rectangle b, as rectangles.
proc rules::minus {a b} {
    if {![rules::overlap $a $b]} { return [list $a] }
    lassign $a x1 y1 x2 y2; lassign $b bx1 by1 bx2 by2
    set out {}
    if {$by1 > $y1} { lappend out [list $x1 $y1 $x2 $by1]; set y1 $by1 }
    if {$by2 < $y2} { lappend out [list $x1 $by2 $x2 $y2]; set y2 $by2 }
    if {$bx1 > $x1} { lappend out [list $x1 $y1 $bx1 $y2] }
    if {$bx2 < $x2} { lappend out [list $bx2 $y1 $x2 $y2] }
    return $out
}
# Rectangle set as less rectangle set bs.
proc rules::subtract {as bs} {
    set out {}
    foreach a $as {
        set pieces [list $a]
        foreach b $bs {
            if {![rules::overlap $a $b]} continue
            set next {}
            foreach p $pieces { lappend next {*}[rules::minus $p $b] }
            set pieces $next
            if {![llength $pieces]} break
        }
        lappend out {*}$pieces
    }
    return $out
}
# Pairwise intersections of two rectangle sets.
proc rules::intersect {as bs} {
    set out {}
    foreach a $as {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $bs {
            if {![rules::overlap $a $b]} continue
            lassign $b bx1 by1 bx2 by2
            lappend out [list [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}] [expr {min($ax2,$bx2)}] [expr {min($ay2,$by2)}]]
        }
    }
    return $out
}
# A layer's rectangles by name, none when absent.
proc rules::layer {flat name} {
    variable LAYERS
    set k [join [dict get $LAYERS $name] /]
    return [expr {[dict exists $flat $k] ? [dict get $flat $k] : {}}]
}

# ---- LU.b --------------------------------------------------------------------------------------------------------
# Distance from a point to the nearest tie.
proc rules::dist {px py ties} {
    set best 1e30
    foreach t $ties {
        lassign $t x1 y1 x2 y2
        set dx [expr {$x1 > $px ? $x1 - $px : ($px > $x2 ? $px - $x2 : 0.0)}]
        set dy [expr {$y1 > $py ? $y1 - $py : ($py > $y2 ? $py - $y2 : 0.0)}]
        set d [expr {$dx*$dx + $dy*$dy}]
        if {$d < $best} { set best $d }
    }
    return [expr {sqrt($best)}]
}
# Points from a to b at most step apart, both ends included.
proc rules::samples {a b step} {
    set n [expr {max(1, int(ceil(($b - $a) / $step)))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} { lappend out [expr {$a + ($b - $a) * $i / double($n)}] }
    return $out
}
# The worst N+ point as its distance, x, y and N+ area. N+: Activ not under pSD, not in NWell; a tie: Activ under
# pSD, not in NWell. Sampled on a 0.25 um grid over each N+ area, refined to 0.01 um round the worst sample.
proc rules::lub {flat} {
    set act [rules::layer $flat Activ]; set psd [rules::layer $flat pSD]; set nw [rules::layer $flat NWell]
    set nplus [rules::subtract [rules::subtract $act $psd] $nw]
    set ties [rules::subtract [rules::intersect $act $psd] $nw]
    if {![llength $nplus]} { error "no N+ Activ outside NWell: nothing to measure" }
    set worst {-1 0 0 {}}
    foreach r $nplus {
        lassign $r x1 y1 x2 y2
        if {![llength $ties]} { return [list inf $x1 $y1 $r] }
        set best -1; set bx 0; set by 0
        foreach x [rules::samples $x1 $x2 0.25] {
            foreach y [rules::samples $y1 $y2 0.25] {
                set d [rules::dist $x $y $ties]
                if {$d > $best} { set best $d; set bx $x; set by $y }
            }
        }
        # Refine round the worst sample.
        foreach x [rules::samples [expr {max($x1, $bx - 0.25)}] [expr {min($x2, $bx + 0.25)}] 0.01] {
            foreach y [rules::samples [expr {max($y1, $by - 0.25)}] [expr {min($y2, $by + 0.25)}] 0.01] {
                set d [rules::dist $x $y $ties]
                if {$d > $best} { set best $d; set bx $x; set by $y }
            }
        }
        if {$best > [lindex $worst 0]} { set worst [list $best $bx $by $r] }
    }
    return $worst
}

# ---- wide-metal spacing ------------------------------------------------------------------------------------------
# Union of intervals, sorted.
proc rules::mergeiv {ivs} {
    set ivs [lsort -real -index 0 $ivs]
    set out {}
    foreach iv $ivs {
        lassign $iv a b
        if {[llength $out] && $a <= [lindex $out end 1]} {
            lset out end 1 [expr {max($b, [lindex $out end 1])}]
        } else { lappend out [list $a $b] }
    }
    return $out
}
# Intervals as less intervals bs.
proc rules::subiv {as bs} {
    set out {}
    foreach a $as {
        set pieces [list $a]
        foreach b $bs {
            lassign $b b1 b2
            set next {}
            foreach p $pieces {
                lassign $p p1 p2
                if {$b2 <= $p1 || $b1 >= $p2} { lappend next $p; continue }
                if {$b1 > $p1} { lappend next [list $p1 $b1] }
                if {$b2 < $p2} { lappend next [list $b2 $p2] }
            }
            set pieces $next
        }
        lappend out {*}$pieces
    }
    return $out
}
# Pairwise intersections of two interval sets.
proc rules::andiv {as bs} {
    set out {}
    foreach a $as { lassign $a a1 a2; foreach b $bs { lassign $b b1 b2
        set l [expr {max($a1,$b1)}]; set h [expr {min($a2,$b2)}]
        if {$h > $l} { lappend out [list $l $h] } } }
    return $out
}
# Vertical slabs of a rectangle union: a list of {x1 x2 intervals}, contiguous over the set's x range.
proc rules::slabs {rects} {
    if {![llength $rects]} { return {} }
    set xs {}
    foreach r $rects { lappend xs [lindex $r 0] [lindex $r 2] }
    set xs [lsort -real -unique $xs]
    set byx [lsort -real -index 0 $rects]
    set active {}; set k 0; set nr [llength $byx]
    set out {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs [expr {$i + 1}]]
        while {$k < $nr && [lindex $byx $k 0] <= $xa} { lappend active [lindex $byx $k]; incr k }
        set keep {}; set ivs {}
        foreach r $active {
            if {[lindex $r 2] > $xa} { lappend keep $r; lappend ivs [list [lindex $r 1] [lindex $r 3]] }
        }
        set active $keep
        lappend out [list $xa $xb [rules::mergeiv $ivs]]
    }
    return $out
}
# Edges of a slab set: {x y1 y2 side}, side L (metal on the right) or R (metal on the left).
proc rules::edges {slabs} {
    set out {}
    set prev {}
    foreach s $slabs {
        lassign $s xa xb ivs
        foreach iv [rules::subiv $ivs $prev] { lappend out [list $xa {*}$iv L] }
        foreach iv [rules::subiv $prev $ivs] { lappend out [list $xa {*}$iv R] }
        set prev $ivs
    }
    if {[llength $slabs]} { foreach iv $prev { lappend out [list [lindex $slabs end 1] {*}$iv R] } }
    return $out
}
# Opening by a square of half side h: erode (y in each slab, then x over the window), dilate back.
proc rules::opening {slabs h} {
    if {![llength $slabs]} { return {} }
    set X0 [lindex $slabs 0 0]; set X1 [lindex $slabs end 1]
    set ey {}
    foreach s $slabs {
        set e {}
        foreach iv [lindex $s 2] { lassign $iv a b; if {$b - $a > 2*$h} { lappend e [list [expr {$a + $h}] [expr {$b - $h}]] } }
        lappend ey [list [lindex $s 0] [lindex $s 1] $e]
    }
    set bps {}
    foreach s $slabs { lappend bps [expr {[lindex $s 0] - $h}] [expr {[lindex $s 0] + $h}] [expr {[lindex $s 1] - $h}] [expr {[lindex $s 1] + $h}] }
    set bps [lsort -real -unique $bps]
    set out {}
    for {set i 0} {$i < [llength $bps] - 1} {incr i} {
        set u1 [lindex $bps $i]; set u2 [lindex $bps [expr {$i + 1}]]
        set m [expr {($u1 + $u2) / 2.0}]
        if {$m - $h < $X0 || $m + $h > $X1} continue
        set e {{-1e30 1e30}}
        foreach s $ey {
            if {[lindex $s 1] <= $m - $h || [lindex $s 0] >= $m + $h} continue
            set e [rules::andiv $e [lindex $s 2]]
            if {![llength $e]} break
        }
        foreach iv $e { lassign $iv v1 v2
            lappend out [list [expr {$u1 - $h}] [expr {$v1 - $h}] [expr {$u2 + $h}] [expr {$v2 + $h}]] }
    }
    return $out
}
# Rectangles mirrored about x = y.
proc rules::transpose {rects} { return [lmap r $rects {lassign $r a b c d; list $b $a $d $c}] }
# Bucket index of rectangles for the "no metal between" test.
proc rules::index {rects} {
    set idx [dict create]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        for {set i [expr {int(floor($x1/10.0))}]} {$i <= int(floor($x2/10.0))} {incr i} {
            for {set j [expr {int(floor($y1/10.0))}]} {$j <= int(floor($y2/10.0))} {incr j} { dict lappend idx "$i,$j" $r }
        }
    }
    return $idx
}
# Whether no indexed rectangle meets the box.
proc rules::empty {idx box} {
    lassign $box x1 y1 x2 y2
    for {set i [expr {int(floor($x1/10.0))}]} {$i <= int(floor($x2/10.0))} {incr i} {
        for {set j [expr {int(floor($y1/10.0))}]} {$j <= int(floor($y2/10.0))} {incr j} {
            if {![dict exists $idx "$i,$j"]} continue
            foreach r [dict get $idx "$i,$j"] { if {[rules::overlap $r $box]} { return 0 } }
        }
    }
    return 1
}
# One rule on one layer: violations, worst margin ("" when no wide edge faces metal within space + 1 um) and where.
# A wide part is what a square of side w + 1 nm fits in; the space runs from its edge to a facing metal edge over
# their common run, with no metal between.
proc rules::wide {rects w run space} {
    set h [expr {($w + 0.001) / 2.0}]
    set nviol 0; set worst ""; set where ""
    # A gap between two wide lines is seen from both sides: count it once.
    set seen [dict create]
    foreach orient {v h} {
        set rs [expr {$orient eq "h" ? [rules::transpose $rects] : $rects}]
        set sl [rules::slabs $rs]
        set le [rules::edges $sl]
        set wr [rules::opening $sl $h]
        if {![llength $wr]} continue
        set we [rules::edges [rules::slabs $wr]]
        set idx [rules::index $rs]
        set byx [lsort -real -index 0 $le]
        set xsl [lmap e $byx {lindex $e 0}]
        foreach e $we {
            lassign $e a p1 p2 side
            # A wide R edge faces layer L edges to its right; a wide L edge faces layer R edges to its left.
            set lo [expr {$side eq "R" ? $a : $a - $space - 1.0}]
            set hi [expr {$side eq "R" ? $a + $space + 1.0 : $a}]
            set want [expr {$side eq "R" ? "L" : "R"}]
            set i [rules::lower $xsl $lo]
            for {} {$i < [llength $byx] && [lindex $xsl $i] <= $hi} {incr i} {
                lassign [lindex $byx $i] b q1 q2 s2
                if {$s2 ne $want} continue
                set g [expr {abs($b - $a)}]
                if {$g <= 1e-9} continue
                set r1 [expr {max($p1,$q1)}]; set r2 [expr {min($p2,$q2)}]
                if {$r2 - $r1 <= $run + 1e-9} continue
                set box [list [expr {min($a,$b) + 1e-6}] [expr {$r1 + 1e-6}] [expr {max($a,$b) - 1e-6}] [expr {$r2 - 1e-6}]]
                if {![rules::empty $idx $box]} continue
                set m [expr {$g - $space}]
                set key [lmap v [list $orient {*}$box] {expr {$v eq $orient ? $v : round($v * 1000)}}]
                if {[dict exists $seen $key]} continue
                dict set seen $key 1
                if {$m < -1e-9} { incr nviol }
                if {$worst eq "" || $m < $worst} {
                    set worst $m
                    set cx [expr {(min($a,$b) + max($a,$b)) / 2.0}]; set cy [expr {($r1 + $r2) / 2.0}]
                    set where [expr {$orient eq "h" ? [list $cy $cx] : [list $cx $cy]}]
                }
            }
        }
    }
    return [list $nviol $worst $where]
}
# Index of the first sorted value not below v.
proc rules::lower {xs v} {
    set lo 0; set hi [llength $xs]
    while {$lo < $hi} { set mid [expr {($lo + $hi) / 2}]; if {[lindex $xs $mid] < $v - 1e-9} { set lo [expr {$mid + 1}] } else { set hi $mid } }
    return $lo
}

# ---- main --------------------------------------------------------------------------------------------------------
# Print the figures "name = value"; exit 1 on any violation.
proc rules::main {argv} {
    variable WIDE; variable LUB_MAX
    set only ""
    if {[llength $argv] == 3 && [lindex $argv 1] eq "-only" && [lindex $argv 2] in {lub metal}} {
        set only [lindex $argv 2]
    } elseif {[llength $argv] != 1} { rules::fail "usage: rules.tcl FILE.gds ?-only lub|metal?" }
    set path [lindex $argv 0]
    if {[catch {rules::flatten [rules::readgds $path]} flat]} { rules::fail $flat }
    set bad 0
    if {$only ne "metal"} {
        if {[catch {rules::lub $flat} r]} { rules::fail "LU.b: $r" }
        lassign $r d x y area
        if {$d eq "inf"} {
            puts "lu_b_um = inf"
            puts "lu_b_where = no substrate tie: N+ area [lmap v $area {format %.3f $v}]"
            set bad 1
        } else {
            puts [format "lu_b_um = %.3f" $d]
            puts [format "lu_b_where = (%.3f, %.3f) in N+ area %s" $x $y [lmap v $area {format %.3f $v}]]
            if {$d > $LUB_MAX} { puts [format "lu_b: violation, %.3f um > %.1f um" $d $LUB_MAX]; set bad 1 }
        }
    }
    if {$only ne "lub"} {
        set per [dict create]
        foreach {rule lay w run space} $WIDE {
            set rects [rules::layer $flat $lay]
            lassign [rules::wide $rects $w $run $space] n m where
            if {$m ne ""} {
                puts [format "%s_margin_um = %.3f" $rule $m]
                puts [format "%s_where = (%.3f, %.3f)" $rule {*}$where]
            } else {
                puts "$rule\_margin_um = none"
            }
            puts "$rule\_violations = $n"
            dict lappend per $lay [list $n $m $where $rule]
        }
        dict for {lay rs} $per {
            set n 0; set m ""; set at ""
            foreach r $rs {
                lassign $r rn rm rw rr
                incr n $rn
                if {$rm ne "" && ($m eq "" || $rm < $m)} { set m $rm; set at "$rr at ([format %.3f [lindex $rw 0]], [format %.3f [lindex $rw 1]])" }
            }
            if {$m eq ""} {
                puts "$lay\_margin_um = none"
                puts "$lay\_worst = no line wider than the rules' widths faces metal within their space + 1 um"
            } else {
                puts [format "%s_margin_um = %.3f" $lay $m]
                puts "$lay\_worst = $at"
            }
            puts "$lay\_violations = $n"
            if {$n > 0} { set bad 1 }
        }
    }
    exit $bad
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} { rules::main $argv }
