# Tests of tests/logic/run.tcl's log parsing: known answers, and garbled or contradictory logs that must fail.
# Usage: tclsh tests/logic/run.test   (exits non-zero on any failed test)
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] run.tcl]

set pass_log "BENCH PASS checks=1260\ntb.sv:356: \$finish called at 131601000 (1ps)\n"
set fail_log [join {
    {FAIL t=1551.0 ns [final code 0] final code: expected CODE 0, got CODE 15 DONE 1}
    {FAIL t=1651.0 ns [final code 0] number of code moves: expected 5, got 4}
    {BENCH FAIL failures=277 checks=1004}
} \n]
set rpass_log "RESET PASS\nRESET unknown_outputs=0 failures=0 checks=57\n"
set rfail_log [join {
    {FAIL t=10.0 ns EN low, CLK stopped: DONE unknown: expected 0 or 1, got x}
    {RESET FAIL}
    {RESET unknown_outputs=6 failures=1 checks=57}
} \n]

test bench-pass {a passing log reads 0 failures} -body {
    logicrun::parse_bench $pass_log
} -result {failures 0 checks 1260}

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
    logicrun::parse_bench "BENCH PASS checks=1260\nBENCH FAIL failures=1 checks=1260\nFAIL t=1 x\n"
} -returnCodes error -match glob -result {bench log: expected one summary line*}

test bench-contradiction {PASS with a FAIL line fails} -body {
    logicrun::parse_bench "FAIL t=3.0 ns \[x\] y: expected 1, got 0\nBENCH PASS checks=1260\n"
} -returnCodes error -match glob -result {*says PASS but holds 1 FAIL*}

test bench-fail-zero {FAIL with failures=0 fails} -body {
    logicrun::parse_bench "FAIL t=3.0 ns x\nBENCH FAIL failures=0 checks=1260\n"
} -returnCodes error -match glob -result {*says FAIL with failures=0*}

test bench-few-checks {a bench that lost its cases fails} -body {
    logicrun::parse_bench "BENCH PASS checks=12\n"
} -returnCodes error -match glob -result {*only 12 checks ran*}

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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
