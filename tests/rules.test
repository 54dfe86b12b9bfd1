# Tests of scripts/rules.tcl (LU.b and the wide-metal spacing measured on a GDS): small drawn cases from
# tests/cases/rules/*.txt written as GDS into a temporary folder, on both sides of each limit, through a rotated
# reference, unequal cases in both orders, and a missing, a garbled and a truncated file.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
source [file join $root scripts gdswrite.tcl]
source [file join $root scripts rules.tcl]
set cases [file join $here cases rules]
set tmp [file join [::tcltest::temporaryDirectory] rules_cases_[pid]]
file mkdir $tmp

# A case file: "cell NAME" starts a cell (the top cell last), "box LAYER X1 Y1 X2 Y2" (a layer name of rules.tcl's
# map), "poly LAYER X1 Y1 X2 Y2 ...", "sref CELL X Y ANGLE REFLECT". Writes CASE.gds and returns its path.
proc casegds {name} {
    set f [open [file join $::cases $name.txt]]; set lines [split [read $f] \n]; close $f
    set cells {}; set cur ""; set els {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        switch -- [lindex $line 0] {
            cell { if {$cur ne ""} { lappend cells [list $cur $els] }; set cur [lindex $line 1]; set els {} }
            box { lassign [dict get $::rules::LAYERS [lindex $line 1]] l d
                  lappend els [list box $l $d {*}[lrange $line 2 5]] }
            poly { lassign [dict get $::rules::LAYERS [lindex $line 1]] l d
                   lappend els [list poly $l $d {*}[lrange $line 2 end]] }
            sref { lappend els [list sref {*}[lrange $line 1 5]] }
            default { error "$name: bad line '$line'" }
        }
    }
    lappend cells [list $cur $els]
    set path [file join $::tmp $name.gds]
    gdsw::write $path $cells
    return $path
}
# Runs rules.tcl on a file; returns {exit-code figures-dict}.
proc run {path args} {
    set code [catch {exec tclsh [file join $::root scripts rules.tcl] $path {*}$args 2>@1} out opts]
    set rc [expr {$code ? [lindex [dict get $opts -errorcode] end] : 0}]
    set figs [dict create]
    foreach line [split $out \n] { if {[regexp {^(\S+) = (.*)$} $line -> k v]} { dict set figs $k $v } }
    return [list $rc $figs $out]
}
proc fig {r k} { return [dict get [lindex $r 1] $k] }
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

# ---- LU.b ----
test lub-19 {N+ 19 um from a tie passes with 19.000} -body {
    set r [run [casegds lub_19] -only lub]
    list [lindex $r 0] [near [fig $r lu_b_um] 19.0 0.011]
} -result {0 1}
test lub-21 {N+ 21 um from a tie fails with 21.000} -body {
    set r [run [casegds lub_21] -only lub]
    list [lindex $r 0] [near [fig $r lu_b_um] 21.0 0.011]
} -result {1 1}
test lub-nwell {P+ Activ inside an NWell is no tie: the N+ area fails} -body {
    set r [run [casegds lub_nwell] -only lub]
    list [lindex $r 0] [fig $r lu_b_um]
} -result {1 inf}
test lub-order-a {the worst of two areas (12 um, at x = 100), first order} -body {
    set r [run [casegds lub_order_a] -only lub]
    regexp {^\(([-0-9.]+),} [fig $r lu_b_where] -> x
    list [lindex $r 0] [near [fig $r lu_b_um] 12.0 0.011] [near $x 100.0 0.011]
} -result {0 1 1}
test lub-order-b {the worst of two areas (12 um, at x = 0), other order} -body {
    set r [run [casegds lub_order_b] -only lub]
    regexp {^\(([-0-9.]+),} [fig $r lu_b_where] -> x
    list [lindex $r 0] [near [fig $r lu_b_um] 12.0 0.011] [near $x 0.0 0.011]
} -result {0 1 1}
test lub-sref {an N+ area through a reference turned by 90 degrees: 11.000} -body {
    set r [run [casegds lub_sref] -only lub]
    near [fig $r lu_b_um] 11.0 0.011
} -result 1

# ---- wide-metal spacing ----
test m1-e-fail {Metal1 0.31 um line at 0.21 um: M1.e margin -0.010, one violation} -body {
    set r [run [casegds m1_w031_s021] -only metal]
    list [lindex $r 0] [fig $r Metal1_margin_um] [fig $r Metal1_violations]
} -result {1 -0.010 1}
test m1-e-pass {Metal1 0.31 um line at 0.23 um: margin 0.010, no violation} -body {
    set r [run [casegds m1_w031_s023] -only metal]
    list [lindex $r 0] [fig $r Metal1_margin_um] [fig $r Metal1_violations]
} -result {0 0.010 0}
test m1-narrow {Metal1 0.29 um lines at 0.21 um: no wide line, passes} -body {
    set r [run [casegds m1_w029_s021] -only metal]
    list [lindex $r 0] [fig $r M1.e_margin_um] [fig $r Metal1_violations]
} -result {0 none 0}
test m1-run {Metal1 0.9 um of parallel run at 0.21 um: passes} -body {
    set r [run [casegds m1_run09] -only metal]
    list [lindex $r 0] [fig $r Metal1_violations]
} -result {0 0}
test m1-f-fail {Metal1 11 um plates at 0.59 um over 20 um: M1.f margin -0.010} -body {
    set r [run [casegds m1_w11_s059] -only metal]
    list [lindex $r 0] [fig $r M1.f_margin_um] [fig $r M1.f_violations] [fig $r M1.e_violations]
} -result {1 -0.010 1 0}
test m1-f-pass {Metal1 11 um plates at 0.61 um: M1.f margin 0.010} -body {
    set r [run [casegds m1_w11_s061] -only metal]
    list [lindex $r 0] [fig $r M1.f_margin_um] [fig $r Metal1_violations]
} -result {0 0.010 0}
test m2-e-fail {Metal2 0.4 um line at 0.23 um: M2.e (0.24) margin -0.010} -body {
    set r [run [casegds m2_w04_s023] -only metal]
    list [lindex $r 0] [fig $r Metal2_margin_um] [fig $r Metal2_violations] [fig $r Metal1_margin_um]
} -result {1 -0.010 1 none}
test m2-e-pass {Metal2 0.4 um line at 0.25 um: margin 0.010} -body {
    set r [run [casegds m2_w04_s025] -only metal]
    list [lindex $r 0] [fig $r Metal2_margin_um] [fig $r Metal2_violations]
} -result {0 0.010 0}
test tm2-fail {TopMetal2 at 4.9 um over 51 um: TM2.bR margin -0.100} -body {
    set r [run [casegds tm2_s49_r51] -only metal]
    list [lindex $r 0] [fig $r TopMetal2_margin_um] [fig $r TopMetal2_violations]
} -result {1 -0.100 1}
test tm2-pass {TopMetal2 at 5.1 um over 51 um: margin 0.100} -body {
    set r [run [casegds tm2_s51_r51] -only metal]
    list [lindex $r 0] [fig $r TopMetal2_margin_um] [fig $r TopMetal2_violations]
} -result {0 0.100 0}
test tm2-short {TopMetal2 at 4.9 um over only 49 um: passes} -body {
    set r [run [casegds tm2_s49_r49] -only metal]
    list [lindex $r 0] [fig $r TopMetal2_margin_um] [fig $r TopMetal2_violations]
} -result {0 none 0}
test m1-order-a {the worst of two breaks (-0.030 at x 20.405), first order} -body {
    set r [run [casegds m1_order_a] -only metal]
    list [lindex $r 0] [fig $r Metal1_margin_um] [fig $r Metal1_violations] [fig $r M1.e_where]
} -result {1 -0.030 2 {(20.405, 2.500)}}
test m1-order-b {the worst of two breaks (-0.030 at x 0.405), other order} -body {
    set r [run [casegds m1_order_b] -only metal]
    list [lindex $r 0] [fig $r Metal1_margin_um] [fig $r Metal1_violations] [fig $r M1.e_where]
} -result {1 -0.030 2 {(0.405, 2.500)}}
test m1-sref {the M1.e break through a reference turned by 90 degrees} -body {
    set r [run [casegds m1_sref] -only metal]
    list [lindex $r 0] [fig $r Metal1_margin_um] [fig $r M1.e_where]
} -result {1 -0.010 {(-2.500, 0.415)}}

# ---- inputs that cannot be measured ----
test missing {a missing file fails} -body {
    set r [run [file join $tmp no_such.gds]]
    list [lindex $r 0] [string match *no*such* [lindex $r 2]]
} -result {2 1}
test garbled {a file that is no GDSII fails} -body {
    set p [file join $tmp garbled.gds]
    set f [open $p wb]; puts -nonewline $f [string repeat "not a stream\n" 20]; close $f
    lindex [run $p] 0
} -result 2
test truncated {a GDS cut short fails} -body {
    set src [casegds m1_w031_s023]
    set f [open $src rb]; set d [read $f]; close $f
    set p [file join $tmp truncated.gds]
    set f [open $p wb]; puts -nonewline $f [string range $d 0 [expr {[string length $d] / 2}]]; close $f
    list [lindex [run $p] 0] [string match *truncated* [lindex [run $p] 2]]
} -result {2 1}
test no-nplus {LU.b with no N+ Activ has nothing to measure and fails} -body {
    lindex [run [casegds m1_w031_s023] -only lub] 0
} -result 2
test non-manhattan {a boundary with a 45-degree edge fails} -body {
    set r [run [casegds diag] -only metal]
    list [lindex $r 0] [string match *non-Manhattan* [lindex $r 2]]
} -result {2 1}

file delete -force $tmp
cleanupTests
