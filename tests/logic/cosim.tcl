# Runs benches/blocks/logic_cosim.spice (the search logic through d_cosim, built by `make cosim`) with plain ngspice
# at tt and checks its figures: code_rest 16, done_rest 0 (EN high, the power-on reset POR_N still low), code 9,
# done 1, done_ns within the 2 + 15 clock edges after POR_N's release (1600..1700 ns, plus the bridges' delays). Prints the figures as `name = value`.
# Works in build/logic_cosim: copies of the deck and the includes it names, with $ROOT replaced by a scratch
# root there (its build/cosim links to the project's), beside the kit's .spiceinit.
# Exits non-zero when ngspice or the library is missing, the run fails, a figure is missing or garbled, or a
# figure is wrong.
# Usage: tclsh tests/logic/cosim.tcl

namespace eval cosim {
    variable figures {code_rest done_rest code done done_ns}
}

# Parse `name = value` lines of the deck's figures; returns a dict; errors on a missing or non-numeric figure.
proc cosim::parse {text} {
    variable figures
    set out [dict create]
    foreach name $figures {
        set hits [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
        if {[llength $hits] != 2} {
            error "figure $name: expected one `$name = value` line, found [expr {[llength $hits] / 2}]"
        }
        set value [lindex $hits 1]
        if {![string is double -strict $value]} {
            error "figure $name: not a number: '$value'"
        }
        dict set out $name $value
    }
    return $out
}

# Check the figures against the search's definition; returns a list of failures (empty when all hold).
proc cosim::judge {fig} {
    set bad {}
    foreach {name want} {code_rest 16 done_rest 0 code 9 done 1} {
        if {[dict get $fig $name] != $want} {
            lappend bad "$name = [dict get $fig $name], expected $want"
        }
    }
    set t [dict get $fig done_ns]
    if {$t <= 1600 || $t > 1710} {
        lappend bad "done_ns = $t, expected in (1600, 1710\] (2 + 15 clock edges after POR_N's release, plus bridge delays)"
    }
    return $bad
}

# Copy a text file with $ROOT replaced.
proc cosim::subst_copy {src dst root} {
    set fh [open $src r]
    set text [read $fh]
    close $fh
    file mkdir [file dirname $dst]
    set fh [open $dst w]
    puts -nonewline $fh [string map [list {$ROOT} $root] $text]
    close $fh
}

proc cosim::main {root} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice not found on PATH"
    }
    set lib [file join $root build cosim timbrel_cal_cosim.so]
    if {![file exists $lib]} {
        error "$lib missing: run `make cosim`"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    set dir [file join $root build logic_cosim]
    file delete -force $dir
    set sroot [file join $dir root]
    file mkdir [file join $sroot build]
    file link -symbolic [file join $sroot build cosim] [file join $root build cosim]
    foreach f {benches/include/sources.spice benches/include/logic.spice} {
        subst_copy [file join $root $f] [file join $sroot $f] $sroot
    }
    subst_copy [file join $root benches blocks logic_cosim.spice] [file join $dir logic_cosim.spice] $sroot
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set log [file join $dir logic_cosim.log]
    cd $dir
    if {[catch {exec {*}$ngspice -b logic_cosim.spice >& $log} msg]} {
        error "ngspice failed ($msg); log $log"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    if {[regexp -line {^.*(failed to load|Cannot open shared library).*$} $text line]} {
        error "d_cosim library not loaded: $line (log $log)"
    }
    set fig [parse $text]
    dict for {name value} $fig {
        puts "$name = $value"
    }
    set bad [judge $fig]
    if {[llength $bad]} {
        error "cosim deck: [join $bad {; }] (log $log)"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {[catch {cosim::main $root} msg]} {
        puts stderr "tests/logic/cosim.tcl: $msg"
        exit 1
    }
}
