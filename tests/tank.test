# Tests of scripts/tank.tcl's figures: the inductor's admittance, the resonance of a capacitance across it, the code
# nearest 2.44 GHz (unequal candidates in both orders) and the admittance without the inductor; garbled inputs fail.
# Known answers from the closed forms with L = 2 nH and R = 3.066 ohm, typed in.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts tank.tcl]
proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

test f-res {resonance of 2.1 pF and of 1 pF across the inductor: 2.44366 and 3.55044 GHz} -body {
    list [near [tank::f_res 2.1e-12] 2.443664e9 1e-6] [near [tank::f_res 1.0e-12] 3.550439e9 1e-6]
} -result {1 1}
test f-res-bad {no resonance from a capacitance that is not positive, or not a number} -body {
    list [catch {tank::f_res 0}] [catch {tank::f_res -1e-12}] [catch {tank::f_res abc}] [catch {tank::f_res ""}]
} -result {1 1 1 1}
test y-inductor {the inductor branch at 2.44 GHz: g 3.2289 mS, b -32.291 mS} -body {
    lassign [tank::y_inductor [expr {2 * acos(-1) * 2.44e9}]] g b
    list [near $g 3.228880e-3 1e-5] [near $b -32.29085e-3 1e-5]
} -result {1 1}
test y-rest {the inductor's admittance taken away: 1/Z of the inductor plus 0.5 mS and 2 pF gives 0.5 mS and 2 pF} -body {
    set w [expr {2 * acos(-1) * 2.44e9}]
    lassign [tank::y_inductor $w] gl bl
    lassign [tank::y_rest [expr {$gl + 0.5e-3}] [expr {$bl + $w * 2e-12}]] g c
    list [near $g 0.5e-3 1e-9] [near $c 2e-12 1e-9]
} -result {1 1}
test nearest-order {the code whose C puts the resonance nearest 2.44 GHz (C0 = 2.10625 pF), in either order} -body {
    list [tank::nearest_cap {1.9e-12 2.0e-12 2.1e-12 2.2e-12} 0.0] [tank::nearest_cap {2.2e-12 2.1e-12 2.0e-12 1.9e-12} 0.0]
} -result {2 1}
test nearest-correction {the correction is added to every code's C: -0.1 pF moves the choice one code up} -body {
    list [tank::nearest_cap {1.9e-12 2.0e-12 2.1e-12 2.2e-12} -0.1e-12] [tank::nearest_cap {1.9e-12 2.0e-12 2.1e-12 2.2e-12} 0.1e-12]
} -result {3 1}
test nearest-bad {an empty list, or a code whose C plus the correction has no resonance, fails} -body {
    list [catch {tank::nearest_cap {} 0.0}] [catch {tank::nearest_cap {2.0e-12 0.05e-12} -0.1e-12}]
} -result {1 1}

cleanupTests
