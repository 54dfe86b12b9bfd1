#!/usr/bin/env tclsh
# The model's calibration and start-up over offset draws at each corner, and their record (make sweeps).
#
# Usage: tclsh scripts/sweeps.tcl [report] [-n N] [-j J] [-seed S] [-models DIR] [-offset DIR] [-corners LIST]
#                                          [-runs DIR] [-out FILE] [-png FILE]
#   (no mode)   run every draw, write RUNS/results.txt, then the record; report: the record from RUNS/results.txt
#   -n N        draws a corner and range (default 500)
#   -j J        ngspice runs at a time, one thread each (default 3, at most the machine's cores)
#   -seed S     seed of Tcl's rand() for the draws (default 2440)
#   -models DIR DIR/CORNER/model_params.dat from benches/model.tcl (default build/signoff/timbrel.sim.model/spec/model)
#   -offset DIR DIR/tt_sample_K/run.log, K = 1..30, of `signoff sim signoff/timbrel.toml offset --corner tt
#               --samples 30` (default build/signoff/timbrel.sim.offset/spec/offset)
#   -corners    default "tt slow fast"
#   -runs DIR   run folders DIR/CORNER/RANGE/dNNNN, results.txt, the parameters' copy (default build/sweeps)
#   -out, -png  default doc/sweeps.md, doc/sweeps_amp.png
# Exit 1 on any failed draw, draw outside the window or start-up over 150 ns (all recorded), or on bad input.
# One draw, as the run starts it:  tclsh scripts/sweeps.tcl draw PARAMS_FILE RANGE DRAW VOS RUNDIR
#   prints and writes RUNDIR/result.txt: "result ok CODE AMP_V T90_S FINAL_V" or "result fail REASON".
#
# Draw k (1..N) is the same standard normal z_k at every corner and in both ranges (Box-Muller over rand() seeded
# with S): vos = z_k sigma_range, sigma_range the sample standard deviation of the offset bench's 30 thr_RANGE_mv.
# Tests: tests/sweeps.test (tcltest).

set root [file dirname [file dirname [file normalize [info script]]]]
set bench_name sweeps.tcl
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts caldeck.tcl]
source [file join $root scripts modeldeck.tcl]

namespace eval sweeps {
    variable ranges {high low}
    # amplitude window and target per range (rows amp_high, amp_low), start-up limit (rows startup_high, startup_low)
    variable window {high {0.72 0.88} low {0.44 0.56}}
    variable target {high 0.8 low 0.5}
    variable t90_max 150e-9
    # an envelope below this is no oscillation (V): far under either window, only a dead tank reads it
    variable amp_dead 0.01
    variable n_offset 30
}

# Fail with a message naming the input.
proc sweeps::fail {msg} { return -code error -errorcode {SWEEPS} "sweeps: $msg" }

# The whole text of a file, or fail naming it.
proc sweeps::slurp {path} {
    if {![file isfile $path] || [catch {open $path} f]} { fail "$path: no such file" }
    set t [read $f]; close $f; return $t
}

# A finite decimal number (no nan, inf or hex).
proc sweeps::is_number {w} {
    expr {[string is double -strict $w] && ![regexp -nocase {nan|inf|0x} $w]}
}

# n standard normal numbers from Tcl's rand() seeded with seed (Box-Muller, both outputs of each pair used).
proc sweeps::gauss {seed n} {
    if {![string is integer -strict $seed] || $seed < 1} { fail "seed '$seed' is not a positive integer" }
    if {![string is integer -strict $n] || $n < 1} { fail "draw count '$n' is not a positive integer" }
    expr {srand($seed)}
    set pi2 [expr {2 * acos(-1)}]
    set out {}
    while {[llength $out] < $n} {
        set u1 [expr {rand()}]
        set u2 [expr {rand()}]
        if {$u1 <= 0} continue
        set r [expr {sqrt(-2.0 * log($u1))}]
        lappend out [expr {$r * cos($pi2 * $u2)}] [expr {$r * sin($pi2 * $u2)}]
    }
    return [lrange $out 0 [expr {$n - 1}]]
}

# Sample standard deviation (n - 1) of a list of numbers; at least two.
proc sweeps::sigma {values} {
    if {[llength $values] < 2} { fail "sigma needs at least two values, got [llength $values]" }
    set s 0.0
    foreach v $values {
        if {![is_number $v]} { fail "sigma: '$v' is not a number" }
        set s [expr {$s + $v}]
    }
    set m [expr {$s / [llength $values]}]
    set q 0.0
    foreach v $values { set q [expr {$q + ($v - $m) ** 2}] }
    return [expr {sqrt($q / ([llength $values] - 1))}]
}

# The offset bench's samples: dict RANGE -> list of thr_RANGE_mv, sample 1 first. Each DIR/tt_sample_K/run.log
# (K = 1..n) must print each figure once as a number, and DIR must hold no other sample.
proc sweeps::read_offsets {dir {n 30}} {
    variable ranges
    if {![file isdirectory $dir]} { fail "$dir: no such folder (signoff sim signoff/timbrel.toml offset --corner tt --samples $n)" }
    set found [glob -nocomplain -directory $dir -type d tt_sample_*]
    if {[llength $found] != $n} { fail "$dir holds [llength $found] samples tt_sample_*, expected $n" }
    set out [dict create high {} low {}]
    for {set k 1} {$k <= $n} {incr k} {
        set log [file join $dir tt_sample_$k run.log]
        set seen [dict create]
        set lineno 0
        foreach line [split [slurp $log] \n] {
            incr lineno
            if {![regexp {^thr_(\w+)_mv\s*=\s*(.*)$} $line -> r v]} continue
            set v [string trim $v]
            if {$r ni $ranges} { fail "$log:$lineno: unknown figure thr_${r}_mv" }
            if {![is_number $v]} { fail "$log:$lineno: thr_${r}_mv = '$v' is not a number" }
            if {[dict exists $seen $r]} { fail "$log:$lineno: a second thr_${r}_mv" }
            dict set seen $r $v
        }
        foreach r $ranges {
            if {![dict exists $seen $r]} { fail "$log: no thr_${r}_mv" }
            dict lappend out $r [dict get $seen $r]
        }
    }
    return $out
}

# One model_params.dat: dict RANGE -> parameter dict. Lines: `# ...` comments, blank, or `RANGE DICT` (the dict
# braced or not), both ranges once, exactly scripts/modeldeck.tcl's model_keys, numbers, range 1 high and 0 low.
proc sweeps::read_params {path} {
    variable ranges
    set out [dict create]
    set lineno 0
    foreach line [split [slurp $path] \n] {
        incr lineno
        set where "$path:$lineno"
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {![string is list $t] || [llength $t] < 2} { fail "$where: expected `RANGE {dict}`, got '$t'" }
        set r [lindex $t 0]
        set p [expr {[llength $t] == 2 ? [lindex $t 1] : [lrange $t 1 end]}]
        if {$r ni $ranges} { fail "$where: range '$r' is not high or low" }
        if {[dict exists $out $r]} { fail "$where: a second line for range $r" }
        if {![string is list $p] || [llength $p] % 2} { fail "$where: the parameters are not a dict of key value" }
        foreach {k v} $p {
            if {$k ni $::model_keys} { fail "$where: unknown key '$k'" }
            if {![is_number $v]} { fail "$where: $k = '$v' is not a number" }
        }
        foreach k $::model_keys {
            if {![dict exists $p $k]} { fail "$where: no $k" }
        }
        if {[dict get $p range] != ($r eq "high")} { fail "$where: range $r with range = [dict get $p range]" }
        dict set out $r $p
    }
    foreach r $ranges {
        if {![dict exists $out $r]} { fail "$path: no line for range $r" }
    }
    return $out
}

# Summary of one corner and range. records: dicts with draw, vos, state (ok or fail) and, if ok, code, amp (V), t90
# (s); lo, hi: the window (V); tmax: the start-up limit (s). Returns a dict: n, ok, failures {draw vos reason ...},
# amp_min amp_mean amp_max (empty with no ok draw), outside {{draw vos code amp} ...}, codes {code count ...},
# t90_mean t90_max, slow {{draw vos code t90} ...}.
proc sweeps::summary {records lo hi tmax} {
    if {![is_number $lo] || ![is_number $hi] || $hi <= $lo} { fail "window '$lo'..'$hi' is not a rising pair of numbers" }
    if {![is_number $tmax] || $tmax <= 0} { fail "start-up limit '$tmax' is not positive" }
    if {[llength $records] == 0} { fail "no draws to summarise" }
    set fails {}; set outside {}; set slow {}; set codes [dict create]
    set amps {}; set t90s {}
    foreach rec $records {
        foreach k {draw vos state} { if {![dict exists $rec $k]} { fail "record '$rec' has no $k" } }
        if {[dict get $rec state] eq "fail"} {
            if {![dict exists $rec reason]} { fail "failed record '$rec' has no reason" }
            lappend fails [list [dict get $rec draw] [dict get $rec vos] [dict get $rec reason]]
            continue
        }
        if {[dict get $rec state] ne "ok"} { fail "record '$rec': state is neither ok nor fail" }
        foreach k {code amp t90} {
            if {![dict exists $rec $k] || ![is_number [dict get $rec $k]]} { fail "record '$rec': no number $k" }
        }
        dict with rec {
            lappend amps $amp; lappend t90s $t90
            dict incr codes $code
            if {$amp < $lo || $amp > $hi} { lappend outside [list $draw $vos $code $amp] }
            if {$t90 > $tmax} { lappend slow [list $draw $vos $code $t90] }
        }
    }
    set s [dict create n [llength $records] ok [llength $amps] failures $fails outside $outside slow $slow \
        amp_min {} amp_mean {} amp_max {} t90_mean {} t90_max {}]
    if {[llength $amps]} {
        set sa 0.0; foreach a $amps { set sa [expr {$sa + $a}] }
        set st 0.0; foreach t $t90s { set st [expr {$st + $t}] }
        dict set s amp_min [tcl::mathfunc::min {*}$amps]
        dict set s amp_max [tcl::mathfunc::max {*}$amps]
        dict set s amp_mean [expr {$sa / [llength $amps]}]
        dict set s t90_mean [expr {$st / [llength $t90s]}]
        dict set s t90_max [tcl::mathfunc::max {*}$t90s]
    }
    set sorted {}
    foreach c [lsort -integer [dict keys $codes]] { lappend sorted $c [dict get $codes $c] }
    dict set s codes $sorted
    return $s
}

# Histogram of values in bins of width w starting at x0: list of {bin_centre count}, every bin from the lowest to
# the highest occupied one.
proc sweeps::histogram {values x0 w} {
    if {![is_number $w] || $w <= 0} { fail "bin width '$w' is not positive" }
    if {[llength $values] == 0} { return {} }
    set h [dict create]
    foreach v $values {
        if {![is_number $v]} { fail "histogram: '$v' is not a number" }
        dict incr h [expr {int(floor(($v - $x0) / $w))}]
    }
    set ks [lsort -integer [dict keys $h]]
    set out {}
    for {set k [lindex $ks 0]} {$k <= [lindex $ks end]} {incr k} {
        lappend out [list [expr {$x0 + ($k + 0.5) * $w}] [expr {[dict exists $h $k] ? [dict get $h $k] : 0}]]
    }
    return $out
}

# ---- one draw: the model's calibration with offset vos, then its start-up at the calibrated code ----------------

# Why a deck in the draw's folder failed, from run_deck's message and the run's two streams: a collapse of the
# transient's step control first (the measures that fail after it come of it), then DONE's absence, else the message.
proc sweeps::deck_failure {name msg} {
    set text ""
    foreach ext {log err} {
        set f [file join $::dir $name.$ext]
        if {[file readable $f]} { append text [slurp $f] \n }
    }
    if {[regexp -line {^.*Timestep too small.*$} $text line]} {
        return "step control collapsed: [string trim $line] ($name.log, $name.err)"
    }
    if {[regexp -line {^.*meas tran tdone .*failed!.*$} $text]} { return "no DONE within $::tstop_search s ($name.log, $name.err)" }
    return $msg
}

# Result of one draw in rundir: {ok code amp t90 final} or {fail reason}. Waveforms of a passing draw are deleted.
proc sweeps::draw_run {pfile range k vos rundir} {
    variable amp_dead
    set ps [read_params $pfile]
    set p [dict get $ps $range]
    if {![is_number $vos]} { fail "vos '$vos' is not a number" }
    file delete -force $rundir
    file mkdir $rundir
    set ::dir $rundir
    set vlogic [dict get $p vlogic]
    set title "draw $k, $range range, vos [format %+.4f [expr {$vos * 1e3}]] mV"
    if {[catch {run_deck search [model_search_deck "calibration, $title" $p $vos search.dat]} log]} {
        return [list fail "calibration run: [deck_failure search $log]"]
    }
    if {[catch {search_result $log $vlogic} cd]} { return [list fail "calibration run: $cd"] }
    lassign $cd code tdone
    if {[catch {
        set w [meas::read_wrdata [file join $rundir search.dat]]
        set amp [lindex [meas::envelope [dict get $w time] [dict get $w vd] [expr {$tdone + 100e-9}] \
            [expr {$tdone + 300e-9}]] 0]
    } e]} { return [list fail "calibration run, no oscillation after DONE: $e"] }
    unset w
    if {$amp < $amp_dead} { return [list fail "calibration run, no oscillation after DONE: envelope $amp V"] }
    if {[catch {run_deck start [model_start_deck "start-up at code $code, $title" $p $code start.dat]} log]} {
        return [list fail "start-up run at code $code: [deck_failure start $log]"]
    }
    if {[catch {
        set w [meas::read_wrdata [file join $rundir start.dat]]
        set t [dict get $w time]
        set final [lindex [meas::envelope $t [dict get $w vd] 300e-9 400e-9] 0]
    } e]} { return [list fail "start-up run at code $code, no oscillation: $e"] }
    if {$final < $amp_dead} { return [list fail "start-up run at code $code, no oscillation: envelope $final V"] }
    if {[catch {meas::t90 $t [dict get $w vd] 20e-9 $final} t90]} {
        return [list fail "start-up run at code $code: $t90"]
    }
    file delete [file join $rundir search.dat] [file join $rundir start.dat]
    return [list ok $code $amp $t90 $final]
}

# The worker's entry: run one draw, write and print its result line; any error is a failed draw.
proc sweeps::draw_main {argv} {
    if {[llength $argv] != 5} { puts "result fail {worker: usage: draw PARAMS_FILE RANGE DRAW VOS RUNDIR}"; exit 1 }
    lassign $argv pfile range k vos rundir
    # bench.tcl's die exits: here it is an error, caught as the draw's failure
    proc ::die {msg} { return -code error $msg }
    if {[catch {draw_run $pfile $range $k $vos $rundir} r]} { set r [list fail $r] }
    set line "result [lindex $r 0] [lrange $r 1 end]"
    if {[file isdirectory $rundir]} {
        set f [open [file join $rundir result.txt] w]; puts $f $line; close $f
    }
    puts $line
    exit 0
}

# A worker's output as a record (dict draw vos state ...): its last `result` line, else a failure with its output.
proc sweeps::parse_result {k vos text status} {
    set rec [dict create draw $k vos $vos]
    set line ""
    foreach l [split $text \n] { if {[string match "result *" $l]} { set line $l } }
    if {$line eq "" || ![string is list $line]} {
        set tail [join [lrange [split [string trim $text] \n] end-2 end] " / "]
        return [dict merge $rec [dict create state fail reason "worker ended ($status) with no result: $tail"]]
    }
    set w [lrange $line 1 end]
    if {[lindex $w 0] eq "ok" && [llength $w] == 5} {
        lassign $w - code amp t90 final
        if {[string is integer -strict $code] && [is_number $amp] && [is_number $t90] && [is_number $final]} {
            return [dict merge $rec [dict create state ok code $code amp $amp t90 $t90 final $final]]
        }
    }
    if {[lindex $w 0] eq "fail" && [llength $w] == 2} {
        return [dict merge $rec [dict create state fail reason [lindex $w 1]]]
    }
    return [dict merge $rec [dict create state fail reason "unparsed worker result '$line'"]]
}

# ---- the parallel runs -----------------------------------------------------------------------------------------

# Run jobs {key command-list ...}, J at a time; returns dict key -> {output status}.
proc sweeps::run_jobs {jobs j} {
    variable q $jobs
    variable running 0
    variable out [dict create]
    variable total [expr {[llength $jobs] / 2}]
    variable finished 0
    variable all_done 0
    if {$total == 0} { return $out }
    for {set i 0} {$i < $j} {incr i} { start_next }
    vwait [namespace current]::all_done
    return $out
}

proc sweeps::start_next {} {
    variable q
    variable running
    if {[llength $q] == 0} return
    set q [lassign $q key cmd]
    set ch [open |[list {*}$cmd 2>@1] r]
    fconfigure $ch -blocking 0
    incr running
    variable buf
    set buf($ch) ""
    fileevent $ch readable [list [namespace current]::on_read $key $ch]
}

proc sweeps::on_read {key ch} {
    variable buf
    variable running
    variable out
    variable finished
    variable total
    append buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set status 0
    if {[catch {close $ch} e]} { set status "exit: $e" }
    dict set out $key [list $buf($ch) $status]
    unset buf($ch)
    incr running -1
    incr finished
    if {$finished % 25 == 0 || $finished == $total} { puts stderr "sweeps: $finished of $total draws done" }
    start_next
    if {$running == 0} { variable all_done 1 }
}

# ---- the record -----------------------------------------------------------------------------------------------

# Volts in mV with sign, 3 decimals.
proc sweeps::mv {v} { format %+.3f [expr {$v * 1e3}] }
# Volts to 4 decimals, seconds in ns to 2; "-" for no value.
proc sweeps::fv {v} { if {$v eq ""} { return - }; format %.4f $v }
proc sweeps::fns {v} { if {$v eq ""} { return - }; format %.2f [expr {$v * 1e9}] }

# The markdown record. info: the run's facts (results.txt's info, png added); sums: dict CORNER -> RANGE -> summary.
proc sweeps::report {info sums} {
    variable window
    variable target
    variable t90_max
    dict with info {}
    set L {}
    set mdirs {}
    dict for {c pf} $model_files { lappend mdirs [file dirname $pf] }
    set wall [format %.1f [expr {$wall_s / 60.0}]]
    set ndraws [expr {$n * [llength $corners] * 2}]
    lappend L "Generated by scripts/sweeps.tcl via `make sweeps`; do not edit. Model runs: [join $mdirs {, }]\
        (model_params.dat of benches/model.tcl); seed $seed; N = $n draws a corner and range; sigma [format %.3f [expr {$sigma_high * 1e3}]] mV\
        high, [format %.3f [expr {$sigma_low * 1e3}]] mV low, the sample standard deviation of thr_high_mv,\
        thr_low_mv over the 30 samples of `signoff sim signoff/timbrel.toml offset --corner tt --samples 30`\
        ($offset_dir/tt_sample_*/run.log)."
    lappend L "" "# Timbrel calibration and start-up over offset draws (model)" ""
    lappend L "Every figure on this page comes from the model: timbrel_gm (the tanh negative-resistance cell) and\
        timbrel_thr (the detector and comparator as a threshold with offset vos) on the bench's tank, with the search\
        logic through d_cosim, at each corner's parameters from the model bench (benches/model.tcl) run named above.\
        None is from the schematic or the extracted layout."
    lappend L "" "Run: `make sweeps` at $commit, $date; $ndraws draws of two ngspice runs each (the start-up run only\
        after a calibration that ran), $j at a time, one thread each, $wall min wall;\
        run folders $runs_dir/CORNER/RANGE/dNNNN (deck, log, result.txt; the waveforms of failed draws are kept)."
    lappend L "" "Method, for each corner and range and each draw k = 1..$n:" ""
    lappend L "- vos_k = z_k sigma_range, with z_k standard normal by Box-Muller over Tcl's rand() seeded with $seed;\
        draw k uses the same z_k at every corner and in both ranges (one die, its offset fully correlated between\
        the ranges, which the offset bench does not measure). vos is the threshold's offset referred to\
        differential amplitude: CMP flips at thr + vos."
    set ts [format %.3g [expr {$tstop_search * 1e6}]]
    lappend L "- Calibration: scripts/modeldeck.tcl's model_search_deck with that vos ($ts us, EN at 20 ns, the kick,\
        the search); code 1 ns before the end; amplitude: mean differential peak over DONE + 100 ns .. DONE + 300 ns\
        (meas::envelope), as the model bench reads it."
    lappend L "- Start-up: model_start_deck at the calibrated code (EN at 20 ns, kick, 400 ns): final amplitude over\
        300-400 ns, t90 from EN at 20 ns to the end of the first cycle at 90 % of it (meas::t90). vos does not\
        enter this deck."
    lappend L "- A failed draw (an ngspice error, no DONE, no oscillation, no t90) is listed with its reason and is\
        in no statistic below; the statistics are over the draws that ran."
    lappend L "" "## Summary" ""
    lappend L "| corner | range | window (V) | draws | failures | amp min / mean / max (V) | outside window |\
        t90 mean / max (ns) | t90 over [format %.0f [expr {$t90_max * 1e9}]] ns |"
    lappend L "|---|---|---|---|---|---|---|---|---|"
    dict for {c byr} $sums {
        dict for {r s} $byr {
            lassign [dict get $window $r] lo hi
            lappend L "| $c | $r | $lo..$hi | [dict get $s n] | [llength [dict get $s failures]] |\
                [fv [dict get $s amp_min]] / [fv [dict get $s amp_mean]] / [fv [dict get $s amp_max]] |\
                [llength [dict get $s outside]] | [fns [dict get $s t90_mean]] / [fns [dict get $s t90_max]] |\
                [llength [dict get $s slow]] |"
        }
    }
    lappend L "" "!\[Calibrated amplitude against the window, model, make sweeps\]([file tail $png])" ""
    lappend L "Calibrated amplitude histograms (2 mV bins) against the window, both ranges, every corner: model,\
        `make sweeps` (this run)."
    dict for {c byr} $sums {
        dict for {r s} $byr {
            set p [dict get $info params $c $r]
            lassign [dict get $window $r] lo hi
            lappend L "" "## $c, $r range" ""
            lappend L "Model parameters ([dict get $model_files $c]): CAP [dict get $p cap],\
                gm0 [format %.4f [expr {[dict get $p gm0] * 1e3}]] mS, gm_lsb [format %.5f [expr {[dict get $p gm_lsb] * 1e3}]] mS,\
                imax0 [format %.4f [expr {[dict get $p imax0] * 1e3}]] mA, imax_lsb [format %.5f [expr {[dict get $p imax_lsb] * 1e3}]] mA,\
                gpar [format %.4f [expr {[dict get $p gpar] * 1e3}]] mS, cpar [format %.4f [expr {[dict get $p cpar] * 1e12}]] pF,\
                thr [format %.5f [dict get $p thr]] V; sigma [format %.3f [expr {[dict get $info sigma_$r] * 1e3}]] mV."
            lappend L "" "Draws [dict get $s n], ran [dict get $s ok], failed [llength [dict get $s failures]];\
                amplitude min / mean / max [fv [dict get $s amp_min]] / [fv [dict get $s amp_mean]] /\
                [fv [dict get $s amp_max]] V (window $lo..$hi V, target [dict get $target $r] V);\
                t90 mean / max [fns [dict get $s t90_mean]] / [fns [dict get $s t90_max]] ns."
            set hc "| code |"; set hr "|---|"; set hn "| draws |"
            foreach {code cnt} [dict get $s codes] { append hc " $code |"; append hr "---|"; append hn " $cnt |" }
            lappend L "" "Calibrated codes:" "" $hc $hr $hn
            lappend L "" "Failures: [expr {[llength [dict get $s failures]] ? {} : {none.}}]"
            foreach x [dict get $s failures] {
                lassign $x k vos reason
                lappend L "- draw $k, vos [mv $vos] mV: [string map [list \n { }] $reason]"
            }
            lappend L "" "Outside the window: [expr {[llength [dict get $s outside]] ? {} : {none.}}]"
            foreach x [dict get $s outside] {
                lassign $x k vos code amp
                lappend L "- draw $k, vos [mv $vos] mV: code $code, [format %.4f $amp] V"
            }
            lappend L "" "t90 over [format %.0f [expr {$t90_max * 1e9}]] ns: [expr {[llength [dict get $s slow]] ? {} : {none.}}]"
            foreach x [dict get $s slow] {
                lassign $x k vos code t90
                lappend L "- draw $k, vos [mv $vos] mV: code $code, [fns $t90] ns"
            }
        }
    }
    return [join $L \n]
}

# The plot: calibrated amplitude histograms against the window, one panel a range, a series a corner.
proc sweeps::plot {amps png workdir} {
    variable window
    variable target
    file mkdir $workdir
    set gp {}
    lappend gp "set terminal pngcairo size 640,400 font ',9'" "set output '$png'" \
        "set multiplot layout 1,2 title 'Calibrated amplitude over offset draws (model, make sweeps); dashed: window, dotted: target'" \
        "set style fill transparent solid 0.45 noborder" "set ylabel 'draws'" "set key top left"
    set colours {tt "#1f77b4" slow "#d62728" fast "#2ca02c"}
    foreach r {high low} {
        lassign [dict get $window $r] lo hi
        set xmin [expr {$lo - 0.02}]; set xmax [expr {$hi + 0.02}]
        set plots {}
        dict for {c byr} $amps {
            set vals [dict get $byr $r]
            foreach v $vals { set xmin [expr {min($xmin, $v - 0.005)}]; set xmax [expr {max($xmax, $v + 0.005)}] }
            set f [file join $workdir hist_${c}_$r.dat]
            set ch [open $f w]
            foreach b [histogram $vals 0.0 0.002] { puts $ch [join $b " "] }
            close $ch
            if {[llength $vals]} { lappend plots "'$f' using 1:2 with boxes lc rgb '[dict get $colours $c]' title '$c'" }
        }
        lappend gp "set title '$r range, window $lo..$hi V'" \
            "set xlabel 'calibrated amplitude (V)'" "set xrange \[$xmin:$xmax\]" "set format x '%.2f'" \
            "set xtics [expr {($hi - $lo) / 4.0}]" "set boxwidth 0.002" "unset arrow" \
            "set arrow from $lo, graph 0 to $lo, graph 1 nohead lc rgb 'black' dt 2" \
            "set arrow from $hi, graph 0 to $hi, graph 1 nohead lc rgb 'black' dt 2" \
            "set arrow from [dict get $target $r], graph 0 to [dict get $target $r], graph 1 nohead lc rgb 'gray50' dt 3"
        if {[llength $plots]} {
            lappend gp "unset label" "set yrange \[0:*\]" "plot [join $plots {, }]"
        } else {
            lappend gp "set label 'no draw ran' at graph 0.5, 0.5 center" "set yrange \[0:1\]" "plot 1/0 notitle"
        }
    }
    lappend gp "unset multiplot"
    set script [file join $workdir sweeps_amp.gp]
    set ch [open $script w]; puts $ch [join $gp \n]; close $ch
    if {[catch {exec gnuplot $script 2>@1} e]} { fail "gnuplot $script: $e" }
    if {![file isfile $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
}

# ---- main -----------------------------------------------------------------------------------------------------

# Options of both modes, defaults filled in; fails on an unknown option or a bad value.
proc sweeps::options {argv} {
    set o [dict create -n 500 -j 3 -seed 2440 -models build/signoff/timbrel.sim.model/spec/model \
        -offset build/signoff/timbrel.sim.offset/spec/offset -corners {tt slow fast} -runs build/sweeps \
        -out doc/sweeps.md -png doc/sweeps_amp.png]
    if {[llength $argv] % 2} { fail "usage: sweeps.tcl \[report\] \[-n N\] \[-j J\] \[-seed S\] \[-models DIR\]\
        \[-offset DIR\] \[-corners LIST\] \[-runs DIR\] \[-out FILE\] \[-png FILE\]" }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { fail "unknown option '$k'" }
        dict set o $k $v
    }
    foreach k {-n -j -seed} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1} { fail "$k '$v' is not a positive integer" }
    }
    set ncores [exec nproc]
    if {[dict get $o -j] > $ncores} { fail "-j [dict get $o -j]: more runs at a time than the machine's $ncores cores" }
    if {![string is list [dict get $o -corners]] || [llength [dict get $o -corners]] == 0} { fail "-corners: no corner" }
    foreach c [dict get $o -corners] { if {$c ni {tt slow fast}} { fail "corner '$c' is not tt, slow or fast" } }
    return $o
}

# Run every draw, J at a time, and write RUNS/results.txt: the run's facts, then a record a draw.
proc sweeps::run_main {argv} {
    variable ranges
    variable n_offset
    global root
    set o [options $argv]
    dict with o {}
    foreach osdi {timbrel_gm timbrel_thr} {
        if {![file readable [file join $root build model $osdi.osdi]]} { fail "build/model/$osdi.osdi is missing: make model" }
    }
    if {![file readable [file join $root build cosim timbrel_cal_cosim.so]]} { fail "build/cosim/timbrel_cal_cosim.so is missing: make cosim" }
    set offs [read_offsets ${-offset} $n_offset]
    set sig [dict create]
    foreach r $ranges { dict set sig $r [expr {[sigma [dict get $offs $r]] / 1000.0}] }
    set params [dict create]
    set pfiles [dict create]
    foreach c ${-corners} {
        set pf [file join ${-models} $c model_params.dat]
        dict set params $c [read_params $pf]
        dict set pfiles $c $pf
    }
    set z [gauss ${-seed} ${-n}]
    set jobs {}
    set script [file normalize [info script]]
    file mkdir ${-runs}
    file delete [file join ${-runs} results.txt]
    # the draws read a copy: a later model bench run empties its folder
    set pcopy [dict create]
    foreach c ${-corners} {
        set d [file join ${-runs} params $c]
        file delete -force $d
        file mkdir $d
        file copy [dict get $pfiles $c] [file join $d model_params.dat]
        dict set pcopy $c [file normalize [file join $d model_params.dat]]
    }
    foreach c ${-corners} {
        foreach r $ranges {
            set base [file join ${-runs} $c $r]
            file delete -force $base
            file mkdir $base
            set s [dict get $sig $r]
            for {set k 1} {$k <= ${-n}} {incr k} {
                set vos [expr {[lindex $z [expr {$k - 1}]] * $s}]
                set rd [file normalize [file join $base [format d%04d $k]]]
                lappend jobs [list $c $r $k $vos] [list [info nameofexecutable] $script draw \
                    [dict get $pcopy $c] $r $k $vos $rd]
            }
        }
    }
    set t0 [clock seconds]
    puts stderr "sweeps: [expr {[llength $jobs] / 2}] draws, ${-j} at a time"
    set res [run_jobs $jobs ${-j}]
    set wall [expr {[clock seconds] - $t0}]
    set dirty [catch {exec git -C $root --no-optional-locks diff --quiet HEAD --}]
    set commit "commit [exec git -C $root rev-parse --short HEAD][expr {$dirty ? { (with uncommitted changes)} : {}}]"
    set info [dict create corners ${-corners} model_files $pfiles params $params seed ${-seed} n ${-n} j ${-j} \
        sigma_high [dict get $sig high] sigma_low [dict get $sig low] offset_dir ${-offset} commit $commit \
        date [clock format [clock seconds] -format %Y-%m-%d] wall_s $wall runs_dir ${-runs} \
        tstop_search $::tstop_search]
    set f [open [file join ${-runs} results.txt] w]
    puts $f "# scripts/sweeps.tcl: the run's facts, then one draw a line (CORNER RANGE {record}); read by its report"
    puts $f [list info $info]
    foreach {key cmd} $jobs {
        lassign $key c r k vos
        lassign [dict get $res $key] text status
        puts $f [list draw $c $r [parse_result $k $vos $text $status]]
    }
    close $f
}

# A results.txt as {info records}, records a dict CORNER -> RANGE -> list of records in draw order. Fails on any
# line it does not read, and unless every corner and range of the run holds draws 1..N once each.
proc sweeps::read_results {path} {
    variable ranges
    set info {}
    set recs [dict create]
    set lineno 0
    foreach line [split [slurp $path] \n] {
        incr lineno
        set where "$path:$lineno"
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {![string is list $t]} { fail "$where: not a Tcl list" }
        if {[lindex $t 0] eq "info" && [llength $t] == 2} {
            if {$info ne ""} { fail "$where: a second info line" }
            set info [lindex $t 1]
            if {![string is list $info] || [llength $info] % 2} { fail "$where: info is not a dict" }
            foreach k {corners model_files params seed n j sigma_high sigma_low offset_dir commit date wall_s runs_dir\
                tstop_search} {
                if {![dict exists $info $k]} { fail "$where: info has no $k" }
            }
            continue
        }
        if {[lindex $t 0] ne "draw" || [llength $t] != 4} { fail "$where: expected `draw CORNER RANGE {record}`" }
        if {$info eq ""} { fail "$where: a draw before the info line" }
        lassign $t - c r rec
        if {$c ni [dict get $info corners] || $r ni $ranges} { fail "$where: corner '$c' or range '$r' is not in the run" }
        if {![string is list $rec] || [llength $rec] % 2 || ![dict exists $rec draw]} { fail "$where: garbled record" }
        if {[dict exists $recs $c $r [dict get $rec draw]]} { fail "$where: draw [dict get $rec draw] again" }
        foreach k {vos state} { if {![dict exists $rec $k]} { fail "$where: the record has no $k" } }
        switch -- [dict get $rec state] {
            ok {
                foreach k {code amp t90 final} {
                    if {![dict exists $rec $k] || ![is_number [dict get $rec $k]]} { fail "$where: no number $k" }
                }
            }
            fail { if {![dict exists $rec reason]} { fail "$where: a failed draw without its reason" } }
            default { fail "$where: state '[dict get $rec state]' is neither ok nor fail" }
        }
        dict set recs $c $r [dict get $rec draw] $rec
    }
    if {$info eq ""} { fail "$path: no info line" }
    set out [dict create]
    foreach c [dict get $info corners] {
        foreach r $ranges {
            if {![dict exists $recs $c $r]} { fail "$path: no draw for $c, $r range" }
            set l {}
            for {set k 1} {$k <= [dict get $info n]} {incr k} {
                if {![dict exists $recs $c $r $k]} { fail "$path: no draw $k for $c, $r range" }
                lappend l [dict get $recs $c $r $k]
            }
            if {[dict size [dict get $recs $c $r]] != [dict get $info n]} { fail "$path: $c, $r range holds draws beyond N" }
            dict set out $c $r $l
        }
    }
    return [list $info $out]
}

# The record and its plot from RUNS/results.txt; returns the number of failed draws, draws outside the window and
# start-ups over the limit.
proc sweeps::report_main {argv} {
    variable ranges
    variable window
    variable t90_max
    set o [options $argv]
    dict with o {}
    lassign [read_results [file join ${-runs} results.txt]] info recs
    set sums [dict create]
    set amps [dict create]
    set bad 0
    foreach c [dict get $info corners] {
        foreach r $ranges {
            lassign [dict get $window $r] lo hi
            set list [dict get $recs $c $r]
            set s [summary $list $lo $hi $t90_max]
            dict set sums $c $r $s
            set a {}
            foreach rec $list { if {[dict get $rec state] eq "ok"} { lappend a [dict get $rec amp] } }
            dict set amps $c $r $a
            foreach k {failures outside slow} { incr bad [llength [dict get $s $k]] }
            puts "sweeps: $c $r: [dict get $s n] draws, [llength [dict get $s failures]] failed,\
                amp [fv [dict get $s amp_min]]/[fv [dict get $s amp_mean]]/[fv [dict get $s amp_max]] V,\
                [llength [dict get $s outside]] outside, t90 max [fns [dict get $s t90_max]] ns,\
                [llength [dict get $s slow]] over"
        }
    }
    dict set info png ${-png}
    set f [open ${-out} w]; puts $f [report $info $sums]; close $f
    plot $amps [file normalize ${-png}] [file join ${-runs} plot]
    if {[file size ${-png}] > 60000} { fail "${-png} is [file size ${-png}] bytes, over 60 kB" }
    puts "sweeps: wrote ${-out} and ${-png}"
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode eq "draw"} { sweeps::draw_main [lrange $argv 1 end] }
    if {$mode eq "report"} {
        set rc [catch {sweeps::report_main [lrange $argv 1 end]} n]
    } else {
        set rc [catch {sweeps::run_main $argv; sweeps::report_main $argv} n]
    }
    if {$rc} { puts stderr $n; exit 1 }
    # recorded either way; a failed draw, or one outside the window or over the start-up limit, fails the target
    exit [expr {$n > 0}]
}
