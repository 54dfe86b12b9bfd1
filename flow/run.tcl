# Timbrel search logic (rtl/timbrel_cal.sv) through the kit's stock OpenROAD flow ($FLOW_HOME, ihp-sg13g2):
# synthesis, floorplan, placement, clock tree, routing, fill and the final report, at 10 MHz with slow (1.08 V,
# 125 C) and fast (1.32 V, -40 C) corners and a 5 % derate (flow/config.mk, flow/constraint.sdc). Then prints
#   violations = N        detailed-route DRC errors + antenna-violating nets + max slew, cap and fanout
#                         violations at the final report
#   setup_slack_ns = X    worst setup slack, worst of the slow and fast corners (final, extracted parasitics)
#   hold_slack_ns = Y     worst hold slack, likewise
# Runs in $SIGNOFF_DIR if set, else build/flow, from a clean folder. Exits non-zero when a tool is missing, the
# flow fails, or a report can't be read.
# Usage: tclsh flow/run.tcl        Tests of the report parsing: tclsh flow/run.test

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

# One numeric metric from the flow's flat JSON metrics text; errors when absent or not a number. A key that the
# flow wrote twice (a step that reports before and after a repair) reads as JSON does: the last one.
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

# Parse the corner-slack report written by flow/slack.tcl; returns a dict {setup X hold Y}, each the worst
# (smallest) over the corners. Every expected corner must appear exactly once with finite numbers.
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

# Violations from the route and final metrics: DRC errors after the last route iteration, antenna-violating
# nets, and max slew, cap and fanout violations at the final report.
proc flowrun::count_violations {route_json final_json} {
    set n [metric $route_json detailedroute__route__drc_errors]
    incr n [metric $route_json detailedroute__antenna__violating__nets]
    foreach key {max_slew max_cap max_fanout} {
        incr n [metric $final_json finish__timing__drv__$key]
    }
    return $n
}

proc flowrun::need {tool} {
    if {[auto_execok $tool] eq ""} {
        error "$tool not found on PATH"
    }
}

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
