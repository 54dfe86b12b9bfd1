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

# ---- code steps and trials ------------------------------------------------------------------------------------------
# A code waveform: {t_start code ...} held levels with 0.2 ns linear edges, sampled every dt up to t1.
proc codewave {levels t1 dt} {
    set t {}; set c {}
    for {set x 0.0} {$x <= $t1} {set x [expr {$x + $dt}]} {
        set v [lindex $levels 1]
        foreach {ts code} $levels {
            if {$x >= $ts + 0.2e-9} { set v $code } elseif {$x > $ts} {
                set v [expr {$v + ($code - $v) * ($x - $ts) / 0.2e-9}]
            }
        }
        lappend t $x; lappend c $v
    }
    return [list $t $c]
}
test mean-known {2 + sin over whole periods has mean 2} -body {
    set t {}; set y {}
    for {set i 0} {$i <= 1000} {incr i} { set x [expr {$i * 1e-11}]; lappend t $x; lappend y [expr {2 + sin(2 * acos(-1) * 1e9 * $x)}] }
    format %.4f [meas::mean $t $y 1e-9 9e-9]
} -result 2.0000
test code-runs-known {16, 8 and 12 held 300 ns each read as three runs, each starting within 0.3 ns of its edge} -body {
    lassign [codewave {0 16 300e-9 8 600e-9 12} 900e-9 0.05e-9] t c
    set r [meas::code_runs $t $c]
    list [llength $r] [lmap x $r {lindex $x 2}] [expr {[lindex $r 1 0] > 300e-9 && [lindex $r 1 0] < 300.3e-9}]
} -result {3 {16 8 12} 1}
test code-runs-passing {16 -> 8 passing 2 ns through 24 (bits in turn) and a 1 ns glitch to 9 within 8 give 16, 8 only} -body {
    lassign [codewave {0 16 300e-9 24 302e-9 8 450e-9 9 451e-9 8} 700e-9 0.05e-9] t c
    lmap x [meas::code_runs $t $c] {lindex $x 2}
} -result {16 8}
test code-runs-offgrid {a step whose first samples lie between codes (16 16 16 15.5 8 8 8) still ends the run of 16} -body {
    set t {}; set c {}
    foreach y {16 16 16 16 16 16 15.5 8 8 8 8 8 8} { lappend t [expr {[llength $t] * 2e-9}]; lappend c $y }
    lmap x [meas::code_runs $t $c] {lindex $x 2}
} -result {16 8}
test code-runs-garbled {a word in the code waveform fails} -body {
    meas::code_runs {0 1e-9 2e-9 3e-9} {16 16 x 16}
} -returnCodes error -match glob -result {*'x' is not a number*}
test code-runs-none {a code that never holds fails} -body {
    lassign [codewave {0 16} 3e-9 0.05e-9] t c
    meas::code_runs $t $c
} -returnCodes error -match glob -result {*no code holds*}

# A step at 200 ns in a 1 GHz oscillation: envelope a0 before, amin for 20 ns after the step, then a1; the tail
# current i0 before, i20 from the step to 30 ns after it, then settled at i1.
proc stepwave {a0 amin a1 i0 i20 i1} {
    set env [list x [format {expr {$x < 200e-9 ? %s : ($x < 220e-9 ? %s : %s)}} $a0 $amin $a1]]
    lassign [sine 0 1e9 0 500e-9 10e-12 $env] t v
    set i {}
    foreach x $t { lappend i [expr {$x < 200e-9 ? $i0 : ($x < 230e-9 ? $i20 : $i1)}] }
    return [list $t $v $i]
}
test step-dip-known {0.5 V -> 0.3 V dip -> 0.6 V reads 40 % against the lesser level (0.5), tail 1.9 against 2 mA: 5 %} -body {
    lassign [stepwave 0.5 0.3 0.6 1e-3 1.9e-3 2e-3] t v i
    set f [meas::step_figures $t $v $i 200e-9 [lindex $t end] 1e-9]
    list [format %.1f [dict get $f dip_pct]] [format %.2f [dict get $f itail_pct]] [format %.2f [dict get $f before]] \
        [format %.2f [dict get $f settled]]
} -result {40.0 5.00 0.50 0.60}
test step-dip-order {the same dip after a fall 0.6 -> 0.5 V reads against 0.5 V too} -body {
    lassign [stepwave 0.6 0.3 0.5 2e-3 2e-3 2e-3] t v i
    format %.1f [dict get [meas::step_figures $t $v $i 200e-9 [lindex $t end] 1e-9] dip_pct]
} -result 40.0
test step-monotonic {monotonic steps up and down read 0 % (not 1 - 0.5/0.6)} -body {
    lassign [stepwave 0.5 0.5 0.6 2e-3 2e-3 2e-3] t v i
    set up [dict get [meas::step_figures $t $v $i 200e-9 [lindex $t end] 1e-9] dip_pct]
    lassign [stepwave 0.6 0.5 0.5 2e-3 2e-3 2e-3] t v i
    set dn [dict get [meas::step_figures $t $v $i 200e-9 [lindex $t end] 1e-9] dip_pct]
    list [expr {$up < 0.5}] [expr {$dn < 0.5}]
} -result {1 1}
test step-itail-sign {a current 2.2 mA at +20 ns against 2 mA settled reads 10 %, as 1.8 does} -body {
    lassign [stepwave 0.5 0.5 0.5 2e-3 2.2e-3 2e-3] t v i
    set a [dict get [meas::step_figures $t $v $i 200e-9 [lindex $t end] 1e-9] itail_pct]
    lassign [stepwave 0.5 0.5 0.5 2e-3 1.8e-3 2e-3] t v i
    set b [dict get [meas::step_figures $t $v $i 200e-9 [lindex $t end] 1e-9] itail_pct]
    list [format %.2f $a] [format %.2f $b]
} -result {10.00 10.00}
test step-dead {an oscillation that dies for 20 ns after the step and restarts reads a dip near 100 %} -body {
    lassign [stepwave 0.5 0.0 0.5 2e-3 2e-3 2e-3] t v i
    expr {[dict get [meas::step_figures $t $v $i 200e-9 [lindex $t end] 1e-9] dip_pct] > 95}
} -result 1
test step-short {a code held 30 ns is too short for the figures} -body {
    lassign [stepwave 0.5 0.5 0.5 2e-3 2e-3 2e-3] t v i
    meas::step_figures $t $v $i 200e-9 230e-9 1e-9
} -returnCodes error -match glob -result {*too short*}

proc runs_of {codes} { set out {}; set k 0; foreach c $codes { lappend out [list [expr {$k * 300e-9}] [expr {$k * 300e-9 + 290e-9}] $c]; incr k }; return $out }
test trials-known {16 8 12 10 11, bit 0 kept: CMP 1 0 1 0 0} -body {
    lmap x [meas::trials [runs_of {16 8 12 10 11}] 11 1.5e-6] {lindex $x 3}
} -result {1 0 1 0 0}
test trials-last-cleared {16 24 20 18 17 then 16: the LSB cleared at DONE, CMP 0 1 1 1 1} -body {
    lmap x [meas::trials [runs_of {16 24 20 18 17 16}] 16 1.5e-6] {lindex $x 3}
} -result {0 1 1 1 1}
test trials-edges {each decision's edge is the next code's start, the last DONE's} -body {
    lmap x [meas::trials [runs_of {16 8 12 10 11}] 11 1.5e-6] {format %.0f [expr {[lindex $x 2] * 1e9}]}
} -result {300 600 900 1200 1500}
test trials-not-search {16 8 13 ... is no search step} -body {
    meas::trials [runs_of {16 8 13 10 11}] 11 1.5e-6
} -returnCodes error -match glob -result {*not a search step*}
test trials-final {trials that end at 11 against a calibrated code of 10 fail} -body {
    meas::trials [runs_of {16 8 12 10 11}] 10 1.5e-6
} -returnCodes error -match glob -result {*calibrated code is 10*}
test trials-count {four codes are not a five-trial search} -body {
    meas::trials [runs_of {16 8 12 10}] 10 1.5e-6
} -returnCodes error -match glob -result {*not the 5 or 6*}
test threshold-bracket {decisions in either order bracket the threshold: the highest CMP 0, the lowest CMP 1} -body {
    list [meas::bracket_threshold {{0.50 0} {0.53 1} {0.52 0} {0.56 1}}] \
        [meas::bracket_threshold {{0.56 1} {0.52 0} {0.53 1} {0.50 0}}]
} -result {{0.52 0.53} {0.52 0.53}}
test threshold-one-side {decisions all below leave the upper side empty} -body {
    meas::bracket_threshold {{0.50 0} {0.52 0}}
} -result {0.52 {}}
test threshold-garbled {a decision of 2 fails} -body {
    meas::bracket_threshold {{0.50 2}}
} -returnCodes error -match glob -result {*not {amplitude 0|1}*}

# A whole search: codes 16 8 12 10 11 held 300 ns each from 0, DONE at 1500 ns, end at 1600 ns; a 1 GHz oscillation
# of 0.05 V a code, dipping to dipv for 20 ns after the step at tdip; the tail current 0.1 mA a code, 10 % high for the
# first 30 ns after the step at tbad.
proc searchwave {tdip dipv tbad} {
    set levels {0 16 300e-9 8 600e-9 12 900e-9 10 1200e-9 11}
    set t {}; set v {}; set i {}; set c {}
    for {set n 0} {$n <= 80000} {incr n} {
        set x [expr {$n * 20e-12}]
        set code 16
        foreach {ts k} $levels { if {$x >= $ts} { set code $k } }
        set a [expr {$x >= $tdip && $x < $tdip + 20e-9 ? $dipv : 0.05 * $code}]
        set cur [expr {1e-4 * $code * ($x >= $tbad && $x < $tbad + 30e-9 ? 1.1 : 1.0)}]
        lappend t $x; lappend v [expr {$a * sin(2 * acos(-1) * 1e9 * $x)}]; lappend i $cur; lappend c $code
    }
    return [list $t $v $i $c]
}
test search-record-known {the search 16 8 12 10 11: dip 75 % at 16 -> 8, tail 10 % at 12 -> 10, CMP 1 0 1 0 0, bracket 0.55..0.60} -body {
    lassign [searchwave 300e-9 0.1 900e-9] t v i c
    set r [meas::search_record $t $v $i $c 1e-9 11 1500e-9]
    list [format %.1f [dict get $r dip_pct]] [dict get $r dip_at] [format %.1f [dict get $r itail_pct]] \
        [dict get $r itail_at] [lmap x [dict get $r trials] {lindex $x 1}] \
        [lmap x [dict get $r bracket] {format %.2f $x}] [llength [dict get $r steps]]
} -result {75.0 {16 -> 8} 10.0 {12 -> 10} {1 0 1 0 0} {0.55 0.60} 4}
test search-record-order {the worst dip and current found at the last step as well as the first} -body {
    lassign [searchwave 1200e-9 0.1 1200e-9] t v i c
    set r [meas::search_record $t $v $i $c 1e-9 11 1500e-9]
    list [format %.1f [dict get $r dip_pct]] [dict get $r dip_at] [dict get $r itail_at]
} -result {80.0 {10 -> 11} {10 -> 11}}
test search-record-flat {a code that never steps fails} -body {
    meas::search_record {0 1e-8 2e-8 3e-8} {0 0 0 0} {1 1 1 1} {16 16 16 16} 1e-9 16 3e-8
} -returnCodes error -match glob -result {*never stepped*}

cleanupTests
