# Tests of tests/logic/cosim.tcl's figure parsing and judging: known answers, wrong figures, garbled logs.
# Usage: tclsh tests/logic/cosim.test   (exits non-zero on any failed test)
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] cosim.tcl]

set good "code_rest = 16\ndone_rest = 0\ncode = 9\ndone = 1\ndone_ns = 1630.68\n"

test parse-good {a clean log reads its figures} -body {
    cosim::parse $good
} -result {code_rest 16 done_rest 0 code 9 done 1 done_ns 1630.68}

test judge-good {the expected figures pass} -body {
    cosim::judge [cosim::parse $good]
} -result {}

test judge-code {a wrong code fails} -body {
    cosim::judge [cosim::parse [string map {{code = 9} {code = 18}} $good]]
} -result {{code = 18, expected 9}}

test judge-late {DONE one cycle late fails} -body {
    llength [cosim::judge [cosim::parse [string map {1630.68 1730.68} $good]]]
} -result 1

test judge-early {DONE one cycle early fails} -body {
    llength [cosim::judge [cosim::parse [string map {1630.68 1530.68} $good]]]
} -result 1

test parse-empty {an empty figure (a failed measure) fails} -body {
    cosim::parse [string map {{code = 9} {code = }} $good]
} -returnCodes error -match glob -result {figure code: not a number*}

test parse-missing {a missing figure fails} -body {
    cosim::parse [string map {{done = 1} {}} $good]
} -returnCodes error -match glob -result {figure done: expected one*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
