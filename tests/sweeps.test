# Tests of scripts/sweeps.tcl's own arithmetic and input checks (no ngspice run); inputs in tests/cases/sweeps/.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts sweeps.tcl]
proc die {msg} { error $msg }
set cases [file join $here cases sweeps]

proc mean {xs} { set s 0.0; foreach x $xs { set s [expr {$s + $x}] }; expr {$s / [llength $xs]} }
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

# ---- the Gaussian draw ----------------------------------------------------------------------------------------

test gauss-moments {10000 draws: mean within 0.03, sigma within 3 % of 1} -body {
    set z [sweeps::gauss 2440 10000]
    list [llength $z] [near [mean $z] 0.0 0.03] [near [sweeps::sigma $z] 1.0 0.03]
} -result {10000 1 1}
test gauss-shape {10000 draws: 68.3 % within one sigma and 95.4 % within two, each to 1.5 points (a uniform draw of
    sigma 1 gives 57.7 % and 100 %)} -body {
    set z [sweeps::gauss 7 10000]
    set n1 0; set n2 0
    foreach x $z { if {abs($x) < 1} { incr n1 }; if {abs($x) < 2} { incr n2 } }
    list [near [expr {$n1 / 100.0}] 68.27 1.5] [near [expr {$n2 / 100.0}] 95.45 1.5]
} -result {1 1}
test gauss-symmetric {10000 draws: as many above 0 as below, to 2 %} -body {
    set up 0
    foreach x [sweeps::gauss 11 10000] { if {$x > 0} { incr up } }
    near $up 5000 200
} -result 1
test gauss-reproducible {the same seed gives the same draws, whatever was drawn in between} -body {
    set a [sweeps::gauss 2440 501]
    expr {rand()}
    set b [sweeps::gauss 2440 501]
    expr {$a eq $b}
} -result 1
test gauss-seed-differs {another seed gives other draws} -body {
    set a [sweeps::gauss 2440 500]
    set b [sweeps::gauss 2441 500]
    set same 0
    foreach x $a y $b { if {$x == $y} { incr same } }
    set same
} -result 0
test gauss-odd-count {an odd count gives that many} -body { llength [sweeps::gauss 3 7] } -result 7
test gauss-prefix {the first N of a longer draw are the N-draw (one die is one z at every N)} -body {
    expr {[sweeps::gauss 5 10] eq [lrange [sweeps::gauss 5 11] 0 9]}
} -result 1
test gauss-bad-seed {a seed that is not a positive integer fails} -body {
    sweeps::gauss 2.5 10
} -returnCodes error -result {sweeps: seed '2.5' is not a positive integer}
test gauss-bad-count {a count of 0 fails} -body {
    sweeps::gauss 1 0
} -returnCodes error -result {sweeps: draw count '0' is not a positive integer}

# ---- the sample standard deviation ----------------------------------------------------------------------------

test sigma-known {2 4 4 4 5 5 7 9: sum of squares 32 over n - 1 = 7 gives 2.13809 (2 over n)} -body {
    format %.5f [sweeps::sigma {2 4 4 4 5 5 7 9}]
} -result 2.13809
test sigma-order {the same list reversed gives the same sigma} -body {
    expr {[sweeps::sigma {9 7 5 5 4 4 4 2}] == [sweeps::sigma {2 4 4 4 5 5 7 9}]}
} -result 1
test sigma-scale {a list scaled by 2 and shifted by 100 has twice the sigma} -body {
    format %.5f [sweeps::sigma {104 108 108 108 110 110 114 118}]
} -result 4.27618
test sigma-one {one value fails} -body { sweeps::sigma {3} } -returnCodes error \
    -result {sweeps: sigma needs at least two values, got 1}
test sigma-word {a word fails} -body { sweeps::sigma {1 2 x3} } -returnCodes error \
    -result {sweeps: sigma: 'x3' is not a number}
test sigma-nan {nan fails} -body { sweeps::sigma {1 2 nan} } -returnCodes error -result {sweeps: sigma: 'nan' is not a number}

# ---- the offset bench's samples -------------------------------------------------------------------------------

test offsets-good {three samples, figures in either order, other lines skipped} -body {
    sweeps::read_offsets [file join $cases offset_good] 3
} -result {high {830 834 838} low {510 514 518}}
test offsets-sigma {their sigma: 4 mV in each range} -body {
    set o [sweeps::read_offsets [file join $cases offset_good] 3]
    list [sweeps::sigma [dict get $o high]] [sweeps::sigma [dict get $o low]]
} -result {4.0 4.0}
test offsets-count {a folder of 3 samples read as 30 fails} -body {
    sweeps::read_offsets [file join $cases offset_good] 30
} -returnCodes error -match glob -result {sweeps: *offset_good holds 3 samples tt_sample_*, expected 30}
test offsets-gap {samples 1, 2, 4 fail on the missing 3} -body {
    sweeps::read_offsets [file join $cases offset_gap] 3
} -returnCodes error -match glob -result {sweeps: *offset_gap/tt_sample_3/run.log: no such file}
test offsets-word {a figure with a unit glued on fails with file and line} -body {
    sweeps::read_offsets [file join $cases offset_word] 3
} -returnCodes error -match glob -result {sweeps: *offset_word/tt_sample_3/run.log:2: thr_high_mv = '8.38e2mV' is not a number}
test offsets-missing {a sample without thr_high_mv fails} -body {
    sweeps::read_offsets [file join $cases offset_missing] 3
} -returnCodes error -match glob -result {sweeps: *offset_missing/tt_sample_2/run.log: no thr_high_mv}
test offsets-twice {a figure printed twice fails} -body {
    sweeps::read_offsets [file join $cases offset_twice] 3
} -returnCodes error -match glob -result {sweeps: *offset_twice/tt_sample_3/run.log:3: a second thr_low_mv}
test offsets-no-folder {no folder fails} -body {
    sweeps::read_offsets [file join $cases nofolder] 3
} -returnCodes error -match glob -result {sweeps: *nofolder: no such folder*}

# ---- model_params.dat -----------------------------------------------------------------------------------------

test params-good {both ranges, every key} -body {
    set p [sweeps::read_params [file join $cases params_good.dat]]
    list [dict keys $p] [dict get $p high thr] [dict get $p low range] [dict size [dict get $p low]]
} -result {{high low} 0.8264 0 13}
test params-braced {the dict braced, ranges in the other order, a blank line} -body {
    set p [sweeps::read_params [file join $cases params_braced.dat]]
    list [dict get $p high gm0] [dict get $p low gm0]
} -result {0.0062 0.0056}
foreach {case msg} {
    params_no_low.dat      {*params_no_low.dat: no line for range low}
    params_word.dat        {*params_word.dat:1: gm0 = '6.2m' is not a number}
    params_nan.dat         {*params_nan.dat:1: gm0 = 'nan' is not a number}
    params_no_thr.dat      {*params_no_thr.dat:1: no thr}
    params_unknown_key.dat {*params_unknown_key.dat:1: unknown key 'tau'}
    params_bad_range.dat   {*params_bad_range.dat:2: range 'mid' is not high or low}
    params_twice.dat       {*params_twice.dat:2: a second line for range high}
    params_swapped.dat     {*params_swapped.dat:1: range high with range = 0}
    params_odd.dat         {*params_odd.dat:1: the parameters are not a dict of key value}
    params_unbraced.dat    {*params_unbraced.dat:2: expected `RANGE {dict}`*}
    params_none.dat        {*params_none.dat: no such file}
} {
    test params-[file rootname $case] "garbled model_params.dat: $case fails" -body {
        sweeps::read_params [file join $cases $case]
    } -returnCodes error -match glob -result "sweeps: $msg"
}

# ---- the summary ----------------------------------------------------------------------------------------------

# A hand list in the high window 0.72..0.88 V, limit 150 ns: draw 2 below, draw 5 above, draw 4 at the upper edge
# (inside), draw 6 failed, draw 3 slow.
set hand [list \
    [dict create draw 1 vos 0.001 state ok code 7 amp 0.80 t90 30e-9 final 0.80] \
    [dict create draw 2 vos -0.004 state ok code 6 amp 0.70 t90 40e-9 final 0.70] \
    [dict create draw 3 vos 0.002 state ok code 7 amp 0.82 t90 160e-9 final 0.82] \
    [dict create draw 4 vos 0.003 state ok code 8 amp 0.88 t90 20e-9 final 0.88] \
    [dict create draw 5 vos 0.009 state ok code 9 amp 0.90 t90 50e-9 final 0.90] \
    [dict create draw 6 vos -0.001 state fail reason "no DONE within 2.1 us"]]

proc brief {s} {
    list [dict get $s n] [dict get $s ok] [llength [dict get $s failures]] \
        [format %.3f [dict get $s amp_min]] [format %.3f [dict get $s amp_mean]] [format %.3f [dict get $s amp_max]] \
        [lsort -index 0 -integer [dict get $s outside]] [dict get $s codes] \
        [format %.1f [expr {[dict get $s t90_mean] * 1e9}]] [format %.1f [expr {[dict get $s t90_max] * 1e9}]] \
        [dict get $s slow] [dict get $s failures]
}
set expect [lrange {6 5 1 0.700 0.820 0.900 {{2 -0.004 6 0.70} {5 0.009 9 0.90}} {6 1 7 2 8 1 9 1} 60.0 160.0
    {{3 0.002 7 160e-9}} {{6 -0.001 {no DONE within 2.1 us}}}} 0 end]
test summary-hand {min / mean / max, both edges of the window, codes, t90 mean / max and over, the failure} -body {
    brief [sweeps::summary $hand 0.72 0.88 150e-9]
} -result $expect
test summary-reversed {the same draws in the other order give the same summary} -body {
    brief [sweeps::summary [lreverse $hand] 0.72 0.88 150e-9]
} -result $expect
test summary-low-window {the same draws against the low window 0.44..0.56 V: every one that ran is outside} -body {
    llength [dict get [sweeps::summary $hand 0.44 0.56 150e-9] outside]
} -result 5
test summary-all-failed {only failures: no amplitude figures, every failure listed} -body {
    set s [sweeps::summary [lrange $hand 5 5] 0.72 0.88 150e-9]
    list [dict get $s ok] [dict get $s amp_min] [dict get $s t90_max] [llength [dict get $s failures]]
} -result {0 {} {} 1}
test summary-empty {no draws fails} -body { sweeps::summary {} 0.72 0.88 150e-9 } -returnCodes error \
    -result {sweeps: no draws to summarise}
test summary-window-swapped {a window given high first fails} -body { sweeps::summary $hand 0.88 0.72 150e-9 } \
    -returnCodes error -result {sweeps: window '0.88'..'0.72' is not a rising pair of numbers}
test summary-no-amp {a draw that ran without an amplitude fails} -body {
    sweeps::summary [list [dict create draw 1 vos 0 state ok code 3 t90 1e-8]] 0.72 0.88 150e-9
} -returnCodes error -match glob -result {sweeps: record * no number amp}
test summary-bad-state {a state other than ok or fail fails} -body {
    sweeps::summary [list [dict create draw 1 vos 0 state pass]] 0.72 0.88 150e-9
} -returnCodes error -match glob -result {sweeps: record * state is neither ok nor fail}
test summary-fail-no-reason {a failure without its reason fails} -body {
    sweeps::summary [list [dict create draw 1 vos 0 state fail]] 0.72 0.88 150e-9
} -returnCodes error -match glob -result {sweeps: failed record * has no reason}

# ---- the histogram --------------------------------------------------------------------------------------------

test histogram-known {2 mV bins from 0: the empty bin between kept} -body {
    sweeps::histogram {0.8011 0.8019 0.8051 0.8001} 0.0 0.002
} -result {{0.801 3} {0.803 0} {0.805 1}}
test histogram-order {the same values reversed give the same bins} -body {
    expr {[sweeps::histogram {0.8001 0.8051 0.8019 0.8011} 0.0 0.002] eq [sweeps::histogram {0.8011 0.8019 0.8051 0.8001} 0.0 0.002]}
} -result 1
test histogram-word {a word fails} -body { sweeps::histogram {0.8 x} 0.0 0.002 } -returnCodes error \
    -result {sweeps: histogram: 'x' is not a number}

# ---- a worker's result line -----------------------------------------------------------------------------------

test result-ok {an ok line after the run's messages} -body {
    set r [sweeps::parse_result 4 0.001 "sweeps.tcl: search took 9 s\nresult ok 7 0.8042 3.2e-08 0.8041\n" 0]
    list [dict get $r state] [dict get $r code] [dict get $r amp] [dict get $r t90]
} -result {ok 7 0.8042 3.2e-08}
test result-fail {a failure keeps its reason} -body {
    dict get [sweeps::parse_result 4 0.001 "result fail {start-up run at code 7: no oscillation}" 0] reason
} -result {start-up run at code 7: no oscillation}
test result-none {no result line is a failure with the output's end} -body {
    set r [sweeps::parse_result 4 0.001 "Segmentation fault" "exit: child killed"]
    list [dict get $r state] [dict get $r reason]
} -result {fail {worker ended (exit: child killed) with no result: Segmentation fault}}
test result-garbled {an ok line with a word for the amplitude is a failure} -body {
    set r [sweeps::parse_result 4 0.001 "result ok 7 0.8x 3.2e-08 0.8" 0]
    list [dict get $r state] [dict get $r reason]
} -result {fail {unparsed worker result 'result ok 7 0.8x 3.2e-08 0.8'}}
test result-short {an ok line without its t90 is a failure} -body {
    dict get [sweeps::parse_result 4 0.001 "result ok 7 0.8" 0] state
} -result fail

# ---- the worker and the command line --------------------------------------------------------------------------

test worker-no-params {a draw whose parameter file is missing ends as a failed draw, not a pass} -setup {
    set rd [makeDirectory sweeps_worker]
} -body {
    set out [exec tclsh [file join $root scripts sweeps.tcl] draw [file join $cases params_none.dat] high 1 0.001 $rd 2>@1]
    set r [sweeps::parse_result 1 0.001 $out 0]
    list [dict get $r state] [string match "*params_none.dat: no such file*" [dict get $r reason]]
} -cleanup { removeDirectory sweeps_worker } -result {fail 1}
test main-bad-n {-n 0 fails} -body { sweeps::options {-n 0} } -returnCodes error -result {sweeps: -n '0' is not a positive integer}
test main-bad-option {an unknown option fails} -body { sweeps::options {-seeds 3} } -returnCodes error \
    -result {sweeps: unknown option '-seeds'}
test main-too-many-jobs {more runs at a time than cores fails} -body { sweeps::options {-j 100000} } -returnCodes error \
    -match glob -result {sweeps: -j 100000: more runs at a time than the machine's * cores}
test main-bad-corner {a corner that is not tt, slow or fast fails} -body { sweeps::options {-corners {tt nokit}} } \
    -returnCodes error -result {sweeps: corner 'nokit' is not tt, slow or fast}

# ---- results.txt and the record -------------------------------------------------------------------------------

test results-good {draws in any order come back in draw order, each corner and range} -body {
    lassign [sweeps::read_results [file join $cases results_good.txt]] info recs
    list [dict get $info n] [lmap r [dict get $recs tt high] { dict get $r draw }] \
        [lmap r [dict get $recs tt low] { dict get $r state }]
} -result {2 {1 2} {ok fail}}
foreach {case msg} {
    results_missing_draw.txt {*results_missing_draw.txt: no draw 2 for tt, low range}
    results_twice.txt        {*results_twice.txt:4: draw 2 again}
    results_no_info.txt      {*results_no_info.txt:2: a draw before the info line}
    results_unbraced.txt     {*results_unbraced.txt:5: not a Tcl list}
    results_corner.txt       {*results_corner.txt:4: corner 'slow' or range 'high' is not in the run}
    results_word.txt         {*results_word.txt:4: no number amp}
    results_extra.txt        {*results_extra.txt: tt, high range holds draws beyond N}
    results_none.txt         {*results_none.txt: no such file}
} {
    test results-[file rootname $case] "garbled results.txt: $case fails" -body {
        sweeps::read_results [file join $cases $case]
    } -returnCodes error -match glob -result "sweeps: $msg"
}
test report-text {the record: first line names generator, runs, seed, N, sigma and its source; the draw outside
    the window, the failure and the slow start-up listed} -body {
    lassign [sweeps::read_results [file join $cases results_good.txt]] info recs
    set sums [dict create]
    foreach r {high low} {
        lassign [dict get $sweeps::window $r] lo hi
        dict set sums tt $r [sweeps::summary [dict get $recs tt $r] $lo $hi 150e-9]
    }
    dict set info png doc/sweeps_amp.png
    set md [split [sweeps::report $info $sums] \n]
    set first [lindex $md 0]
    list [string match "Generated by scripts/sweeps.tcl via `make sweeps`*runs/tt (model_params.dat*seed 2440;\
        N = 2 *sigma 3.750 mV high, 4.580 mV low*--samples 30`*runs/offset/tt_sample_\*/run.log)." $first] \
        [expr {"| tt | high | 0.72..0.88 | 2 | 0 | 0.8010 / 0.8530 / 0.9050 | 1 | 31.50 / 32.00 | 0 |" in $md}] \
        [expr {"- draw 2, vos -2.000 mV: code 7, 0.9050 V" in $md}] \
        [expr {"- draw 2, vos -2.400 mV: start-up run at code 9: no oscillation" in $md}] \
        [expr {"- draw 1, vos +1.200 mV: code 9, 160.00 ns" in $md}] \
        [string match "*from the model*timbrel_gm*timbrel_thr*d_cosim*" [join $md]]
} -result {1 1 1 1 1 1}

# ---- why a deck failed ----------------------------------------------------------------------------------------

test deck-collapse {a step-control collapse on the error stream names the failure, not the measures after it} -body {
    set ::dir [file join $cases deck_collapse]
    sweeps::deck_failure search "search: ngspice: meas tran c0 find v(code0) at=1.959000e-06 failed!"
} -match glob -result {step control collapsed: doAnalyses: TRAN:  Timestep too small; time = 1.9002e-06*(search.log, search.err)}
test deck-nodone {a failed DONE measure without a collapse is no DONE} -body {
    set ::dir [file join $cases deck_nodone]
    sweeps::deck_failure search "search: ngspice: failed"
} -match glob -result {no DONE within * s (search.log, search.err)}
test deck-other {anything else keeps run_deck's message} -body {
    set ::dir [file join $cases deck_other]
    sweeps::deck_failure search "search: ngspice: Error on line 12 :"
} -result {search: ngspice: Error on line 12 :}
test deck-no-files {no log at all keeps the message} -body {
    set ::dir [file join $cases nofolder]
    sweeps::deck_failure search "m"
} -result m

cleanupTests
