# The search logic through the kit's stock OpenROAD flow; prints violations, setup and hold slack.

namespace eval flowrun {
    variable platform ihp-sg13g2
    variable design timbrel_cal
    variable corners {slow fast}
}

# Read a whole file, or stop naming it.
proc flowrun::slurp {path} {
    if {![file readable $path]} {
        error "report missing: $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# One numeric metric from the flow's JSON text; a key written twice (before and after a repair) reads the last one.
proc flowrun::metric {text key} {
    set hits [regexp -all -inline "\"[string map {: \\:} $key]\"\\s*:\\s*(\[^,\}\\s\]+)" $text]
    if {[llength $hits] == 0} {
        error "metric $key: not found"
    }
    set value [lindex $hits end]
    if {![string is double -strict $value]} {
        error "metric $key: not a number: $value"
    }
    return $value
}

# The worst setup and hold slack over the corners from flow/slack.tcl's report; each corner exactly once.
proc flowrun::parse_corner_slack {text corners} {
    set setup {}
    set hold {}
    foreach corner $corners {
        set re "^corner $corner setup_slack_ns (\\S+) hold_slack_ns (\\S+)\$"
        set n [regexp -all -line $re $text]
        if {$n != 1} {
            error "corner slack: corner $corner found $n times"
        }
        regexp -line $re $text -> s h
        foreach {name v} [list setup $s hold $h] {
            if {![string is double -strict $v] || abs($v) > 1e6} {
                error "corner slack: corner $corner $name slack not a finite number: $v"
            }
        }
        lappend setup $s
        lappend hold $h
    }
    if {[regexp -all -line {^corner } $text] != [llength $corners]} {
        error "corner slack: expected [llength $corners] corner lines"
    }
    return [dict create setup [tcl::mathfunc::min {*}$setup] hold [tcl::mathfunc::min {*}$hold]]
}

# Violations: route DRC errors, antenna-violating nets, and max slew, cap and fanout at the final report.
proc flowrun::count_violations {route_json final_json} {
    set n [metric $route_json detailedroute__route__drc_errors]
    incr n [metric $route_json detailedroute__antenna__violating__nets]
    foreach key {max_slew max_cap max_fanout} {
        incr n [metric $final_json finish__timing__drv__$key]
    }
    return $n
}

# Stop when a tool is not on PATH.
proc flowrun::need {tool} {
    if {[auto_execok $tool] eq ""} {
        error "$tool not found on PATH"
    }
}

# Run the flow from a clean folder ($SIGNOFF_DIR, else build/flow) and print its figures.
proc flowrun::main {root} {
    variable platform
    variable design
    variable corners
    foreach tool {make yosys openroad klayout} {
        need $tool
    }
    foreach var {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($var)] || ![file isdirectory $::env($var)]} {
            error "$var is not set to a folder"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build flow]
    }
    foreach sub {results logs reports objects} {
        file delete -force [file join $dir $sub]
    }
    file mkdir $dir
    set log [file join $dir flow.log]
    set t0 [clock seconds]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                    WORK_HOME=$dir TIMBREL_ROOT=$root >& $log} msg]} {
        error "flow failed ($msg); log $log:\n[string range [slurp $log] end-3000 end]"
    }
    set wall [expr {[clock seconds] - $t0}]
    set logs [file join $dir logs $platform $design base]
    set reports [file join $dir reports $platform $design base]
    set violations [count_violations [slurp [file join $logs 5_2_route.json]] \
                        [slurp [file join $logs 6_report.json]]]
    set slack [parse_corner_slack [slurp [file join $reports 6_corner_slack.rpt]] $corners]
    puts "flow: wall time $wall s, reports in $reports"
    foreach line [split [string trim [slurp [file join $reports 6_corner_slack.rpt]]] \n] {
        puts "flow: $line"
    }
    puts "violations = $violations"
    puts "setup_slack_ns = [dict get $slack setup]"
    puts "hold_slack_ns = [dict get $slack hold]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {flowrun::main $root} msg]} {
        puts stderr "flow/run.tcl: $msg"
        exit 1
    }
}
