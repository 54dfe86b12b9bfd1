# The logic bench's table of the model's amplitude against tail code, from the model bench's run folders.
# Usage: tclsh scripts/model_table.tcl tt=DIR slow=DIR fast=DIR OUT      (each DIR holds model_amp.dat)
# Tests: tests/model_table.test.
#
# model_amp.dat: lines starting `#` are comments, blank lines are skipped; every other line is one of
#     thr RANGE THR_V          the model's threshold, differential peak amplitude (V)
#     amp RANGE CODE AMP_V     the model's steady differential peak amplitude at tail code CODE (V)
# with RANGE high or low and CODE 0..31. A file must hold, for both ranges, one thr and one amp for every code.
# OUT holds the same figures as written (no rounding: a result at the threshold stays at it), each line led by its
# corner, `thr CORNER RANGE THR_V` and `amp CORNER RANGE CODE AMP_V`, corners tt, slow, fast. Codes where the
# amplitude falls are reported (the search does not need a rising amplitude to run; the bench judges its result).

namespace eval modeltable {
    variable corners {tt slow fast}
    variable ranges {high low}
    variable n_codes 32
    # Volts: a figure above this is one written in mV (no differential peak amplitude of the core comes near it).
    variable v_max 5.0
}

# Fail with the file and line that caused it.
proc modeltable::fail {where msg} { return -code error -errorcode {MODELTABLE} "$where: $msg" }

# A decimal number as written by a bench (no hex, no nan/inf, no unit, no leading zero that Tcl reads as octal).
proc modeltable::is_number {w} {
    regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $w
}

# Check a figure in volts; `lo_open` 1: it must be above 0, else at least 0.
proc modeltable::volts {where what w lo_open} {
    variable v_max
    if {![is_number $w]} { fail $where "$what '$w' is not a number" }
    if {$lo_open ? $w <= 0 : $w < 0} { fail $where "$what $w V is [expr {$lo_open ? {not above} : {below}}] 0" }
    if {$w > $v_max} { fail $where "$what $w V is above $v_max V (a figure in mV?)" }
    return $w
}

# Read one model_amp.dat; returns a dict {RANGE {thr TEXT amp {CODE TEXT ...}}} of the figures as written.
proc modeltable::read_dat {path} {
    variable ranges
    variable n_codes
    if {![file isfile $path] || ![file readable $path]} { fail $path "no such file" }
    set f [open $path]
    set text [read $f]
    close $f
    set d [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set where "$path:$lineno"
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0 || [string index [lindex $w 0] 0] eq "#"} { continue }
        lassign $w kind range
        if {$kind ni {thr amp}} { fail $where "expected `thr RANGE V` or `amp RANGE CODE V`, got '[string trim $line]'" }
        if {$range ni $ranges} { fail $where "range '$range' is not high or low" }
        if {$kind eq "thr"} {
            if {[llength $w] != 3} { fail $where "expected `thr RANGE V`, got '[string trim $line]'" }
            if {[dict exists $d $range thr]} { fail $where "a second threshold for range $range" }
            dict set d $range thr [volts $where "threshold" [lindex $w 2] 1]
        } else {
            if {[llength $w] != 4} { fail $where "expected `amp RANGE CODE V`, got '[string trim $line]'" }
            set code [lindex $w 2]
            if {![regexp {^(0|[1-9][0-9]?)$} $code] || $code >= $n_codes} {
                fail $where "code '$code' is not one of 0..[expr {$n_codes - 1}]"
            }
            if {[dict exists $d $range amp $code]} { fail $where "a second amplitude for range $range code $code" }
            dict set d $range amp $code [volts $where "amplitude" [lindex $w 3] 0]
        }
    }
    foreach range $ranges {
        if {![dict exists $d $range thr]} { fail $path "no threshold for range $range" }
        set missing {}
        for {set c 0} {$c < $n_codes} {incr c} {
            if {![dict exists $d $range amp $c]} { lappend missing $c }
        }
        if {[llength $missing]} { fail $path "no amplitude for range $range at code [join $missing {, }]" }
    }
    return $d
}

# Steps where the amplitude (a dict code -> V, codes 0..N-1) falls with rising code, as {CODE AMP_CODE AMP_NEXT ...}
# (CODE to CODE+1).
proc modeltable::falls {amp} {
    set out {}
    for {set c 0} {$c < [dict size $amp] - 1} {incr c} {
        set a [dict get $amp $c]
        set b [dict get $amp [expr {$c + 1}]]
        if {$b < $a} { lappend out $c $a $b }
    }
    return $out
}

# Parse the arguments: a dict corner -> DIR, and OUT.
proc modeltable::parse_args {argv} {
    variable corners
    set usage "usage: tclsh scripts/model_table.tcl tt=DIR slow=DIR fast=DIR OUT"
    if {[llength $argv] != [llength $corners] + 1} { fail "arguments" "expected [llength $corners] CORNER=DIR and OUT; $usage" }
    set dirs [dict create]
    foreach a [lrange $argv 0 end-1] {
        if {![regexp {^([^=]+)=(.+)$} $a -> corner dir]} { fail "arguments" "'$a' is not CORNER=DIR; $usage" }
        if {$corner ni $corners} { fail "arguments" "corner '$corner' is not one of [join $corners {, }]" }
        if {[dict exists $dirs $corner]} { fail "arguments" "corner $corner given twice" }
        dict set dirs $corner $dir
    }
    set out [lindex $argv end]
    if {[string match *=* $out]} { fail "arguments" "the last argument '$out' must be OUT; $usage" }
    return [list $dirs $out]
}

# Read the three run folders and write OUT (through a temporary file: OUT is left alone on any error).
# Returns the report lines (falling steps), which are also written into OUT as comments.
proc modeltable::make {dirs out} {
    variable corners
    variable ranges
    variable n_codes
    set tables [dict create]
    foreach corner $corners {
        dict set tables $corner [read_dat [file join [dict get $dirs $corner] model_amp.dat]]
    }
    set report {}
    foreach corner $corners {
        foreach range $ranges {
            set f [falls [dict get $tables $corner $range amp]]
            if {[llength $f]} {
                set steps {}
                foreach {c a b} $f { lappend steps "$c to [expr {$c + 1}] ($a to $b V)" }
                lappend report "$corner $range: amplitude falls from code [join $steps {, }]"
            }
        }
    }
    set from {}
    foreach corner $corners { lappend from "$corner=[dict get $dirs $corner]" }
    set lines [list \
        "# Generated by scripts/model_table.tcl from the model bench's run folders [join $from {, }];\
         regenerated by `make model-table`; do not edit." \
        "# The model's threshold and steady differential peak amplitude (V) against tail code, each corner and range:" \
        "#   thr CORNER RANGE THR_V" \
        "#   amp CORNER RANGE CODE AMP_V"]
    if {[llength $report]} {
        foreach r $report { lappend lines "# not rising: $r" }
    } else {
        lappend lines "# The amplitude rises or holds with code at every corner and range."
    }
    foreach corner $corners {
        foreach range $ranges {
            lappend lines "thr $corner $range [dict get $tables $corner $range thr]"
            for {set c 0} {$c < $n_codes} {incr c} {
                lappend lines "amp $corner $range $c [dict get $tables $corner $range amp $c]"
            }
        }
    }
    set tmp $out.tmp[pid]
    set f [open $tmp w]
    puts $f [join $lines \n]
    close $f
    file rename -force $tmp $out
    return $report
}

proc modeltable::main {argv} {
    lassign [parse_args $argv] dirs out
    foreach r [make $dirs $out] { puts "model_table: not rising: $r" }
    puts "model_table: wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {modeltable::main $::argv} msg]} {
        puts stderr "scripts/model_table.tcl: $msg"
        exit 1
    }
}
