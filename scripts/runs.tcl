# Reading signoff's bench runs for the records kept outside CI (crossings, mc).

# The figures "name = number" of one run's log, a line each, as a dict; other lines are not figures.
proc figures_of {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> k v] && [string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}

# One run of BENCH at CORNER from signoff's output and its own log: {ok FIGURES ROWS} or {error REASON {}}; failed
# when its summary line reports a failure or is missing, or its log holds no figure. ROWS: signoff's rows at CORNER.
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
