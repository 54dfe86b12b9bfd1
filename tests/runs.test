# Tests of scripts/runs.tcl: figures and failures read from signoff's output and a run's log.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts runs.tcl]

set log "cal.tcl: runA took 168.7 s\ncode = 16\namp_v = 0.50686\n# amp_v set by something\npkref = -5.2e-03 from= 2.9e-07 to= 3.0e-07\nt90_ns = 31.37\n"

test figures-known {figures of a log: numbers after ' = ', no measure lines, no comments} -body {
    set d [figures_of $log]
    list [dict get $d code] [dict get $d amp_v] [dict get $d t90_ns] [dict exists $d pkref] [dict size $d]
} -result {16 0.50686 31.37 0 3}
test figures-word {a figure that is no number is not a figure} -body {
    dict size [figures_of "code = high\namp_v = 0.5V\n"]
} -result 0

set out "cal_low slow_cold_hv: runa_code=16, code=16, amp_v=0.50686 and 11 more
cal_low fast_hot_lv: runa_code=16, code=9, amp_v=0.51 and 11 more
row stress_lv_low, met on the schematic: 1.25 V (at most 1.32) at slow_cold_hv
row stress_lv_low, missed on the schematic: 1.40 V (at most 1.32) at fast_hot_lv
Not a sign-off."
test run-ok {a run with a summary line and a log: ok, its figures, only its own corner's rows} -body {
    lassign [parse_run $out $log cal_low slow_cold_hv] state figs rows
    list $state [dict get $figs code] [llength $rows] [string match *1.25* [lindex $rows 0]]
} -result {ok 16 1 1}
test run-other-corner {the other corner's row goes with that corner only} -body {
    lassign [parse_run $out $log cal_low fast_hot_lv] state figs rows
    list $state [llength $rows] [string match *1.40* [lindex $rows 0]]
} -result {ok 1 1}
test run-exit {a command that exited non-zero is a failed run, whatever its log holds} -body {
    lindex [parse_run "cal_low slow_cold_hv: the command of bench cal_low exited with 1: cal.tcl: run A failed" $log \
        cal_low slow_cold_hv] 0
} -result error
test run-ngspice {an ngspice error is a failed run} -body {
    lindex [parse_run "tank_g fast_hot_lv: ngspice: Error: no such vector" $log tank_g fast_hot_lv] 0
} -result error
test run-missing {no summary line for the corner is a failed run} -body {
    lrange [parse_run $out $log cal_low slow_cold_fastpass] 0 1
} -result {error {no summary line for cal_low at slow_cold_fastpass}}
test run-emptylog {a run whose log holds no figure failed} -body {
    lrange [parse_run $out "" cal_low slow_cold_hv] 0 1
} -result {error {the run's log holds no figure}}
cleanupTests
