# Tests of flow/run.tcl's report parsing: known answers, the worst of unequal corners in both orders, and
# garbled or missing reports, which must fail.
# Usage: tclsh flow/run.test   (exits non-zero on any failed test)
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] run.tcl]

set corners {slow fast}

# Report text from lines.
proc lines {args} {
    return "[join $args \n]\n"
}

test slack-worst-setup-slow {the smaller setup slack wins (slow first)} -body {
    flowrun::parse_corner_slack [lines {corner slow setup_slack_ns 43.1019 hold_slack_ns 0.4000} {corner fast setup_slack_ns 60.5000 hold_slack_ns 0.0866}] $corners
} -result {setup 43.1019 hold 0.0866}

test slack-worst-order {the same figures in the other order give the same worst} -body {
    flowrun::parse_corner_slack [lines {corner fast setup_slack_ns 60.5000 hold_slack_ns 0.0866} {corner slow setup_slack_ns 43.1019 hold_slack_ns 0.4000}] $corners
} -result {setup 43.1019 hold 0.0866}

test slack-negative {a negative slack reads negative} -body {
    dict get [flowrun::parse_corner_slack [lines {corner slow setup_slack_ns -2.5000 hold_slack_ns 0.1} {corner fast setup_slack_ns 1.0 hold_slack_ns -0.0300}] $corners] hold
} -result -0.0300

test slack-missing-corner {a missing corner fails} -body {
    flowrun::parse_corner_slack "corner slow setup_slack_ns 43.1 hold_slack_ns 0.4\n" $corners
} -returnCodes error -match glob -result {*corner fast found 0 times*}

test slack-garbled {a garbled number fails} -body {
    flowrun::parse_corner_slack [lines {corner slow setup_slack_ns 4x.1 hold_slack_ns 0.4} {corner fast setup_slack_ns 1.0 hold_slack_ns 0.1}] $corners
} -returnCodes error -match glob -result {*not a finite number*}

test slack-infinite {an unconstrained corner (infinite slack) fails} -body {
    flowrun::parse_corner_slack [lines {corner slow setup_slack_ns 1e30 hold_slack_ns 0.4} {corner fast setup_slack_ns 1.0 hold_slack_ns 0.1}] $corners
} -returnCodes error -match glob -result {*not a finite number*}

set route {{"detailedroute__route__drc_errors__iter:5": 0, "detailedroute__route__drc_errors": 3,
  "detailedroute__antenna__violating__nets": 1, "detailedroute__antenna__violating__pins": 1}}
set final {{"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 2,
  "finish__timing__drv__max_fanout": 0, "finish__timing__drv__max_fanout_limit": 8}}

test violations-sum {route DRC, antenna nets and DRV violations add up} -body {
    flowrun::count_violations $route $final
} -result 6

test violations-missing {a missing metric fails} -body {
    flowrun::count_violations $route {{"finish__timing__drv__max_slew": 0}}
} -returnCodes error -match glob -result {metric finish__timing__drv__max_cap: not found}

test violations-garbled {a non-numeric metric fails} -body {
    flowrun::count_violations [string map {": 3" ": \"N/A\""} $route] $final
} -returnCodes error -match glob -result {metric detailedroute__route__drc_errors: not a number*}

test metric-repeated {a key written twice reads its last value} -body {
    flowrun::metric {{"a__nets": 4, "b": 1, "a__nets": 0}} a__nets
} -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
