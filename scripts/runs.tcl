# Reading signoff's bench runs for the records kept outside CI (scripts/crossings.tcl, scripts/mc.tcl).
# Tests: tests/runs.test.

# Figures "name = value" that a bench printed in one run's log (one per line, a number after " = "); lines of any
# other form (ngspice's own measure lines, comments) are not figures. A dict name -> value.
proc figures_of {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> k v] && [string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}

# One run of BENCH at CORNER from signoff's output (text) and the run's own log (log, "" when there is none):
# {ok FIGURES ROWS} or {error REASON {}}. The run failed when signoff's summary line for it reports a failure
# (a command's exit, an ngspice error), when it has no summary line, or when its log holds no figure. ROWS are
# signoff's row lines that name this corner.
proc parse_run {text log bench corner} {
    set found 0
    set rows {}
    foreach line [split $text \n] {
        if {[string match "$bench $corner: *" $line]} {
            set found 1
            set body [string range $line [string length "$bench $corner: "] end]
            if {[regexp {exited with|ngspice:|^error|timed out} $body] || ![string match "*=*" $body]} {
                return [list error [string range $body 0 300] {}]
            }
        } elseif {[regexp {^row \S+, } $line] && [regexp "\\mat [string map {. \\.} $corner](\\M|,|$)" $line]} {
            lappend rows [string trim $line]
        }
    }
    if {!$found} { return [list error "no summary line for $bench at $corner" {}] }
    set figs [figures_of $log]
    if {[dict size $figs] == 0} { return [list error "the run's log holds no figure" {}] }
    return [list ok $figs $rows]
}
