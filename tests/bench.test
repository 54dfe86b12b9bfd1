# Tests of scripts/bench.tcl's deck runs: the first error of an ngspice log, the step-control collapse that may be
# repeated at a tighter tolerance, and run_deck's repeat, with a stand-in ngspice (a shell script written here).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set bench_name bench.test
source [file join $here .. scripts bench.tcl]
proc die {msg} { error $msg }
proc case {name} { slurp [file join $::here cases ngspice $name] }

test error-first {the first error line of a log, whichever kind comes first} -body {
    list [string match *Timestep* [ngspice_error [case collapse.log]]] \
        [string match *definition* [ngspice_error [case model_then_collapse.log]]]
} -result {1 1}
test error-line {an ngspice "Error:" line is an error; a word containing "error" in a name is not} -body {
    list [ngspice_error "op\nError: &it: no such variable.\ndone"] [ngspice_error "errors_total = 0\nmy_error_node 1"]
} -result {{Error: &it: no such variable.} {}}
test error-clean {a clean log has no error} -body { ngspice_error [case clean.log] } -result {}
test error-stop {a pause at the deck's own breakpoint is no error; the same lines elsewhere, or another after it, are} -body {
    list [ngspice_error [case stop_resume.log]] [ngspice_error [case stop_iterlim.log]] \
        [ngspice_error "op\ndoAnalyses: pause requested\nthr_high_mv = 1"] \
        [ngspice_error "1 : condition met: stop when time > 1e-08\nx = 1\ndoAnalyses: pause requested"] \
        [ngspice_error "op\ndoAnalyses: Too many iterations without convergence"] \
        [ngspice_error "1 : condition met: stop when time > 1e-08\ndoAnalyses: TRAN:  Timestep too small"]
} -result {{} {} {doAnalyses: pause requested} {doAnalyses: pause requested}\
    {doAnalyses: Too many iterations without convergence} {doAnalyses: TRAN:  Timestep too small}}
test collapse-yes {a log whose first error is the step collapse, followed by its consequences} -body {
    step_collapsed [case collapse.log]
} -result 1
test collapse-other-first {a model error before the collapse is no collapse to repeat} -body {
    step_collapsed [case model_then_collapse.log]
} -result 0
test collapse-clean {clean and empty logs} -body {
    list [step_collapsed [case clean.log]] [step_collapsed ""]
} -result {0 0}

# A stand-in ngspice: collapses on a deck at reltol 1e-3, runs clean otherwise, and counts its calls.
set bin [file join [tcltest::temporaryDirectory] bench_test_bin]
file mkdir $bin
set f [open [file join $bin ngspice] w]
puts $f {#!/bin/sh
deck="$2"
echo call >> "$(dirname "$deck")/calls"
if grep -q 'reltol=1e-3' "$deck"; then
  echo 'doAnalyses: TRAN:  Timestep too small; time = 7.5e-07, timestep = 1.25e-23: trouble with node "x"'
  echo 'tran simulation(s) aborted'
elif grep -q 'broken' "$deck"; then
  echo 'Error: unknown subckt: xbroken'
else
  echo 'done_at 1.65e-06'
fi}
close $f
file attributes [file join $bin ngspice] -permissions 0755
set env(PATH) "$bin:$env(PATH)"
proc fresh {} {
    set ::dir [file join [tcltest::temporaryDirectory] bench_test_run]
    file delete -force $::dir; file mkdir $::dir
}

test repeat-tight {a collapse at reltol 1e-3 runs again at 1e-4; the first log is kept} -body {
    fresh
    set out [run_deck runB "* deck\n.options reltol=1e-3\n"]
    list [string match *done_at* $out] [llength [split [string trim [slurp [file join $dir calls]]] \n]] \
        [string match *reltol=1e-4* [slurp [file join $dir runB.sp]]] [file exists [file join $dir runB.reltol1e-3.log]]
} -result {1 2 1 1}
test repeat-none {a clean deck runs once} -body {
    fresh
    run_deck runA "* deck\n.options reltol=1e-4\n"
    llength [split [string trim [slurp [file join $dir calls]]] \n]
} -result 1
test repeat-not-loose {a deck without the reltol 1e-3 line that collapses fails at once} -body {
    fresh
    # the stand-in collapses on any 'reltol=1e-3'; run_deck repeats only decks with its own '.options reltol=1e-3'
    catch {run_deck runC "* deck\n.option method=gear reltol=1e-3\n"} msg
    list [string match *Timestep* $msg] [llength [split [string trim [slurp [file join $dir calls]]] \n]]
} -result {1 1}
test repeat-other-error {an error that is no collapse fails without a repeat} -body {
    fresh
    catch {run_deck runD "* broken deck\n"} msg
    list [string match *unknown* $msg] [llength [split [string trim [slurp [file join $dir calls]]] \n]]
} -result {1 1}

test start-finish-repeat {a run started in the background and collapsed at 1e-3 is repeated at 1e-4 when it is waited for} -body {
    fresh
    set h [run_start runF "* deck\n.options reltol=1e-3\n"]
    set out [run_finish $h]
    list [string match *done_at* $out] [llength [split [string trim [slurp [file join $dir calls]]] \n]] \
        [file exists [file join $dir runF.reltol1e-3.log]]
} -result {1 2 1}
test start-finish-error {a background run whose log has an error fails when it is waited for, not before} -body {
    fresh
    set h [run_start runG "* broken deck\n"]
    set started 1
    catch {run_finish $h} msg
    list $started [string match *unknown* $msg]
} -result {1 1}
test start-finish-together {two runs started at once run side by side: both end in about one run's time} -body {
    fresh
    set f [open [file join $bin ngspice] w]
    puts $f {#!/bin/sh
sleep 1; echo "ran $2"}
    close $f
    set t0 [clock milliseconds]
    set a [run_start runH "* deck\n"]
    set b [run_start runI "* deck\n"]
    set la [run_finish $a]
    set lb [run_finish $b]
    set ms [expr {[clock milliseconds] - $t0}]
    list [string match *runH.sp* $la] [string match *runI.sp* $lb] [expr {$ms < 1900}]
} -result {1 1 1}
test die-ends-background {a bench that fails ends the runs it started in the background} -body {
    fresh
    set f [open [file join $bin ngspice] w]
    puts $f {#!/bin/sh
exec sleep 30}
    close $f
    set script [file join $dir die.tcl]
    set f [open $script w]
    puts $f [list set bench_name die.tcl]
    puts $f [list source [file join $here .. scripts bench.tcl]]
    puts $f [list set dir $dir]
    puts $f {set h [run_start runJ "* deck\n"]; puts [pid [lindex $h 2]]; flush stdout; die "stopped"}
    close $f
    catch {exec tclsh $script 2>@1} out
    set p [lindex [regexp -all -inline {\d+} $out] 0]
    after 200
    list [string match *stopped* $out] [catch {exec kill -0 $p}]
} -result {1 1}

test streams-apart {a note on standard error does not split a line echoed on standard output} -body {
    fresh
    set f [open [file join $bin ngspice] w]
    puts $f {#!/bin/sh
printf 'itail7' ; echo 'Note: Starting dynamic gmin stepping' >&2 ; echo ' -0.0038'}
    close $f
    set out [run_deck runE "* deck\n"]
    list [regexp -line {^itail7 -0.0038$} $out] [string match *Note:* [slurp [file join $dir runE.err]]]
} -result {1 1}

file delete -force $bin [file join [tcltest::temporaryDirectory] bench_test_run]
cleanupTests
