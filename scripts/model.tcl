# Timbrel model arithmetic: the describing function of the tanh cell (model/timbrel_gm.va) and what it gives.
# Each procedure checks its inputs and raises an error naming what is wrong. Tests: tests/model.test (tcltest).

namespace eval model {
    namespace export *
    variable pi [expr {acos(-1)}]
}

# Fail with a message that names the procedure's input.
proc model::fail {msg} { return -code error -errorcode {MODEL} "model: $msg" }

# Check that each name/value pair is a finite number; with positive, also that it is > 0.
proc model::numbers {positive args} {
    foreach {n x} $args {
        if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { fail "$n = '$x' is not a number" }
        if {$positive && $x <= 0} { fail "$n = $x must be positive" }
    }
}

# Fundamental amplitude (A) of imax*tanh(gm*A*sin(th)/imax): (4/pi) imax int_0^pi/2 tanh(x sin th) sin th dth with
# x = gm*A/imax, by the trapezoidal rule (spectral for this smooth periodic integrand), halving the step until two
# results agree to 1e-11.
proc model::df_tanh {A gm imax} {
    variable pi
    numbers 0 A $A gm $gm
    numbers 1 imax $imax
    if {$A < 0} { fail "A = $A must not be negative" }
    set x [expr {$gm * $A / $imax}]
    if {$x == 0} { return 0.0 }
    set h [expr {$pi / 2.0}]
    set sum [expr {0.5 * tanh($x)}]
    set prev {}
    for {set n 1} {$n <= 1048576} {set n [expr {2 * $n}]} {
        # the new midpoints of the n intervals of width h
        for {set k 0} {$k < $n} {incr k} {
            set s [expr {sin(($k + 0.5) * $h)}]
            set sum [expr {$sum + tanh($x * $s) * $s}]
        }
        set h [expr {$h / 2.0}]
        set i1 [expr {4.0 / $pi * $imax * $h * $sum}]
        if {$prev ne {} && $n >= 16 && abs($i1 - $prev) <= 1e-11 * abs($i1)} { return $i1 }
        set prev $i1
    }
    fail "df_tanh did not converge at gm*A/imax = $x"
}

# Steady amplitude (V): the A > 0 at which df_tanh(A) = g*A, by bisection (df_tanh/A falls from gm to 0 as A rises);
# 0 when gm <= g, where the cell cannot overcome the loss g.
proc model::amp_steady {gm imax g} {
    variable pi
    numbers 0 gm $gm
    numbers 1 imax $imax g $g
    if {$gm <= $g} { return 0.0 }
    # df_tanh < 4 imax/pi, so df_tanh(A)/A < g from A = 4 imax/(pi g) up
    set lo 0.0
    set hi [expr {4.0 * $imax / ($pi * $g)}]
    for {set i 0} {$i < 200 && $hi - $lo > 1e-13 * $hi} {incr i} {
        set a [expr {0.5 * ($lo + $hi)}]
        if {[df_tanh $a $gm $imax] > $g * $a} { set lo $a } else { set hi $a }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# Current limit (A): the imax at which df_tanh(A, gm, imax) = i1, the fundamental current that holds amplitude A
# (i1 = g*A on a tank of loss g). df_tanh rises with imax from 0 towards gm*A, so a solution needs 0 < i1 < gm*A.
proc model::imax_fit {A i1 gm} {
    variable pi
    numbers 1 A $A i1 $i1 gm $gm
    if {$i1 >= $gm * $A} { fail "i1 = $i1 A is not below gm*A = [expr {$gm * $A}] A: no imax gives it" }
    # df_tanh < 4 imax/pi: below pi i1/4 every imax gives less than i1
    set lo [expr {$pi * $i1 / 4.0}]
    set hi [expr {2.0 * $lo}]
    for {set i 0} {[df_tanh $A $gm $hi] < $i1} {incr i} {
        if {$i >= 200} { fail "imax_fit found no upper bound for A = $A, i1 = $i1, gm = $gm" }
        set hi [expr {2.0 * $hi}]
    }
    for {set i 0} {$i < 200 && $hi - $lo > 1e-13 * $hi} {incr i} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[df_tanh $A $gm $m] < $i1} { set lo $m } else { set hi $m }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# Code that the search ends on, given the amplitude at each code (list index = code, 2^bits entries): MSB first,
# each bit set, then cleared when the amplitude at the trial code is above thr (CMP = 1). On a rising list this is
# the largest code whose amplitude is not above thr (0 when none is).
proc model::code_of_threshold {amps thr} {
    numbers 1 thr $thr
    set n [llength $amps]
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    if {$n < 2 || (1 << $bits) != $n} { fail "$n amplitudes: need one per code, a power of two (32 for 5 bits)" }
    set code 0
    foreach a $amps { numbers 0 "amplitude at code $code" $a; incr code }
    set code 0
    for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {
        set trial [expr {$code | (1 << $b)}]
        if {[lindex $amps $trial] <= $thr} { set code $trial }
    }
    return $code
}
