# Tests of scripts/measure.tcl: known-answer signals, both orders of unequal values, garbled inputs.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

# A sampled differential sine: amplitude a, frequency f, from t0 to t1 in steps of dt; envelope proc optional.
proc sine {a f t0 t1 dt {env {}}} {
    set t {}; set v {}
    for {set x $t0} {$x <= $t1} {set x [expr {$x + $dt}]} {
        set e [expr {$env eq {} ? $a : [apply $env $x]}]
        lappend t $x; lappend v [expr {$e * sin(2 * acos(-1) * $f * $x)}]
    }
    return [list $t $v]
}
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

test read-good {a well-formed wrdata file reads into columns} -body {
    set d [meas::read_wrdata [file join $cases wrdata_good.txt]]
    list [dict keys $d] [lindex [dict get $d v(lp,ln)] 2]
} -result {{time v(lp,ln)} 2.0e-3}
foreach c {columns word noheader nan} {
    test read-$c "a garbled wrdata file ($c) fails" -body {
        meas::read_wrdata [file join $cases wrdata_$c.txt]
    } -returnCodes error -match glob -result {measure: *}
}
test read-missing {a missing waveform file fails} -body {
    meas::read_wrdata [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such waveform file*}

test freq-known {2.44 GHz sine reads 2.44 GHz within 0.01 %} -body {
    lassign [sine 0.8 2.44e9 0 20e-9 2e-12] t v
    set f [meas::frequency $t $v 2e-9 19e-9]
    near $f 2.44e9 2.44e5
} -result 1
test freq-half {a 1.22 GHz sine is not read as 2.44 GHz} -body {
    lassign [sine 0.8 1.22e9 0 20e-9 2e-12] t v
    near [meas::frequency $t $v 2e-9 19e-9] 1.22e9 1.22e5
} -result 1
test freq-none {a flat line has no frequency} -body {
    set t {}; set v {}
    for {set i 0} {$i < 100} {incr i} { lappend t [expr {$i * 1e-10}]; lappend v 0.5 }
    meas::frequency $t $v 0 9e-9
} -returnCodes error -match glob -result {*no oscillation*}
test freq-window {a window outside the data fails} -body {
    lassign [sine 0.8 2.44e9 0 20e-9 2e-12] t v
    meas::frequency $t $v 10e-9 30e-9
} -returnCodes error -match glob -result {*outside the data*}
test ferr-sign {a frequency error reads the same for either sign} -body {
    list [format %.3f [meas::freq_err_pct 2.34e9 2.44e9]] [format %.3f [meas::freq_err_pct 2.54e9 2.44e9]]
} -result {4.098 4.098}

test amp-known {a 0.8 V sine reads 0.8 V mean peak, 0 % ripple} -body {
    lassign [sine 0.8 2.44e9 0 20e-9 1e-12] t v
    lassign [meas::envelope $t $v 2e-9 19e-9] a pp
    list [near $a 0.8 0.001] [expr {$pp < 0.1}]
} -result {1 1}
test amp-offset {a common offset does not change the differential peak} -body {
    lassign [sine 0.5 2.44e9 0 20e-9 1e-12] t v
    set v2 {}; foreach x $v { lappend v2 [expr {$x + 0.01}] }
    near [lindex [meas::envelope $t $v2 2e-9 19e-9] 0] 0.5 0.001
} -result 1
test amp-ripple {an envelope 0.76..0.84 V reads 10 % peak to peak} -body {
    lassign [sine 0 2.44e9 0 200e-9 2e-12 {{x} {expr {0.8 + 0.04 * sin(2 * acos(-1) * 50e6 * $x)}}}] t v
    lassign [meas::envelope $t $v 10e-9 190e-9] a pp
    list [near $a 0.8 0.003] [near $pp 10.0 0.3]
} -result {1 1}

test t90-known {an envelope 1 - exp(-t/20 ns) from 20 ns reaches 90 % at 46 ns after 20 ns} -body {
    set shape {{x} {expr {$x < 20e-9 ? 1e-6 : 0.8 * (1 - exp(-($x - 20e-9) / 20e-9))}}}
    lassign [sine 0 2.44e9 0 300e-9 2e-12 $shape] t v
    set d [meas::t90 $t $v 20e-9 0.8]
    near $d 46.05e-9 0.5e-9
} -result 1
test t90-never {an amplitude that never reaches 90 % fails} -body {
    lassign [sine 0.5 2.44e9 0 50e-9 2e-12] t v
    meas::t90 $t $v 1e-9 0.8
} -returnCodes error -match glob -result {*never reached*}

test power-known {1.2 V at -4 mA and 1.2 V at -0.1 mA deliver 4.92 mW} -body {
    set t {0 1e-9 2e-9 3e-9}
    set p [meas::mean_power $t [list {1.2 1.2 1.2 1.2} {1.2 1.2 1.2 1.2}] [list {-4e-3 -4e-3 -4e-3 -4e-3} {-1e-4 -1e-4 -1e-4 -1e-4}] 0 3e-9]
    near $p 4.92e-3 1e-9
} -result 1
test power-sign {a source that sinks current reads negative power} -body {
    expr {[meas::mean_power {0 1e-9 2e-9} [list {1.2 1.2 1.2}] [list {4e-3 4e-3 4e-3}] 0 2e-9] < 0}
} -result 1
test power-pairs {a voltage without its current fails} -body {
    meas::mean_power {0 1e-9 2e-9} [list {1.2 1.2 1.2} {1 1 1}] [list {1 1 1}] 0 2e-9
} -returnCodes error -match glob -result {*one current for each voltage*}

test vt-known {a triode law with VT 0.55 V reads 0.55 V} -body {
    set vg {}; set id {}
    for {set i 0} {$i <= 100} {incr i} {
        set g [expr {$i * 0.015}]
        lappend vg $g
        set ov [expr {$g - 0.55 - 0.025}]
        # triode current with a soft turn-on below VT and mobility roll-off above
        lappend id [expr {$ov > 0 ? 1e-3 * $ov * 0.05 / (1 + 0.3 * $ov) : 1e-9 * exp($ov / 0.04)}]
    }
    near [meas::vt_maxgm $vg $id 0.05] 0.55 0.03
} -result 1
test vt-short {a sweep of 3 points fails} -body {
    meas::vt_maxgm {0 1 2} {0 1 2} 0.05
} -returnCodes error -match glob -result {*>= 5*}

set tt {0 1 2 3 4}
test vov-order1 {the worse of two devices is found, A first} -body {
    meas::vds_vov_min $tt [list {A {0.9 0.9 0.9 0.9 0.9} {1.2 1.2 1.2 1.2 1.2} {0 0 0 0 0}} {B {0.3 0.3 0.3 0.3 0.3} {1.2 1.2 1.2 1.2 1.2} {0 0 0 0 0}}] 0.6 0 4
} -result {0.5 B}
test vov-order2 {the worse of two devices is found, B first} -body {
    meas::vds_vov_min $tt [list {B {0.3 0.3 0.3 0.3 0.3} {1.2 1.2 1.2 1.2 1.2} {0 0 0 0 0}} {A {0.9 0.9 0.9 0.9 0.9} {1.2 1.2 1.2 1.2 1.2} {0 0 0 0 0}}] 0.6 0 4
} -result {0.5 B}
test vov-off {a device that never conducts fails} -body {
    meas::vds_vov_min $tt [list {A {0.9 0.9 0.9 0.9 0.9} {0.2 0.2 0.2 0.2 0.2} {0 0 0 0 0}}] 0.6 0 4
} -returnCodes error -match glob -result {*never conducts*}

test worst-order1 {the larger of unequal records, larger first} -body { meas::worst {{1.31 M1 ds} {1.02 M2 gs}} } -result {1.31 M1 ds}
test worst-order2 {the larger of unequal records, larger last} -body { meas::worst {{1.02 M2 gs} {1.31 M1 ds}} } -result {1.31 M1 ds}
test worst-empty {no records fails} -body { meas::worst {} } -returnCodes error -match glob -result {*no records*}
test worst-garbled {a record without a number fails} -body { meas::worst {{x M1 ds}} } -returnCodes error -match glob -result {*no number*}

test leeson-known {F 2.5, 0.8 V on 250 ohm, QL 8.15 gives -124.4 dBc/Hz at 1 MHz} -body {
    set ps [expr {0.8 * 0.8 / (2 * 250.0)}]
    format %.1f [meas::leeson_dbc 2.5 300.15 $ps 2.44e9 1e6 8.15]
} -result -124.4
test leeson-garbled {a zero power fails} -body { meas::leeson_dbc 2.5 300 0 2.44e9 1e6 8 } -returnCodes error -match glob -result {*positive*}
test nf-known {device noise equal to the tank's gives F = 2} -body {
    set si [expr {4 * 1.380649e-23 * 300.0 / 250.0}]
    format %.3f [meas::noise_factor $si 300.0 250.0]
} -result 2.000
test ode-known {at 5 mW, Q 10, 300 K the limit is -136.1 dBc/Hz; -124.4 reads -11.7 dB} -body {
    format %.1f [meas::ode_db -124.4 300.0 5e-3 10 2.44e9 1e6]
} -result -11.7
test ode-sign {an estimate below the limit reads above 0 dB} -body {
    expr {[meas::ode_db -140 300.0 5e-3 10 2.44e9 1e6] > 0}
} -result 1

test steady-flat {a steady 0.8 V sine is steady: mean 0.8 V, drift 0} -body {
    lassign [sine 0.8 2.44e9 0 30e-9 2e-12] t v
    lassign [meas::steady $t $v 5e-9 30e-9 0.4 1.0] m d
    list [near $m 0.8 0.002] [near $d 0 0.05]
} -result {1 1}
test steady-grow {an envelope growing 5 % over the window is not steady} -body {
    lassign [sine 0.8 2.44e9 0 30e-9 2e-12 {{x} {expr {0.8 * (1 + 0.05 * $x / 30e-9)}}}] t v
    meas::steady $t $v 5e-9 30e-9 0.4 1.0
} -returnCodes error -match glob -result {*drifts +*not settled*}
test steady-decay {an envelope falling 5 % over the window is not steady, with the drift's sign} -body {
    lassign [sine 0.8 2.44e9 0 30e-9 2e-12 {{x} {expr {0.8 * (1 - 0.05 * $x / 30e-9)}}}] t v
    meas::steady $t $v 5e-9 30e-9 0.4 1.0
} -returnCodes error -match glob -result {*drifts -*not settled*}
test steady-drift-value {a rise of 2 % per 30 ns reads +0.83 % between the half-window means 12.5 ns apart} -body {
    lassign [sine 0.8 2.44e9 0 30e-9 2e-12 {{x} {expr {0.8 * (1 + 0.02 * $x / 30e-9)}}}] t v
    lassign [meas::steady $t $v 5e-9 30e-9 0.4 3.0] m d
    list [near $d 0.833 0.03]
} -result 1
test steady-small {a steady 0.1 V sine is under a 0.4 V floor} -body {
    lassign [sine 0.1 2.44e9 0 30e-9 2e-12] t v
    meas::steady $t $v 5e-9 30e-9 0.4 1.0
} -returnCodes error -match glob -result {*under 0.4 V*}
test steady-short {a window of three cycles cannot show a steady envelope} -body {
    lassign [sine 0.8 2.44e9 0 30e-9 2e-12] t v
    meas::steady $t $v 10e-9 11.3e-9 0.4 1.0
} -returnCodes error -match glob -result {*fewer than*}
test steady-dc {a flat line has no cycle} -body {
    meas::steady {0 1e-9 2e-9 3e-9} {0.5 0.5 0.5 0.5} 0 3e-9 0.4 1.0
} -returnCodes error -match glob -result {measure: *}

# ---- fundamental and line fit ----
proc wave {a b f t0 t1 dt} {
    set t {}; set v {}
    for {set x $t0} {$x <= $t1 + $dt / 2} {set x [expr {$x + $dt}]} {
        set w [expr {2 * acos(-1) * $f * $x}]
        lappend t $x; lappend v [expr {$a * sin($w) + $b * cos($w) + 0.3}]
    }
    return [list $t $v]
}
test fundamental-sine {0.4 sin + 0.1 cos over 24 periods reads {0.4 0.1}; the offset 0.3 does not enter} -body {
    lassign [wave 0.4 0.1 2.44e9 0 12e-9 1e-12] t v
    lassign [meas::fundamental $t $v 2.44e9 [expr {12e-9 - 24 / 2.44e9}] 12e-9] a b
    list [near $a 0.4 1e-4] [near $b 0.1 1e-4]
} -result {1 1}
test fundamental-sign {a current lagging by a quarter period (-cos) reads b negative, a zero} -body {
    lassign [wave 0 -0.2 2.44e9 0 12e-9 1e-12] t v
    lassign [meas::fundamental $t $v 2.44e9 [expr {12e-9 - 20 / 2.44e9}] 12e-9] a b
    list [near $a 0 1e-4] [near $b -0.2 1e-4]
} -result {1 1}
test fundamental-harmonic {a second harmonic of 0.5 adds nothing to the fundamental} -body {
    lassign [wave 0.5 0 4.88e9 0 12e-9 1e-12] t v
    lassign [meas::fundamental $t $v 2.44e9 [expr {12e-9 - 24 / 2.44e9}] 12e-9] a b
    list [near $a 0 1e-4] [near $b 0 1e-4]
} -result {1 1}
test fundamental-partial {a window of 23.5 periods fails} -body {
    lassign [wave 0.4 0 2.44e9 0 12e-9 1e-12] t v
    meas::fundamental $t $v 2.44e9 [expr {12e-9 - 23.5 / 2.44e9}] 12e-9
} -returnCodes error -match glob -result {*not a whole number of periods*}
test fundamental-coarse {four samples a period fail} -body {
    lassign [wave 0.4 0 2.44e9 0 12e-9 1.0246e-10] t v
    meas::fundamental $t $v 2.44e9 [expr {[lindex $t end] - 10 / 2.44e9}] [lindex $t end]
} -returnCodes error -match glob -result {*fewer than 8 samples*}
test line-fit {points on y = 2 + 0.5 x with one 0.1 off read {2 0.5} within the fit and the residual near 0.1} -body {
    lassign [meas::line_fit {0 2 1 2.5 2 3.1 3 3.5 4 4}] c k r
    list [near $c 2.02 0.03] [near $k 0.5 0.02] [expr {$r > 0.05 && $r < 0.1}]
} -result {1 1 1}
test line-fit-falling {a falling line reads a negative slope} -body {
    lassign [meas::line_fit {31 1 0 32}] c k r
    list [near $c 32 1e-9] [near $k -1 1e-9] [near $r 0 1e-9]
} -result {1 1 1}
test line-fit-garbled {a word among the points fails} -body {
    meas::line_fit {0 1 x 2}
} -returnCodes error -match glob -result {*'x' is not a number*}
test line-fit-one-x {points at one x fail} -body {
    meas::line_fit {1 1 1 2}
} -returnCodes error -match glob -result {*all x equal*}

test err-pct-both-signs {0.84 against 0.80 and 0.76 against 0.80 both read 5 %} -body {
    list [near [meas::err_pct 0.84 0.80] 5.0 1e-9] [near [meas::err_pct 0.76 0.80] 5.0 1e-9]
} -result {1 1}
test err-pct-reference {the reference is the second argument: 0.80 against 0.84 reads 4.76 %, not 5 %} -body {
    near [meas::err_pct 0.80 0.84] 4.7619 1e-4
} -result 1
test err-pct-garbled {a word fails} -body { meas::err_pct 0.8 x } -returnCodes error -match glob -result {*'x' is not a number*}
test err-pct-zero {a zero reference fails} -body { meas::err_pct 0.8 0 } -returnCodes error -match glob -result {*not positive*}

test bracket-inside {3.5 lies between the second and third of 1 2 4 8} -body { meas::bracket {1 2 4 8} 3.5 } -result 1
test bracket-edges {below the first: pair 0; above the last: the last pair; on a point: the pair below it} -body {
    list [meas::bracket {1 2 4 8} 0.5] [meas::bracket {1 2 4 8} 9] [meas::bracket {1 2 4 8} 4]
} -result {0 2 1}
test bracket-falling {a list that does not rise fails} -body { meas::bracket {1 3 2} 2.5 } -returnCodes error -match glob -result {*do not rise*}
test bracket-garbled {a word fails} -body { meas::bracket {1 x 3} 2 } -returnCodes error -match glob -result {*'x' is not a number*}

cleanupTests
