# Logic bench of Timbrel's calibration search: compiles and runs, in Icarus, the self-checking bench
# (tb_timbrel_cal.sv, with the model's amplitude against code from TABLE) and the reset test (tb_reset.sv) on
# rtl/timbrel_cal.sv, then prints
#   failures = N          failed checks of both benches (the bench's, plus the reset test's value checks)
#   unknown_outputs = N   output bits found x or z after reset (reset test)
# Works in $SIGNOFF_DIR if set, else build/logic. Exits non-zero when a tool or the table is missing, a compile or
# a run fails (the bench stops on a garbled table), or a log can't be parsed (no summary, a garbled or
# contradictory one, too few checks, a model case or a power-up case missing).
# Usage: tclsh tests/logic/run.tcl ?TABLE?   TABLE: default tests/cases/logic/model_amp.txt (make model-table)
# Tests: tclsh tests/logic/run.test

namespace eval logicrun {
    # Fewest checks each bench makes when it runs all its cases (1582 and 114 as written; 1277 for a search that
    # reads CMP a cycle early): a log with fewer is a bench that stopped early or lost its cases.
    variable min_bench_checks 1000
    variable min_reset_checks 50
    # The bench's model cases, one `MODEL CORNER RANGE ...` line each, and the same cases as power-ups with EN high,
    # one `POWERUP CORNER RANGE ...` line each.
    variable model_cases {{tt high} {tt low} {slow high} {slow low} {fast high} {fast low}}
    variable default_table [file join tests cases logic model_amp.txt]
}

# Parse the self-checking bench's log; returns a dict {failures N checks M}.
proc logicrun::parse_bench {text} {
    variable min_bench_checks
    set n_pass [regexp -all -line {^BENCH PASS checks=(\d+)$} $text]
    set n_fail [regexp -all -line {^BENCH FAIL failures=(\d+) checks=(\d+)$} $text]
    set n_any [regexp -all -line {^BENCH } $text]
    if {$n_pass + $n_fail != 1 || $n_any != 1} {
        error "bench log: expected one summary line `BENCH PASS checks=N` or `BENCH FAIL failures=N checks=M`,\
               found $n_any BENCH lines ($n_pass PASS, $n_fail FAIL well-formed)"
    }
    set n_fail_lines [regexp -all -line {^FAIL t=} $text]
    if {$n_pass} {
        regexp -line {^BENCH PASS checks=(\d+)$} $text -> checks
        set failures 0
        if {$n_fail_lines > 0} {
            error "bench log: says PASS but holds $n_fail_lines FAIL lines"
        }
    } else {
        regexp -line {^BENCH FAIL failures=(\d+) checks=(\d+)$} $text -> failures checks
        if {$failures == 0 || $n_fail_lines == 0} {
            error "bench log: says FAIL with failures=$failures and $n_fail_lines FAIL lines"
        }
    }
    if {$checks < $min_bench_checks} {
        error "bench log: only $checks checks ran (at least $min_bench_checks expected)"
    }
    parse_model $text [expr {$n_pass == 1}] MODEL
    parse_model $text [expr {$n_pass == 1}] POWERUP
    return [dict create failures $failures checks $checks]
}

# Check the bench log's model cases of one kind (tag MODEL or POWERUP): each corner and range once, well-formed; a
# PASS with an amplitude outside its window is a contradiction. Returns the cases as {CORNER RANGE CODE ...}.
proc logicrun::parse_model {text passed {tag MODEL}} {
    variable model_cases
    set what [dict get {MODEL model POWERUP power-up} $tag]
    set re "^$tag "
    append re {(\S+) (\S+) code=(\d+) amplitude_v=(-?[0-9.]+) threshold_v=([0-9.]+) window_v=([0-9.]+)\.\.([0-9.]+)$}
    set n_any [regexp -all -line "^$tag " $text]
    set seen [dict create]
    set out {}
    foreach {line corner range code amp thr lo hi} [regexp -all -inline -line $re $text] {
        set key [list $corner $range]
        if {$key ni $model_cases} {
            error "bench log: $what case `$corner $range` is not one of [join $model_cases {, }]"
        }
        if {[dict exists $seen $key]} {
            error "bench log: $what case `$corner $range` twice"
        }
        foreach v [list $amp $thr $lo $hi] {
            if {![string is double -strict $v]} { error "bench log: `$line`: '$v' is not a number" }
        }
        dict set seen $key 1
        if {$passed && ($amp < $lo || $amp > $hi)} {
            error "bench log: says PASS but $what case `$corner $range` ends at $amp V, outside $lo..$hi V"
        }
        lappend out $corner $range $code
    }
    if {$n_any != [dict size $seen] || [dict size $seen] != [llength $model_cases]} {
        error "bench log: expected one well-formed $tag line for each of [join $model_cases {, }],\
               found $n_any $tag lines ([dict size $seen] well-formed)"
    }
    return $out
}

# Parse the reset test's log; returns a dict {unknown_outputs N failures F checks M}.
proc logicrun::parse_reset {text} {
    variable min_reset_checks
    set n_verdict [regexp -all -line {^RESET (PASS|FAIL)$} $text]
    set n_summary [regexp -all -line {^RESET unknown_outputs=(\d+) failures=(\d+) checks=(\d+)$} $text]
    set n_any [regexp -all -line {^RESET } $text]
    if {$n_verdict != 1 || $n_summary != 1 || $n_any != 2} {
        error "reset log: expected `RESET PASS|FAIL` and `RESET unknown_outputs=N failures=F checks=M` once each,\
               found $n_any RESET lines ($n_verdict verdicts, $n_summary summaries well-formed)"
    }
    regexp -line {^RESET (PASS|FAIL)$} $text -> verdict
    regexp -line {^RESET unknown_outputs=(\d+) failures=(\d+) checks=(\d+)$} $text -> unknown failures checks
    set clean [expr {$unknown == 0 && $failures == 0}]
    if {($verdict eq "PASS") != $clean} {
        error "reset log: verdict $verdict contradicts unknown_outputs=$unknown failures=$failures"
    }
    if {!$clean && [regexp -all -line {^FAIL t=} $text] == 0} {
        error "reset log: counts failures but holds no FAIL line"
    }
    if {$checks < $min_reset_checks} {
        error "reset log: only $checks checks ran (at least $min_reset_checks expected)"
    }
    return [dict create unknown_outputs $unknown failures $failures checks $checks]
}

# Find a tool on PATH or stop.
proc logicrun::need {tool} {
    set path [auto_execok $tool]
    if {$path eq ""} {
        error "$tool not found on PATH"
    }
    return [lindex $path 0]
}

# Run a command with its output to log; error (with the log's tail) on a non-zero exit.
proc logicrun::run_to_log {log args} {
    if {[catch {exec {*}$args >& $log} msg]} {
        set fh [open $log r]
        set text [read $fh]
        close $fh
        error "[lindex $args 0] failed ($msg); log $log:\n[string range $text end-2000 end]"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    return $text
}

# Compile one bench with the RTL; returns the image's path.
proc logicrun::compile {dir root name} {
    set iverilog [need iverilog]
    set image [file join $dir $name.vvp]
    file delete $image
    run_to_log [file join $dir $name.compile.log] $iverilog -g2012 -o $image \
        [file join $root tests logic $name.sv] [file join $root rtl timbrel_cal.sv]
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# Run a compiled bench with its plusargs, its log to LOG; returns the log text.
proc logicrun::simulate {image log args} {
    set vvp [need vvp]
    return [run_to_log $log $vvp -n $image {*}$args]
}

# Compile and run one bench on the RTL; returns its log text.
proc logicrun::run_bench {dir root name args} {
    set image [compile $dir $root $name]
    return [simulate $image [file join $dir $name.log] {*}$args]
}

proc logicrun::main {root argv} {
    variable default_table
    if {[llength $argv] > 1} {
        error "usage: tclsh tests/logic/run.tcl ?TABLE?"
    }
    set table [expr {[llength $argv] ? [lindex $argv 0] : [file join $root $default_table]}]
    if {![file isfile $table]} {
        error "no model table $table (make model-table writes it from the model bench's runs)"
    }
    set table [file normalize $table]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir
    set bench [parse_bench [run_bench $dir $root tb_timbrel_cal +model_table=$table]]
    set reset [parse_reset [run_bench $dir $root tb_reset]]
    puts "bench: model table $table"
    foreach {label log} [list bench tb_timbrel_cal reset tb_reset] {
        set fh [open [file join $dir $log.log] r]
        foreach line [split [read $fh] \n] {
            if {[regexp {^(FAIL |BENCH |RESET |MODEL |POWERUP )} $line]} {
                puts "$label: $line"
            }
        }
        close $fh
    }
    puts "failures = [expr {[dict get $bench failures] + [dict get $reset failures]}]"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {[catch {logicrun::main $root $::argv} msg]} {
        puts stderr "tests/logic/run.tcl: $msg"
        exit 1
    }
}
