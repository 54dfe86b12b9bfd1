# Tests of scripts/merge_parallel.tcl: exact parallel devices merged, all else kept; garbled inputs fail.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts merge_parallel.tcl]
set cases [file join $here cases merge]
file mkdir [file join $here .. build tests]
set tmp [file join $here .. build tests merge_out_[pid].spice]
proc merged {in} {
    exec tclsh $::script $in $::tmp
    set f [open $::tmp]; set t [read $f]; close $f
    set d [dict create]
    foreach line [split $t \n] {
        if {[regexp {^(X\S+) .* m=(\d+)$} $line -> n m]} { dict set d $n $m }
    }
    return [list $d $t]
}
lassign [merged [file join $cases parallel.spice]] d text

test merge-fingers {two identical fingers and one with source and drain (and their areas) swapped are one device, m = 3} -body {
    list [dict get $d XA1] [dict exists $d XA2] [dict exists $d XA3]
} -result {3 0 0}
test merge-width {a finger of another width stays apart} -body { dict get $d XW1 } -result 1
test merge-gate {a device with another gate net stays apart} -body { dict get $d XG1 } -result 1
test merge-areas {swapped nets with unswapped areas are another device} -body { dict get $d XS1 } -result 1
test merge-m {an instance with m = 3 and a parallel one with m = 1 give m = 4} -body {
    list [dict get $d XM1] [dict exists $d XM2]
} -result {4 0}
test merge-others {capacitors, the cmim and the .subckt lines are kept as they are} -body {
    list [regexp -line {^XC1 A VSS cap_cmim w=5e-6 l=5e-6$} $text] [regexp -line {^C1 A VSS 1.5f$} $text] \
        [regexp -line {^\.subckt cell A B G VSS$} $text] [regexp -line {^\.ends cell$} $text]
} -result {1 1 1 1}
test merge-garbled {a parameter it cannot read fails} -body {
    exec tclsh $script [file join $cases garbled.spice] $tmp
} -returnCodes error -match glob -result {*unparsed parameter 'junk'*}
test merge-twocells {a netlist of two subcircuits fails} -body {
    exec tclsh $script [file join $cases twocells.spice] $tmp
} -returnCodes error -match glob -result {*expected one .subckt*}
test merge-missing {a missing netlist fails} -body {
    exec tclsh $script [file join $cases no_such.spice] $tmp
} -returnCodes error -match glob -result {*no_such.spice*}
file delete -force $tmp
cleanupTests
