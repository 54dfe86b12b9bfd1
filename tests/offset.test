# Tests of scripts/modeldeck.tcl's use of benches/offset.spice in the model bench: the deck's rewrite and its checks
# (on the project's own deck, and on copies with one line garbled), and the thresholds read back from a log.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set bench_name offset.test
source [file join $root scripts bench.tcl]
source [file join $root scripts modeldeck.tcl]
proc die {msg} { error $msg }
proc case {name} { slurp [file join $::here cases offset $name] }
set deck [slurp [file join $root benches offset.spice]]

test deck-rewrite {the five leaf includes go, the sources are read from root, nothing else moves} -body {
    set out [offset_deck $deck /ROOT]
    list [regexp -all -line {^\.include} $out] \
        [regexp -all -line {^\.include /ROOT/benches/include/sources\.spice$} $out] \
        [regexp {build/netlist} $out] [expr {[llength [split $deck \n]] == [llength [split $out \n]]}] \
        [string equal [string map [list /ROOT/ {}] $out] [regsub -all -line {^\.include build/netlist/\S+$} $deck {}]]
} -result {1 1 0 1 1}
test deck-include-missing {a leaf include missing fails} -body {
    offset_deck [string map {".include build/netlist/dbuf.spice\n" ""} $deck] /ROOT
} -returnCodes error -match glob -result {*4 of its 5 includes*}
test deck-include-foreign {a relative include the bench does not place fails} -body {
    set src ".include benches/include/sources.spice"
    offset_deck [string map [list $src "$src\n.include benches/include/load.spice"] $deck] /ROOT
} -returnCodes error -match glob -result {*does not place (benches/include/load.spice)*}
test deck-sources-twice {the sources included twice fails} -body {
    set src ".include benches/include/sources.spice"
    offset_deck [string map [list $src "$src\n$src"] $deck] /ROOT
} -returnCodes error -match glob -result {*2 includes of benches/include/sources.spice*}
test deck-figure-moved {a threshold printed under another name fails, for either range} -body {
    list [catch {offset_deck [string map {{echo "thr_high_mv = $&thr"} {echo "thr_hi_mv = $&thr"}} $deck] /ROOT} e1] \
        [string match *thr_high_mv* $e1] \
        [catch {offset_deck [string map {{echo "thr_low_mv = $&thr"} {echo "thr_low_mv = $&thrx"}} $deck] /ROOT} e2] \
        [string match *thr_low_mv* $e2]
} -result {1 1 1 1}

test thr-read {both thresholds read back in volts, each from its own line} -body {
    set t [offset_thresholds [case run_good.log]]
    list [dict get $t high] [dict get $t low]
} -result {0.82599 0.51244}
test thr-order {the ranges' lines in either order give the same answer} -body {
    set t [offset_thresholds "thr_low_mv = 512.44\nthr_high_mv = 825.99\n"]
    list [dict get $t high] [dict get $t low]
} -result {0.82599 0.51244}
test thr-noflip {a search that found no flip fails with the deck's own words} -body {
    offset_thresholds [case run_noflip.log]
} -returnCodes error -match glob -result {*CMP read 0 at every trial*}
test thr-missing {a missing figure fails} -body {
    offset_thresholds "thr_high_mv = 825.99\n"
} -returnCodes error -match glob -result {*thr_low_mv 0 times*}
test thr-twice {a figure printed twice fails} -body {
    offset_thresholds "thr_high_mv = 825.99\nthr_low_mv = 512.4\nthr_high_mv = 826.0\n"
} -returnCodes error -match glob -result {*thr_high_mv 2 times*}
test thr-garbled {a figure that is not a positive number fails} -body {
    list [catch {offset_thresholds "thr_high_mv = nan\nthr_low_mv = 512.4\n"}] \
        [catch {offset_thresholds "thr_high_mv = 825.9\nthr_low_mv = -512.4\n"}] \
        [catch {offset_thresholds "thr_high_mv = 825.9\nthr_low_mv = 0\n"}]
} -result {1 1 1}
test thr-empty {an empty log fails} -body { offset_thresholds "" } -returnCodes error -match glob -result {*0 times*}

cleanupTests
