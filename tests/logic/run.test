# Tests of tests/logic/run.tcl's log parsing (known answers, garbled or contradictory logs that must fail), and of
# the bench's model cases on the case tables of tests/cases/logic: a known answer, a planted table whose searches
# end off the window, and garbled or missing tables, which must stop the run.
# Usage: tclsh tests/logic/run.test   (exits non-zero on any failed test)
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases logic]
source [file join $here run.tcl]

set model_log [join {
    {MODEL tt high code=17 amplitude_v=0.7800 threshold_v=0.8000 window_v=0.720..0.880}
    {MODEL tt low code=15 amplitude_v=0.5000 threshold_v=0.5000 window_v=0.440..0.560}
    {MODEL slow high code=30 amplitude_v=0.8000 threshold_v=0.8050 window_v=0.720..0.880}
    {MODEL slow low code=26 amplitude_v=0.4900 threshold_v=0.5000 window_v=0.440..0.560}
    {MODEL fast high code=8 amplitude_v=0.7800 threshold_v=0.8000 window_v=0.720..0.880}
    {MODEL fast low code=6 amplitude_v=0.5000 threshold_v=0.5200 window_v=0.440..0.560}
} \n]
# The bench prints the same cases again as power-ups with EN high.
set model_log "$model_log\n[string map {MODEL POWERUP} $model_log]"
set pass_log "$model_log\nBENCH PASS checks=1400\ntb.sv:575: \$finish called at 145540000 (1ps)\n"
set fail_log [join [list \
    {FAIL t=1551.0 ns [final code 0] final code: expected CODE 0, got CODE 15 DONE 1} \
    {FAIL t=1651.0 ns [final code 0] number of code moves: expected 5, got 4} \
    $model_log \
    {BENCH FAIL failures=277 checks=1004} \
] \n]
set rpass_log "RESET PASS\nRESET unknown_outputs=0 failures=0 checks=57\n"
set rfail_log [join {
    {FAIL t=10.0 ns EN low, CLK stopped: DONE unknown: expected 0 or 1, got x}
    {RESET FAIL}
    {RESET unknown_outputs=6 failures=1 checks=57}
} \n]

test powerup-missing {a log without one power-up case fails} -body {
    logicrun::parse_bench [regsub -line {^POWERUP slow low .*$} $pass_log {}]
} -returnCodes error -match glob -result {*expected one well-formed POWERUP line*found 5 POWERUP lines (5 well-formed)}

test powerup-outside-pass {a PASS with a power-up case outside its window is a contradiction} -body {
    logicrun::parse_bench [regsub -line {^POWERUP fast low code=6 amplitude_v=0.5000} $pass_log \
        {POWERUP fast low code=16 amplitude_v=0.7900}]
} -returnCodes error -match glob -result {*says PASS but power-up case `fast low` ends at 0.7900 V*}

test bench-pass {a passing log reads 0 failures} -body {
    logicrun::parse_bench $pass_log
} -result {failures 0 checks 1400}

test bench-fail {a failing log reads its count} -body {
    dict get [logicrun::parse_bench $fail_log] failures
} -result 277

test bench-garbled {a truncated summary fails} -body {
    logicrun::parse_bench "BENCH PAS checks=1260\n"
} -returnCodes error -match glob -result {bench log: expected one summary line*}

test bench-missing {no summary (bench stopped) fails} -body {
    logicrun::parse_bench "FAIL t=3.0 ns \[x\] y: expected 1, got 0\n"
} -returnCodes error -match glob -result {bench log: expected one summary line*}

test bench-two {two summaries fail} -body {
    logicrun::parse_bench "$model_log\nBENCH PASS checks=1400\nBENCH FAIL failures=1 checks=1400\nFAIL t=1 x\n"
} -returnCodes error -match glob -result {bench log: expected one summary line*}

test bench-contradiction {PASS with a FAIL line fails} -body {
    logicrun::parse_bench "FAIL t=3.0 ns \[x\] y: expected 1, got 0\n$model_log\nBENCH PASS checks=1400\n"
} -returnCodes error -match glob -result {*says PASS but holds 1 FAIL*}

test bench-fail-zero {FAIL with failures=0 fails} -body {
    logicrun::parse_bench "FAIL t=3.0 ns x\n$model_log\nBENCH FAIL failures=0 checks=1400\n"
} -returnCodes error -match glob -result {*says FAIL with failures=0*}

test bench-few-checks {a bench that lost its cases fails} -body {
    logicrun::parse_bench "$model_log\nBENCH PASS checks=12\n"
} -returnCodes error -match glob -result {*only 12 checks ran*}

test model-codes {the model cases read in the bench's order} -body {
    logicrun::parse_model $model_log 1
} -result {tt high 17 tt low 15 slow high 30 slow low 26 fast high 8 fast low 6}

test model-missing {a log without one model case fails} -body {
    logicrun::parse_bench [regsub -line {^MODEL slow low .*$} $pass_log {}]
} -returnCodes error -match glob -result {*expected one well-formed MODEL line*found 5 MODEL lines (5 well-formed)}

test model-none {a log without model cases (an older bench) fails} -body {
    logicrun::parse_bench "BENCH PASS checks=1400\n"
} -returnCodes error -match glob -result {*found 0 MODEL lines*}

test model-twice {a model case twice fails} -body {
    logicrun::parse_bench [regsub -line {^MODEL slow low .*$} $pass_log [lindex [split $model_log \n] 0]]
} -returnCodes error -match glob -result {*model case `tt high` twice}

test model-garbled {a garbled MODEL line fails} -body {
    logicrun::parse_bench [string map {amplitude_v=0.4900 amplitude_v=0.49V} $pass_log]
} -returnCodes error -match glob -result {*found 6 MODEL lines (5 well-formed)}

test model-corner {an unknown corner fails} -body {
    logicrun::parse_bench [string map {{MODEL fast low} {MODEL ff low}} $pass_log]
} -returnCodes error -match glob -result {*model case `ff low` is not one of*}

test model-pass-outside-low {PASS with an amplitude below its window is a contradiction} -body {
    logicrun::parse_bench [string map {amplitude_v=0.4900 amplitude_v=0.4300} $pass_log]
} -returnCodes error -match glob -result {*says PASS but model case `slow low` ends at 0.4300 V, outside 0.440..0.560 V}

test model-pass-outside-high {PASS with an amplitude above its window is a contradiction} -body {
    logicrun::parse_bench [string map {{code=8 amplitude_v=0.7800} {code=8 amplitude_v=0.8900}} $pass_log]
} -returnCodes error -match glob -result {*says PASS but model case `fast high` ends at 0.8900 V*}

test model-fail-outside {FAIL with an amplitude outside its window reads its count} -body {
    dict get [logicrun::parse_bench [string map {amplitude_v=0.4900 amplitude_v=0.4300} $fail_log]] failures
} -result 277

test reset-pass {a clean reset log reads 0 unknown outputs} -body {
    logicrun::parse_reset $rpass_log
} -result {unknown_outputs 0 failures 0 checks 57}

test reset-fail {a reset log with unknown outputs reads its count} -body {
    dict get [logicrun::parse_reset $rfail_log] unknown_outputs
} -result 6

test reset-garbled {a garbled count fails} -body {
    logicrun::parse_reset "RESET PASS\nRESET unknown_outputs=x failures=0 checks=57\n"
} -returnCodes error -match glob -result {reset log: expected*}

test reset-missing {an empty log fails} -body {
    logicrun::parse_reset ""
} -returnCodes error -match glob -result {reset log: expected*}

test reset-contradiction {PASS with unknown outputs fails} -body {
    logicrun::parse_reset "FAIL t=1 x\nRESET PASS\nRESET unknown_outputs=2 failures=0 checks=57\n"
} -returnCodes error -match glob -result {*contradicts*}

# ---- the bench on case tables (Icarus) -----------------------------------------------------------------
set tmp [file join $root build tests logic_run_[pid]]
file delete -force $tmp
file mkdir $tmp
set image [logicrun::compile $tmp $root tb_timbrel_cal]

# Run the bench on a table; the log text (a run that stops raises an error with the log's tail).
proc bench_on {table} {
    logicrun::simulate $::image [file join $::tmp run.log] +model_table=$table
}

# The hand-written case table with one line replaced (a list of old new pairs, applied to whole lines).
proc table_with {name args} {
    set f [open [file join $::cases hand_amp.txt]]
    set lines [split [read $f] \n]
    close $f
    foreach {old new} $args {
        set i [lsearch -exact $lines $old]
        if {$i < 0} { error "table_with: no line '$old'" }
        set lines [lreplace $lines $i $i {*}[expr {$new eq "-" ? {} : [list $new]}]]
    }
    set path [file join $::tmp $name.txt]
    set f [open $path w]
    puts -nonewline $f [join $lines \n]
    close $f
    return $path
}

test table-known {hand-written table: every search ends on its known code, no failure} -body {
    set log [bench_on [file join $cases hand_amp.txt]]
    list [logicrun::parse_bench $log] [logicrun::parse_model $log 1]
} -match glob -result {{failures 0 checks *} {tt high 17 tt low 15 slow high 30 slow low 26 fast high 8 fast low 6}}

test table-off-window {planted table: the searches that end below and above the window fail, as model and as power-up cases; the others pass} -body {
    set log [bench_on [file join $cases off_window.txt]]
    list [dict get [logicrun::parse_bench $log] failures] [logicrun::parse_model $log 0] \
        [regexp -all -line {^FAIL t=\S+ ns \[model slow low\] amplitude at the result inside the window: expected\
            0\.440\.\.0\.560 V, got 0\.4300 V at CODE 22 DONE 1$} $log] \
        [regexp -all -line {^FAIL t=\S+ ns \[model fast high\] amplitude at the result inside the window: expected\
            0\.720\.\.0\.880 V, got 0\.9000 V at CODE 0 DONE 1$} $log] \
        [regexp -all -line {^FAIL t=\S+ ns \[power-up with EN high, model slow low\] amplitude at the result inside the\
            window: expected 0\.440\.\.0\.560 V, got 0\.4300 V at CODE 22 DONE 1$} $log] \
        [regexp -all -line {^FAIL t=\S+ ns \[power-up with EN high, model fast high\] amplitude at the result inside the\
            window: expected 0\.720\.\.0\.880 V, got 0\.9000 V at CODE 0 DONE 1$} $log]
} -result {4 {tt high 17 tt low 15 slow high 30 slow low 22 fast high 0 fast low 6} 1 1 1 1}

test table-threshold-edge {an amplitude equal to the threshold is not above it; one step above it is} -body {
    set t [table_with edge {thr tt low 0.5000} {thr tt low 0.4999}]
    set log [bench_on $t]
    list [dict get [logicrun::parse_bench $log] failures] [lrange [logicrun::parse_model $log 1] 3 5]
} -result {0 {tt low 14}}

test table-garbled-number {an amplitude that is not a number stops the run} -body {
    bench_on [table_with number {amp slow low 12 0.2800} {amp slow low 12 0.28O0}]
} -returnCodes error -match glob -result {*FAIL t=0.0 ns \[model table\] *number.txt:*: expected an amplitude in volts,\
    got 'amp slow low 12 0.28O0'*}

test table-unit {a figure in mV stops the run} -body {
    bench_on [table_with unit {thr fast high 0.8000} {thr fast high 800}]
} -returnCodes error -match glob -result {*expected a threshold in (0, 5.0\] V, got 'thr fast high 800'*}

test table-missing-code {a missing code stops the run} -body {
    bench_on [table_with code {amp fast high 31 2.1600} -]
} -returnCodes error -match glob -result {*expected an amplitude for fast high code 31, got none*}

test table-missing-thr {a missing threshold stops the run} -body {
    bench_on [table_with thr {thr slow high 0.8050} -]
} -returnCodes error -match glob -result {*expected a threshold for slow high, got none*}

test table-twice {a second threshold for a case stops the run} -body {
    bench_on [table_with twice {amp tt high 0 0.0000} {thr tt high 0.7000}]
} -returnCodes error -match glob -result {*expected one threshold for each corner and range, got 'thr tt high 0.7000'*}

test table-corner {an unknown corner stops the run} -body {
    bench_on [table_with corner {amp fast low 3 0.3500} {amp ff low 3 0.3500}]
} -returnCodes error -match glob -result {*expected corner tt|slow|fast and range high|low, got 'amp ff low 3 0.3500'*}

test table-extra-field {a line with a field too many stops the run} -body {
    bench_on [table_with field {amp tt low 3 0.1400} {amp tt low 3 0.1400 V}]
} -returnCodes error -match glob -result {*expected `thr CORNER RANGE V` or `amp CORNER RANGE CODE V`, got 'amp tt low 3 0.1400 V'*}

test table-code-range {code 32 stops the run} -body {
    bench_on [table_with code32 {amp tt low 31 0.9800} {amp tt low 32 0.9800}]
} -returnCodes error -match glob -result {*expected a code 0..31, got 'amp tt low 32 0.9800'*}

test table-no-file {a missing table stops the run} -body {
    bench_on [file join $tmp no_such_table.txt]
} -returnCodes error -match glob -result {*expected a readable table, got no such file*}

test table-no-plusarg {no table named stops the run} -body {
    logicrun::simulate $image [file join $tmp run.log]
} -returnCodes error -match glob -result {*\[model table\] plusarg: expected +model_table=PATH, got none*}

test main-no-table {run.tcl without its table fails before running} -body {
    logicrun::main $root [list [file join $tmp no_such_table.txt]]
} -returnCodes error -match glob -result {no model table *no_such_table.txt (make model-table*}

file delete -force $tmp

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
