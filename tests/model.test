# Tests of scripts/model.tcl and of model/*.va (compiled here) in ngspice on the decks of tests/cases/model/.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model.tcl]
source [file join $root scripts measure.tcl]
set bench_name model.test
source [file join $root scripts bench.tcl]
proc die {msg} { error $msg }
set cases [file join $here cases model]
set pi [expr {acos(-1)}]

proc rel {x y tol} { expr {abs($x - $y) <= $tol * abs($y)} }

# ---- describing function --------------------------------------------------------------------------------------

# (1/pi) int_0^2pi tanh(x sin th) sin th dth by the partial fractions tanh z = sum_k 2z/(z^2 + c_k^2),
# c_k = (k - 1/2) pi, each term integrated in closed form: (4/x)(1 - c_k/sqrt(x^2 + c_k^2)); the tail beyond K
# summed as x^2/(2 c_k^2). An answer independent of df_tanh's quadrature.
proc df_series {x} {
    set K 200000; set s 0.0
    for {set k 1} {$k <= $K} {incr k} {
        set c [expr {($k - 0.5) * $::pi}]
        set s [expr {$s + 1.0 - $c / sqrt($x * $x + $c * $c)}]
    }
    set s [expr {$s + $x * $x / (2.0 * $::pi * $::pi * $K)}]
    return [expr {4.0 / $x * $s}]
}

test df-small {small A: gm*A (1 - x^2/4 + x^4/12), x = gm*A/imax = 0.01, to 1e-10} -body {
    set i1 [model::df_tanh 5e-3 2e-3 1e-3]
    list [rel $i1 [expr {2e-3 * 5e-3 * (1 - 1e-4 / 4 + 1e-8 / 12)}] 1e-10] [rel $i1 [expr {2e-3 * 5e-3}] 1e-4]
} -result {1 1}
test df-large {large A: (4 imax/pi)(1 - pi^2/(24 x^2)), x = 100, to 1e-7} -body {
    set i1 [model::df_tanh 50.0 2e-3 1e-3]
    list [rel $i1 [expr {4e-3 / $pi * (1 - $pi * $pi / 24e4)}] 1e-7] [rel $i1 [expr {4e-3 / $pi}] 1e-4]
} -result {1 1}
foreach x {1 3 10} {
    test df-series-$x "x = $x: the series of tanh's partial fractions, to 1e-9" -body {
        rel [model::df_tanh [expr {$x * 0.4}] 2.5 1.0] [df_series $x] 1e-9
    } -result 1
}
test df-scale {imax and A doubled (gm fixed) double the current} -body {
    rel [model::df_tanh 1.6 3e-3 2e-3] [expr {2 * [model::df_tanh 0.8 3e-3 1e-3]}] 1e-10
} -result 1
test df-zero {A = 0 gives no current} -body { model::df_tanh 0 3e-3 1e-3 } -result 0.0
test df-negative-A {a negative amplitude fails} -body {
    model::df_tanh -0.1 3e-3 1e-3
} -returnCodes error -match glob -result {model: A = -0.1 must not be negative}
test df-zero-imax {imax = 0 fails} -body {
    model::df_tanh 0.8 3e-3 0
} -returnCodes error -match glob -result {model: imax = 0 must be positive}
test df-garbled {a word for gm fails} -body {
    model::df_tanh 0.8 3mS 1e-3
} -returnCodes error -match glob -result {model: gm = '3mS' is not a number}
test df-nan {NaN for A fails} -body {
    model::df_tanh NaN 3e-3 1e-3
} -returnCodes error -match glob -result {*is not a number}

# ---- steady amplitude ------------------------------------------------------------------------------------------

test amp-solves {the steady amplitude satisfies df_tanh(A) = g*A to 1e-10} -body {
    set g [expr {1 / 700.0}]
    set a [model::amp_steady 3e-3 1e-3 $g]
    list [expr {$a > 0.5 && $a < 1.0}] [rel [model::df_tanh $a 3e-3 1e-3] [expr {$g * $a}] 1e-10]
} -result {1 1}
test amp-hard {gm = 100 g: the limiter's A0 = 4 imax/(pi g) less A0 pi^2/(24 x0^2), x0 = gm A0/imax, to 1e-6} -body {
    set a0 [expr {4.0 / $pi}]
    rel [model::amp_steady 0.1 1e-3 1e-3] [expr {$a0 * (1 - $pi * $pi / (24 * (100 * $a0) ** 2))}] 1e-6
} -result 1
test amp-threshold {gm 0.1 % above g: A = 2 (imax/gm) sqrt(1 - g/gm), to 0.1 %} -body {
    rel [model::amp_steady 1.001e-3 1e-3 1e-3] [expr {2.0 / 1.001e-3 * 1e-3 * sqrt(1 - 1 / 1.001)}] 1e-3
} -result 1
test amp-off {gm equal to g, and below it, give no oscillation} -body {
    list [model::amp_steady 1e-3 1e-3 1e-3] [model::amp_steady 0.5e-3 1e-3 1e-3] [model::amp_steady -1e-3 1e-3 1e-3]
} -result {0.0 0.0 0.0}
test amp-order-imax {the larger imax gives the larger amplitude, either way round} -body {
    set a1 [model::amp_steady 3e-3 1e-3 1e-3]; set a2 [model::amp_steady 3e-3 2e-3 1e-3]
    list [rel $a2 [expr {2 * $a1}] 1e-9] [expr {$a1 < $a2}]
} -result {1 1}
test amp-order-g {the larger loss gives the smaller amplitude} -body {
    expr {[model::amp_steady 3e-3 1e-3 1.5e-3] < [model::amp_steady 3e-3 1e-3 1e-3]}
} -result 1
test amp-zero-g {no loss has no finite amplitude: fails} -body {
    model::amp_steady 3e-3 1e-3 0
} -returnCodes error -match glob -result {model: g = 0 must be positive}
test amp-negative-imax {a negative imax fails} -body {
    model::amp_steady 3e-3 -1e-3 1e-3
} -returnCodes error -match glob -result {model: imax = -1e-3 must be positive}
test amp-garbled {a missing argument fails} -body {
    model::amp_steady 3e-3 1e-3
} -returnCodes error -match glob -result {wrong # args*}

# ---- imax fit --------------------------------------------------------------------------------------------------

foreach im {0.5e-3 2e-3} {
    test imax-inverts-$im "imax_fit inverts df_tanh at imax = $im A, to 1e-9" -body {
        rel [model::imax_fit 0.8 [model::df_tanh 0.8 4e-3 $im] 4e-3] $im 1e-9
    } -result 1
}
test imax-amp {the fitted imax makes 0.8 V the steady amplitude on a 700 ohm tank} -body {
    set g [expr {1 / 700.0}]
    rel [model::amp_steady 3e-3 [model::imax_fit 0.8 [expr {$g * 0.8}] 3e-3] $g] 0.8 1e-9
} -result 1
test imax-equal {i1 = gm*A has no solution} -body {
    model::imax_fit 0.5 1e-3 2e-3
} -returnCodes error -match glob -result {model: i1 = 1e-3 A is not below gm*A*no imax gives it}
test imax-above {i1 > gm*A has no solution} -body {
    model::imax_fit 0.5 2e-3 2e-3
} -returnCodes error -match glob -result {*no imax gives it}
test imax-negative {a negative current fails} -body {
    model::imax_fit 0.5 -1e-3 2e-3
} -returnCodes error -match glob -result {model: i1 = -1e-3 must be positive}
test imax-garbled {a word for A fails} -body {
    model::imax_fit high 1e-3 2e-3
} -returnCodes error -match glob -result {model: A = 'high' is not a number}

# ---- the search's code -----------------------------------------------------------------------------------------

# amplitudes 0.40 + 0.025*code V: code 13 reads 0.725 V, code 14 0.75 V
set ramp {}
for {set c 0} {$c < 32} {incr c} { lappend ramp [expr {0.40 + 0.025 * $c}] }
test code-ramp {thr between codes 13 and 14 gives 13} -body { model::code_of_threshold $ramp 0.74 } -result 13
test code-equal {an amplitude equal to thr is not above it: its code is kept} -body {
    model::code_of_threshold $ramp [lindex $ramp 20]
} -result 20
test code-ends {thr under every amplitude gives 0, over every one 31} -body {
    list [model::code_of_threshold $ramp 0.3] [model::code_of_threshold $ramp 2.0]
} -result {0 31}
test code-falling {a falling list ends at 0, not at 31 (the largest code under thr): it needs a rising one} -body {
    model::code_of_threshold [lreverse $ramp] 0.42
} -result 0
test code-msb {the MSB trial goes first: a dip at code 16 keeps the MSB, and every later trial is above thr} -body {
    set dip $ramp; lset dip 16 0.1
    model::code_of_threshold $dip 0.5
} -result 16
test code-length {31 amplitudes are not one per code of a binary search} -body {
    model::code_of_threshold [lrange $ramp 0 end-1] 0.74
} -returnCodes error -match glob -result {model: 31 amplitudes*}
test code-garbled {a word among the amplitudes fails} -body {
    set bad $ramp; lset bad 7 x
    model::code_of_threshold $bad 0.74
} -returnCodes error -match glob -result {model: amplitude at code 7 = 'x' is not a number}

# ---- the model in ngspice --------------------------------------------------------------------------------------

set tmp [file join $root build tests model_[pid]]
file delete -force $tmp
file mkdir $tmp

# Compile model/NAME.va into the test's folder (a generic CPU, as the Makefile does); returns the library's path.
proc compile {name} {
    set osdi [file join $::tmp $name.osdi]
    if {[catch {exec openvaf --target_cpu generic -o $osdi [file join $::root model $name.va] 2>@1} out]} {
        error "openvaf $name.va: $out"
    }
    if {![file exists $osdi] || [file size $osdi] == 0} { error "openvaf wrote no $osdi" }
    return $osdi
}

# The .param lines of a case deck: a dict name -> number; a value that is not a plain number fails.
proc deck_params {deck} {
    set out [dict create]
    foreach {- n v} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} [slurp [file join $::cases $deck]]] {
        if {![string is double -strict $v]} { error "$deck: .param $n = '$v' is not a number" }
        dict set out $n $v
    }
    return $out
}

# Run a case deck with its @NAME@ fields filled (subs: NAME value ...; OUT and ROOT are filled here) and return its
# waveforms (meas::read_wrdata). An unfilled field, an error line in ngspice's log or no waveform file fails.
proc run_case {deck name subs} {
    set out [file join $::tmp $name.dat]
    set log [file join $::tmp $name.log]
    file delete -force $out $log
    set map [list @OUT@ $out @ROOT@ $::root]
    foreach {k v} $subs { lappend map @$k@ $v }
    set text [string map $map [slurp [file join $::cases $deck]]]
    if {[regexp {@[A-Z0-9_]+@} $text field]} { error "$deck: field $field is not filled" }
    set sp [file join $::tmp $name.sp]
    set f [open $sp w]; puts -nonewline $f $text; close $f
    catch {exec ngspice -b $sp > $log 2>@1}
    set e [ngspice_error [slurp $log]]
    if {$e ne ""} { error "$name: ngspice: $e (see $log)" }
    return [meas::read_wrdata $out]
}

set gm_osdi [file join $tmp timbrel_gm.osdi]
set thr_osdi [file join $tmp timbrel_thr.osdi]
test model-compile {both modules compile with OpenVAF (a failure here fails every run below)} -body {
    list [expr {[compile timbrel_gm] eq $gm_osdi}] [expr {[compile timbrel_thr] eq $thr_osdi}]
} -result {1 1}
set gp [deck_params gm_tank.spice]
set tp [deck_params thr_sine.spice]

# The tank deck's waveforms at a code, with EN high (en 1) or low (en 0); the bits at 0 or the logic rail.
proc gm_run {name code en} {
    set vl [dict get $::gp vlogic]
    set subs [list OSDI $::gm_osdi EN [expr {$en ? $vl : 0}]]
    for {set k 0} {$k < 5} {incr k} { lappend subs D$k [expr {($code >> $k) & 1 ? $vl : 0}] }
    return [run_case gm_tank.spice $name $subs]
}
# {amplitude frequency} over 70..110 ns, where the envelope must be steady (drift under 0.1 %).
proc gm_steady {d} {
    set t [dict get $d time]; set v [dict get $d vd]
    lassign [meas::steady $t $v 70e-9 110e-9 0.05 0.1] a
    return [list $a [meas::frequency $t $v 70e-9 110e-9]]
}
# What the cell should give at a code: {amplitude frequency} from amp_steady and 1/(2 pi sqrt(L (C + cpar))).
proc gm_expected {code} {
    dict with ::gp {
        set a [model::amp_steady [expr {$gm0 + $gm_lsb * $code}] [expr {$imax0 + $imax_lsb * $code}] \
            [expr {$gtank + $gpar}]]
        set f [expr {1.0 / (2 * $::pi * sqrt($ltank * ($ctank + $cpar)))}]
    }
    return [list $a $f]
}

test gm-expect {the tank deck's codes 8 and 24 differ by over 20 % in amplitude, and C + cpar tunes 2.44 GHz} -body {
    lassign [gm_expected 8] a8 f; lassign [gm_expected 24] a24
    list [expr {$a24 > 1.2 * $a8 && $a8 > 0.2}] [rel $f 2.44e9 1e-4]
} -result {1 1}
foreach code {8 24} {
    test gm-code$code "code $code: amplitude as amp_steady to 1 %, frequency 1/(2 pi sqrt(LC)) to 0.5 %" -body {
        lassign [gm_steady [gm_run code$code $code 1]] a f
        lassign [gm_expected $code] ae fe
        set ::amp($code) $a
        list [rel $a $ae 0.01] [rel $f $fe 0.005]
    } -result {1 1}
}
test gm-codes-differ {codes 8 and 24 give amplitudes as far apart as expected, 24 the larger} -body {
    lassign [gm_expected 8] a8; lassign [gm_expected 24] a24
    rel [expr {$amp(24) / $amp(8)}] [expr {$a24 / $a8}] 0.01
} -result 1
test gm-en-low {EN low: the kick decays, no oscillation (|v| under 1 uV over 60..110 ns)} -body {
    set d [gm_run enlow 24 0]
    set m 0.0
    foreach x [dict get $d vd] { if {abs($x) > $m} { set m [expr {abs($x)}] } }
    expr {$m < 1e-6}
} -result 1
test gm-en-lag {s_en after EN's step: 1 - exp(-1) at tau_en, 1 - exp(-2) at 2 tau_en, each to 0.01} -body {
    set d [run_case gm_en.spice enlag [list OSDI $gm_osdi]]
    set ep [deck_params gm_en.spice]
    set out {}
    foreach n {1 2} {
        set at [expr {[dict get $ep ten] + $n * [dict get $ep tau_en]}]
        set k [lsearch -sorted -real -bisect [dict get $d time] $at]
        lappend out [expr {abs([lindex [dict get $d sen] $k] - (1 - exp(-$n))) <= 0.01}]
    }
    set out
} -result {1 1}
test gm-no-osdi {a missing library fails the run, reported as ngspice's error} -body {
    set subs [list OSDI [file join $tmp no_such.osdi] EN 1 D0 0 D1 0 D2 0 D3 0 D4 0]
    run_case gm_tank.spice noosdi $subs
} -returnCodes error -match glob -result {noosdi: ngspice: *osdi*}
test gm-unfilled {a deck with a field left unfilled is not run} -body {
    run_case gm_tank.spice unfilled [list OSDI $gm_osdi]
} -returnCodes error -match glob -result {*field @EN@ is not filled}

# ---- threshold cell --------------------------------------------------------------------------------------------

# CMP over 40..100 ns of the sine deck at thr and vos: "high" if always above 0.9 vlogic, "low" if always under
# 0.1 vlogic, else "mixed".
proc thr_cmp {name thr vos} {
    set d [run_case thr_sine.spice $name [list OSDI $::thr_osdi THR $thr VOS $vos]]
    set ::thr_data($name) $d
    set vl [dict get $::tp vlogic]
    set lo 1e9; set hi -1e9
    foreach x [dict get $d v(cmp)] {
        if {$x < $lo} { set lo $x }
        if {$x > $hi} { set hi $x }
    }
    if {$lo > 0.9 * $vl} { return high }
    if {$hi < 0.1 * $vl} { return low }
    return mixed
}

test thr-below {A = 0.8 V against thr 0.78 V: CMP high} -body { thr_cmp below 0.78 0 } -result high
test thr-above {A = 0.8 V against thr 0.82 V: CMP low} -body { thr_cmp above 0.82 0 } -result low
test thr-vos-neg {thr 0.8 V with vos -20 mV: CMP high} -body { thr_cmp vosneg 0.8 -0.02 } -result high
test thr-vos-pos {thr 0.8 V with vos +20 mV: CMP low} -body { thr_cmp vospos 0.8 0.02 } -result low
test thr-ratio {held peak / A as timbrel_thr.va says: 0.9896 to 0.9959, 0.9927 on time average, each to 5e-4} -body {
    set d $thr_data(below)
    set t [dict get $d time]; set pk [dict get $d pk]
    set a [dict get $tp amp]
    set lo 1e9; set hi -1e9; set area 0.0
    for {set i 0} {$i < [llength $t]} {incr i} {
        set p [lindex $pk $i]
        if {$p < $lo} { set lo $p }
        if {$p > $hi} { set hi $p }
        if {$i > 0} {
            set area [expr {$area + 0.5 * ($p + [lindex $pk $i-1]) * ([lindex $t $i] - [lindex $t $i-1])}]
        }
    }
    set mean [expr {$area / ([lindex $t end] - [lindex $t 0])}]
    list [rel [expr {$lo / $a}] 0.9896 5e-4] [rel [expr {$hi / $a}] 0.9959 5e-4] [rel [expr {$mean / $a}] 0.9927 5e-4]
} -result {1 1 1}
test thr-no-osdi {a missing library fails the run} -body {
    run_case thr_sine.spice thrnoosdi [list OSDI [file join $tmp no_such.osdi] THR 0.8 VOS 0]
} -returnCodes error -match glob -result {thrnoosdi: ngspice: *osdi*}

file delete -force $tmp
cleanupTests
