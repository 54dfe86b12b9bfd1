# Timbrel measurement procedures: the calibration benches' figures from ngspice's waveform text (wrdata).

namespace eval meas {
    namespace export *
    variable k_boltzmann 1.380649e-23
}

# Fail with a message that names the procedure's input.
proc meas::fail {msg} { return -code error -errorcode {MEAS} "measure: $msg" }

# An ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict name -> values, the scale first.
proc meas::read_wrdata {path} {
    if {![file readable $path]} { fail "$path: no such waveform file" }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 3} { fail "$path: fewer than two rows of data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        fail "$path:1: no header of vector names (set wr_vecnames)"
    }
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} { fail "$path:$lineno: [llength $words] columns, expected [llength $names]" }
        foreach n $names w $words {
            if {![string is double -strict $w] || [regexp -nocase {nan|inf} $w]} {
                fail "$path:$lineno: '$w' is not a number"
            }
            dict lappend cols $n $w
        }
    }
    return $cols
}

# Indices of the samples of t inside [t0, t1]; fails if the window is not inside the data or holds < 3 samples.
proc meas::window {t t0 t1} {
    if {$t1 <= $t0} { fail "window $t0..$t1 is empty" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end] * (1 + 1e-9)} {
        fail "window $t0..$t1 is outside the data [lindex $t 0]..[lindex $t end]"
    }
    set first -1; set last -1; set i 0
    foreach x $t {
        if {$x >= $t0 && $first < 0} { set first $i }
        if {$x <= $t1} { set last $i }
        incr i
    }
    if {$first < 0 || $last - $first < 2} { fail "window $t0..$t1 holds fewer than 3 samples" }
    return [list $first $last]
}

# Times at which v crosses level in direction edge (rise or fall) within [t0, t1], by linear interpolation.
proc meas::crossings {t v level edge t0 t1} {
    if {$edge ni {rise fall}} { fail "edge '$edge' is neither rise nor fall" }
    lassign [window $t $t0 $t1] a b
    set out {}
    for {set i $a} {$i < $b} {incr i} {
        set v0 [expr {[lindex $v $i] - $level}]
        set v1 [expr {[lindex $v [expr {$i + 1}]] - $level}]
        if {($edge eq "rise" && $v0 < 0 && $v1 >= 0) || ($edge eq "fall" && $v0 > 0 && $v1 <= 0)} {
            set ta [lindex $t $i]; set tb [lindex $t [expr {$i + 1}]]
            lappend out [expr {$ta + ($tb - $ta) * $v0 / ($v0 - $v1)}]
        }
    }
    return $out
}

# Mean frequency (Hz) of v over [t0, t1] from its rising crossings of its own mean; needs >= 3 crossings.
proc meas::frequency {t v t0 t1} {
    lassign [window $t $t0 $t1] a b
    set sum 0.0
    foreach x [lrange $v $a $b] { set sum [expr {$sum + $x}] }
    set mid [expr {$sum / ($b - $a + 1)}]
    set c [crossings $t $v $mid rise $t0 $t1]
    if {[llength $c] < 3} { fail "fewer than 3 rising crossings in $t0..$t1: no oscillation" }
    return [expr {([llength $c] - 1) / ([lindex $c end] - [lindex $c 0])}]
}

# Magnitude of the frequency error against f0, in percent: a limit on |f - f0|, so both signs read positive.
proc meas::freq_err_pct {f f0} {
    if {$f0 <= 0} { fail "reference frequency $f0 is not positive" }
    return [expr {abs($f - $f0) / $f0 * 100.0}]
}

# Fundamental of v at frequency f over [t0, t1] (a whole number of periods), trapezoidal over the samples: {a b} with
# v ~ a sin(2 pi f t) + b cos(2 pi f t). Fails unless the window holds a whole number of periods (to 1e-6) and at least
# 8 samples a period.
proc meas::fundamental {t v f t0 t1} {
    if {$f <= 0} { fail "fundamental: frequency $f is not positive" }
    set np [expr {($t1 - $t0) * $f}]
    if {$np < 1 || abs($np - round($np)) > 1e-6 * $np} { fail "fundamental: $t0..$t1 is not a whole number of periods of $f Hz" }
    lassign [window $t $t0 $t1] a b
    if {$b - $a + 1 < 8 * round($np)} { fail "fundamental: fewer than 8 samples a period in $t0..$t1" }
    set w [expr {2 * acos(-1) * $f}]
    set sa 0.0; set sb 0.0
    for {set i $a} {$i < $b} {incr i} {
        set ta [lindex $t $i]; set tb [lindex $t [expr {$i + 1}]]
        set va [lindex $v $i]; set vb [lindex $v [expr {$i + 1}]]
        set h [expr {($tb - $ta) / 2.0}]
        set sa [expr {$sa + $h * ($va * sin($w * $ta) + $vb * sin($w * $tb))}]
        set sb [expr {$sb + $h * ($va * cos($w * $ta) + $vb * cos($w * $tb))}]
    }
    set span [expr {[lindex $t $b] - [lindex $t $a]}]
    return [list [expr {2.0 * $sa / $span}] [expr {2.0 * $sb / $span}]]
}

# Index i of the two neighbours ys(i), ys(i+1) of a rising list that bracket level; 0 below the first, the last pair
# above the last. Fails on a list that does not rise or holds fewer than two numbers.
proc meas::bracket {ys level} {
    if {[llength $ys] < 2} { fail "bracket: fewer than two values" }
    foreach y [concat $ys [list $level]] { if {![string is double -strict $y]} { fail "bracket: '$y' is not a number" } }
    for {set i 1} {$i < [llength $ys]} {incr i} {
        if {[lindex $ys $i] <= [lindex $ys [expr {$i - 1}]]} { fail "bracket: the values do not rise at index $i" }
    }
    for {set i 0} {$i < [llength $ys] - 2} {incr i} {
        if {$level <= [lindex $ys [expr {$i + 1}]]} { return $i }
    }
    return [expr {[llength $ys] - 2}]
}

# Least-squares line through points {x y ...}: {intercept slope largest_residual}; needs two distinct x.
proc meas::line_fit {points} {
    set n [expr {[llength $points] / 2}]
    if {$n < 2 || [llength $points] % 2} { fail "line_fit: need pairs x y, at least two" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        foreach z [list $x $y] { if {![string is double -strict $z]} { fail "line_fit: '$z' is not a number" } }
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {$d <= 0} { fail "line_fit: all x equal" }
    set k [expr {($n * $sxy - $sx * $sy) / $d}]
    set c [expr {($sy - $k * $sx) / $n}]
    set r 0.0
    foreach {x y} $points { set e [expr {abs($y - $c - $k * $x)}]; if {$e > $r} { set r $e } }
    return [list $c $k $r]
}

# Magnitude of the error of x against a reference r, in percent of r: either sign reads positive.
proc meas::err_pct {x r} {
    foreach z [list $x $r] { if {![string is double -strict $z]} { fail "err_pct: '$z' is not a number" } }
    if {$r <= 0} { fail "err_pct: reference $r is not positive" }
    return [expr {abs($x - $r) / $r * 100.0}]
}

# Peak of each whole cycle of v over [t0, t1], (max - min)/2 between rising zero crossings: {cycle end, peak} each.
proc meas::cycle_peaks {t v t0 t1} {
    set c [crossings $t $v 0.0 rise $t0 $t1]
    if {[llength $c] < 2} { fail "fewer than 2 rising zero crossings in $t0..$t1: no whole cycle" }
    set out {}
    lassign [window $t $t0 $t1] a b
    set k 0
    set cstart [lindex $c 0]
    set hi -1e300; set lo 1e300
    for {set i $a} {$i <= $b} {incr i} {
        set x [lindex $t $i]
        if {$x < $cstart} continue
        set y [lindex $v $i]
        if {$k + 1 < [llength $c] && $x >= [lindex $c [expr {$k + 1}]]} {
            lappend out [list [lindex $c [expr {$k + 1}]] [expr {($hi - $lo) / 2.0}]]
            incr k
            set hi -1e300; set lo 1e300
            if {$k + 1 >= [llength $c]} break
        }
        if {$y > $hi} { set hi $y }
        if {$y < $lo} { set lo $y }
    }
    return $out
}

# Envelope over [t0, t1]: {mean peak, peak-to-peak variation of the cycle peaks in percent of the mean}.
proc meas::envelope {t v t0 t1} {
    set peaks [cycle_peaks $t $v $t0 $t1]
    if {[llength $peaks] < 3} { fail "fewer than 3 whole cycles in $t0..$t1" }
    set sum 0.0; set hi -1e300; set lo 1e300
    foreach p $peaks {
        set a [lindex $p 1]
        set sum [expr {$sum + $a}]
        if {$a > $hi} { set hi $a }
        if {$a < $lo} { set lo $a }
    }
    set mean [expr {$sum / [llength $peaks]}]
    if {$mean <= 0} { fail "mean amplitude $mean is not positive" }
    return [list $mean [expr {($hi - $lo) / $mean * 100.0}]]
}

# Steady envelope over [t0, t1]: {mean peak, drift in percent} where drift is the mean cycle peak of the window's second
# half less that of its first half, in percent of the mean (positive while the envelope grows). Fails unless the
# mean is at least amin and |drift| at most drift_max: a frequency is read only from a steady oscillation.
proc meas::steady {t v t0 t1 amin drift_max} {
    if {$amin <= 0 || $drift_max <= 0} { fail "steady: limits $amin V and $drift_max % must be positive" }
    set peaks [cycle_peaks $t $v $t0 $t1]
    set n [llength $peaks]
    if {$n < 6} { fail "steady: fewer than 6 whole cycles in $t0..$t1" }
    set h [expr {$n / 2}]
    set s1 0.0; set s2 0.0
    foreach p [lrange $peaks 0 [expr {$h - 1}]] { set s1 [expr {$s1 + [lindex $p 1]}] }
    foreach p [lrange $peaks $h [expr {2 * $h - 1}]] { set s2 [expr {$s2 + [lindex $p 1]}] }
    set m1 [expr {$s1 / $h}]; set m2 [expr {$s2 / $h}]
    set mean [expr {($m1 + $m2) / 2.0}]
    if {$mean < $amin} { fail "steady: mean peak [format %.4g $mean] V in $t0..$t1 is under $amin V" }
    set drift [expr {($m2 - $m1) / $mean * 100.0}]
    if {abs($drift) > $drift_max} {
        fail "steady: envelope drifts [format %+.3g $drift] % in $t0..$t1 (limit $drift_max %): not settled"
    }
    return [list $mean $drift]
}

# Start-up time: from ten to the end of the first cycle whose peak reaches 90 % of final (both in s).
proc meas::t90 {t v ten final} {
    if {$final <= 0} { fail "final amplitude $final is not positive" }
    foreach p [cycle_peaks $t $v $ten [lindex $t end]] {
        lassign $p tc a
        if {$a >= 0.9 * $final} { return [expr {$tc - $ten}] }
    }
    fail "the amplitude never reached 90 % of $final after $ten"
}

# Mean power (W) delivered by supplies over [t0, t1]. volts and amps are lists of waveforms, one pair a source;
# ngspice's source current is positive into the source's + terminal, so a supply delivering power has i < 0.
proc meas::mean_power {t volts amps t0 t1} {
    if {[llength $volts] != [llength $amps] || [llength $volts] == 0} { fail "need one current for each voltage" }
    lassign [window $t $t0 $t1] a b
    set energy 0.0
    foreach v $volts i $amps {
        for {set k $a} {$k < $b} {incr k} {
            set k1 [expr {$k + 1}]
            set p0 [expr {-[lindex $v $k] * [lindex $i $k]}]
            set p1 [expr {-[lindex $v $k1] * [lindex $i $k1]}]
            set energy [expr {$energy + 0.5 * ($p0 + $p1) * ([lindex $t $k1] - [lindex $t $k])}]
        }
    }
    return [expr {$energy / ([lindex $t $b] - [lindex $t $a])}]
}

# Threshold voltage by maximum-gm linear extrapolation of a triode sweep at drain voltage vds:
# VT = VGS(gm max) - ID/gm_max - VDS/2. vg and id are lists of the sweep, vg rising.
proc meas::vt_maxgm {vg id vds} {
    if {[llength $vg] != [llength $id] || [llength $vg] < 5} { fail "sweep needs >= 5 equal-length points" }
    set best -1; set gmax -1e300
    for {set i 1} {$i < [llength $vg] - 1} {incr i} {
        set dv [expr {[lindex $vg [expr {$i + 1}]] - [lindex $vg [expr {$i - 1}]]}]
        if {$dv <= 0} { fail "gate sweep is not rising at point $i" }
        set gm [expr {([lindex $id [expr {$i + 1}]] - [lindex $id [expr {$i - 1}]]) / $dv}]
        if {$gm > $gmax} { set gmax $gm; set best $i }
    }
    if {$gmax <= 0} { fail "no positive gm in the sweep" }
    return [expr {[lindex $vg $best] - [lindex $id $best] / $gmax - $vds / 2.0}]
}

# Least VDS/(VGS - VT) while VGS > VT over [t0, t1] and devices {name vd vg vs}: {value, worst device}.
proc meas::vds_vov_min {t devices vt t0 t1} {
    lassign [window $t $t0 $t1] a b
    set worst 1e300; set who ""
    foreach dev $devices {
        lassign $dev name vd vg vs
        set conducting 0
        for {set k $a} {$k <= $b} {incr k} {
            set vov [expr {[lindex $vg $k] - [lindex $vs $k] - $vt}]
            if {$vov <= 0} continue
            incr conducting
            set r [expr {([lindex $vd $k] - [lindex $vs $k]) / $vov}]
            if {$r < $worst} { set worst $r; set who $name }
        }
        if {!$conducting} { fail "device $name never conducts in $t0..$t1" }
    }
    return [list $worst $who]
}

# Worst (largest) record of a list of {value label ...}: the stress maxima. Fails on an empty or garbled list.
proc meas::worst {records} {
    if {[llength $records] == 0} { fail "no records to pick a worst from" }
    set best {}
    foreach r $records {
        set v [lindex $r 0]
        if {![string is double -strict $v]} { fail "record '$r' has no number first" }
        if {$best eq {} || $v > [lindex $best 0]} { set best $r }
    }
    return $best
}

# Leeson's phase noise (dBc/Hz) at offset fm: L = 10 log10[(2 F k T / Ps) (1 + (f0 / (2 QL fm))^2)].
proc meas::leeson_dbc {F temp_k ps f0 fm ql} {
    variable k_boltzmann
    foreach {n x} [list F $F T $temp_k Ps $ps f0 $f0 fm $fm QL $ql] {
        if {![string is double -strict $x] || $x <= 0} { fail "$n = '$x' must be a positive number" }
    }
    set r [expr {$f0 / (2.0 * $ql * $fm)}]
    return [expr {10.0 * log10(2.0 * $F * $k_boltzmann * $temp_k / $ps * (1.0 + $r * $r))}]
}

# Noise factor from the device noise current density into the tank (A^2/Hz) and the tank's parallel resistance.
proc meas::noise_factor {si_dev temp_k rdiff} {
    variable k_boltzmann
    if {$si_dev < 0 || $rdiff <= 0 || $temp_k <= 0} { fail "noise density, resistance and temperature must be positive" }
    return [expr {1.0 + $si_dev / (4.0 * $k_boltzmann * $temp_k / $rdiff)}]
}

# Oscillator design efficiency (dB): the theoretical limit kT/(2P)(1/Q^2)(f0/fm)^2 less the estimate, so a value
# above 0 dB claims better than the limit and is inconsistent (van der Tang and Kasperkovitz, "Oscillator design
# efficiency: a new figure of merit for oscillator benchmarking", eq. 3, with CNR = -L).
proc meas::ode_db {pn_dbc temp_k p_w q f0 fm} {
    variable k_boltzmann
    foreach {n x} [list T $temp_k P $p_w Q $q f0 $f0 fm $fm] {
        if {![string is double -strict $x] || $x <= 0} { fail "$n = '$x' must be a positive number" }
    }
    set limit [expr {10.0 * log10($k_boltzmann * $temp_k / (2.0 * $p_w) / ($q * $q) * ($f0 / $fm) ** 2)}]
    return [expr {$limit - $pn_dbc}]
}

# ---- the search's code steps and trials (run B) ------------------------------------------------------------------

# Mean of y over [t0, t1] by the trapezoidal rule.
proc meas::mean {t y t0 t1} {
    lassign [window $t $t0 $t1] a b
    set s 0.0
    for {set k $a} {$k < $b} {incr k} {
        set k1 [expr {$k + 1}]
        set s [expr {$s + 0.5 * ([lindex $y $k] + [lindex $y $k1]) * ([lindex $t $k1] - [lindex $t $k])}]
    }
    return [expr {$s / ([lindex $t $b] - [lindex $t $a])}]
}

# Stable codes of a code waveform c (the code bits weighted and divided by the logic's rail, an integer at rest): the
# runs of samples within 0.1 of one integer that last at least tmin, as {t_start t_end code} in time order, a run
# continued across a shorter excursion that returns to the same code. Fails on a garbled waveform or one with no run.
proc meas::code_runs {t c {tmin 5e-9}} {
    if {[llength $t] != [llength $c] || [llength $t] < 3} { fail "code waveform: [llength $t] times, [llength $c] values" }
    set runs {}
    set cur ""; set ts 0; set te 0
    foreach x $t y $c {
        if {![string is double -strict $y]} { fail "code waveform: '$y' is not a number" }
        set n [expr {round($y)}]
        if {$cur ne "" && abs($y - $n) <= 0.1 && $n == $cur} { set te $x; continue }
        # The run so far ends here: kept if it held long enough.
        if {$cur ne "" && $te - $ts >= $tmin} { lappend runs [list $ts $te $cur] }
        set cur [expr {abs($y - $n) <= 0.1 ? $n : ""}]
        set ts $x; set te $x
    }
    if {$cur ne "" && $te - $ts >= $tmin} { lappend runs [list $ts $te $cur] }
    # Merge neighbours that hold the same code (a short excursion between them).
    set out {}
    foreach r $runs {
        if {[llength $out] && [lindex $out end 2] == [lindex $r 2]} {
            lset out end 1 [lindex $r 1]
        } else {
            lappend out $r
        }
    }
    if {![llength $out]} { fail "code waveform: no code holds for [expr {$tmin * 1e9}] ns" }
    return $out
}

# Least envelope of vd over [t0, t1]: the least (max - min) / 2 over windows one period long, stepped by half a period,
# so that an oscillation that dies and restarts inside [t0, t1] reads near 0 (zero crossings would skip the gap).
proc meas::least_peak {t vd t0 t1 period} {
    if {$period <= 0 || $t1 - $t0 < $period} { fail "least envelope: window $t0..$t1 is shorter than a period $period" }
    lassign [window $t $t0 $t1] a b
    set least 1e300
    set i $a
    for {set ws $t0} {$ws + $period <= $t1 * (1 + 1e-12)} {set ws [expr {$ws + $period / 2.0}]} {
        while {$i < $b && [lindex $t $i] < $ws} { incr i }
        set hi -1e300; set lo 1e300; set n 0
        for {set k $i} {$k <= $b && [lindex $t $k] <= $ws + $period} {incr k} {
            set y [lindex $vd $k]
            if {$y > $hi} { set hi $y }
            if {$y < $lo} { set lo $y }
            incr n
        }
        if {$n < 8} { fail "least envelope: fewer than 8 samples in a period at $ws s" }
        set p [expr {($hi - $lo) / 2.0}]
        if {$p < $least} { set least $p }
    }
    return $least
}

# Figures of one code step at ts whose new code holds until tn: the envelope just before the step (mean cycle peak over
# [ts - tw, ts]), the level it settles to (over [tn - tw, tn]) and the least envelope over [ts, ts + tdip] (tdip cut
# at tn; least_peak); dip_pct = 1 - least / (the lesser of before and settled), in percent and never below 0, so that a monotonic
# transition reads 0 whichever way it goes. The tail current it: its mean over four periods about ts + tcur against
# its mean over [tn - tw, tn], itail_pct = |i20 - iset| / iset in percent. Returns a dict of these.
proc meas::step_figures {t vd it ts tn period {tw 20e-9} {tdip 100e-9} {tcur 20e-9}} {
    if {$period <= 0 || $tn - $ts < $tcur + 2 * $period + $tw} {
        fail "step at $ts s: the code holds only until $tn s, too short for its figures"
    }
    set before [lindex [envelope $t $vd [expr {$ts - $tw}] $ts] 0]
    set settled [lindex [envelope $t $vd [expr {$tn - $tw}] $tn] 0]
    set least [least_peak $t $vd $ts [expr {min($ts + $tdip, $tn)}] $period]
    set ref [expr {min($before, $settled)}]
    set dip [expr {max(0.0, 1.0 - $least / $ref) * 100.0}]
    set i20 [mean $t $it [expr {$ts + $tcur - 2 * $period}] [expr {$ts + $tcur + 2 * $period}]]
    set iset [mean $t $it [expr {$tn - $tw}] $tn]
    if {$iset <= 0} { fail "step at $ts s: settled tail current [format %.4g $iset] A is not positive" }
    return [dict create before $before settled $settled least $least dip_pct $dip i20 $i20 iset $iset \
        itail_pct [expr {abs($i20 - $iset) / $iset * 100.0}]]
}

# The search's five trials from its stable codes (runs of code_runs, the first the code 16 held before and after EN):
# trial k tries bit 4 - k with the code of run k, and its decision is read at the clock edge that ends it, the start of
# run k + 1 (DONE's rise tdone for the last); CMP was 1 (amplitude above the threshold) where that edge cleared the bit.
# final: the calibrated code. Returns {{code bit t_edge cmp} ...}; fails unless the codes are the steps of such a search.
proc meas::trials {runs final tdone} {
    set codes {}
    foreach r $runs { lappend codes [lindex $r 2] }
    if {[llength $codes] < 5 || [llength $codes] > 6} {
        fail "search: [llength $codes] stable codes ([join $codes { }]), not the 5 or 6 of a five-trial search"
    }
    if {[lindex $codes 0] != 16} { fail "search: the first code is [lindex $codes 0], not 16" }
    set out {}
    for {set k 0} {$k < 5} {incr k} {
        set bit [expr {1 << (4 - $k)}]
        set c [lindex $codes $k]
        if {$k < 4} {
            set next [lindex $codes [expr {$k + 1}]]
            set tedge [lindex $runs [expr {$k + 1}] 0]
        } else {
            set next [expr {[llength $codes] == 6 ? [lindex $codes 5] : $c}]
            set tedge $tdone
        }
        set cmp [expr {($next & $bit) ? 0 : 1}]
        set kept [expr {$cmp ? ($c & ~$bit) : $c}]
        set want [expr {$k < 4 ? ($kept | ($bit >> 1)) : $kept}]
        if {!($c & $bit) || $next != $want} {
            fail "search: trial $k (bit $bit) at code $c is followed by code $next, not a search step"
        }
        lappend out [list $c $bit $tedge $cmp]
    }
    set last [expr {[lindex $out end 3] ? ([lindex $out end 0] & ~1) : [lindex $out end 0]}]
    if {$last != $final} { fail "search: the trials end at code $last, the calibrated code is $final" }
    return $out
}

# The threshold bracket of a search's decisions {{amplitude cmp} ...}: {lo hi}, lo the largest amplitude read below the
# threshold (CMP 0), hi the least read above it (CMP 1); "" for a side with no decision. Fails on a garbled decision.
proc meas::bracket_threshold {decisions} {
    set lo ""; set hi ""
    foreach d $decisions {
        lassign $d a cmp
        if {![string is double -strict $a] || $cmp ni {0 1}} { fail "decision '$d' is not {amplitude 0|1}" }
        if {$cmp} {
            if {$hi eq "" || $a < $hi} { set hi $a }
        } else {
            if {$lo eq "" || $a > $lo} { set lo $a }
        }
    }
    return [list $lo $hi]
}

# The record of a search transient: its code steps and trials. t, vd: time and differential tank voltage; it: the tail
# current; c: the code waveform (code_runs); period: the oscillation's; final, tdone: the calibrated code and DONE's
# rise; tclk: the comparator decides at the clock's falling edge, tclk before the rising edge that reads it; tenv: the
# envelope at a decision is the mean cycle peak over the tenv before it. Returns a dict: steps, a list of
# {from to ts FIGURES} (step_figures); trials, a list of {code cmp amplitude}; dip_pct, dip_at, itail_pct, itail_at, the
# worst step of each figure ("from -> to"); bracket {lo hi} (bracket_threshold).
proc meas::search_record {t vd it c period final tdone {tclk 50e-9} {tenv 10e-9}} {
    set runs [code_runs $t $c]
    if {[llength $runs] < 2} { fail "search: the code never stepped" }
    set tend [lindex $t end]
    set steps {}
    set dipmax -1; set itmax -1; set dipat ""; set itat ""
    for {set k 1} {$k < [llength $runs]} {incr k} {
        set ts [lindex $runs $k 0]
        set tn [expr {$k + 1 < [llength $runs] ? [lindex $runs [expr {$k + 1}] 0] : $tend}]
        set from [lindex $runs [expr {$k - 1}] 2]
        set to [lindex $runs $k 2]
        set sf [step_figures $t $vd $it $ts $tn $period]
        lappend steps [list $from $to $ts $sf]
        if {[dict get $sf dip_pct] > $dipmax} { set dipmax [dict get $sf dip_pct]; set dipat "$from -> $to" }
        if {[dict get $sf itail_pct] > $itmax} { set itmax [dict get $sf itail_pct]; set itat "$from -> $to" }
    }
    set tr {}
    set decisions {}
    foreach x [trials $runs $final $tdone] {
        lassign $x code bit tedge cmp
        set tdec [expr {$tedge - $tclk}]
        set a [lindex [envelope $t $vd [expr {$tdec - $tenv}] $tdec] 0]
        lappend tr [list $code $cmp $a]
        lappend decisions [list $a $cmp]
    }
    return [dict create steps $steps trials $tr dip_pct $dipmax dip_at $dipat itail_pct $itmax itail_at $itat \
        bracket [bracket_threshold $decisions]]
}
