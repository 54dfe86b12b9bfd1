# Procedures shared by the command benches (benches/cal.tcl, benches/core.tcl): environment, deck runs and their
# logs. A bench sets bench_name (for its messages) and dir (its run folder) before it calls them.

# A bench that fails ends the runs it started in the background (run_start) before it exits.
set bench_running {}
proc die {msg} {
    puts stderr "$::bench_name: $msg"
    foreach p $::bench_running { catch {exec kill $p} }
    exit 1
}
proc env_or_die {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { die "$name is not set: run this bench through signoff" }
    return $::env($name)
}
# The run's folder, models and cells, and the corner's supplies from signoff's environment, as globals.
proc signoff_env {} {
    foreach {var name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST vdd SIGNOFF_VDD vddd SIGNOFF_VDDD
            vref SIGNOFF_VREF} {
        set ::$var [env_or_die $name]
    }
}
proc slurp {path} {
    if {[catch {open $path} f]} { die "$path: $f" }
    set t [read $f]; close $f; return $t
}

# A static logic level on a pin through 500 ohm, as the pad driver gives it.
proc static_pin {name level} {
    return "V$name ${name}_s 0 [expr {$level ? {{vddd}} : 0}]\nR$name ${name}_s $name 500"
}
proc static_code {code} {
    set out {}
    for {set b 0} {$b < 5} {incr b} { lappend out [static_pin CODE$b [expr {($code >> $b) & 1}]] }
    return [join $out \n]
}
proc static_cap {cap} {
    set out {}
    for {set b 0} {$b < 3} {incr b} { lappend out [static_pin CAP$b [expr {($cap >> $b) & 1}]] }
    return [join $out \n]
}

# The first error line of an ngspice log, or "" if it has none. A transient paused by a breakpoint of the deck's own
# (a search between stop and resume) is no error: right after "N : condition met: stop when ...", ngspice reports the
# pause as "doAnalyses: pause requested", or with the text of the last message an operating point left pending (its
# gmin stepping's "Too many iterations without convergence"; ngspice 45 prints a pending message in place of the
# pause's own). Those two lines are passed over there, and only there.
proc ngspice_error {text} {
    set prev ""
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set stopped [regexp {^\s*\d+\s*:\s*condition met: stop\y} $prev]
        set prev $line
        if {$stopped && [string trim $line] in {{doAnalyses: pause requested}
                {doAnalyses: Too many iterations without convergence}}} continue
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|simulation\(s\) aborted|interrupted due to error|Timestep too small|doAnalyses: |no such vector|no such command|Undefined parameter|Unable to open|Unable to find definition|Too (few|many) parameters|failed!|failed to load|is not a valid} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# 1 if a log's first error is a collapse of the transient's step control ("Timestep too small"): the run may be
# repeated at a tighter tolerance (what follows in the log, the aborted analysis and its measures, comes of it).
# A log whose first error is anything else (a missing model, a parse error, a vector) gives 0, a clean log 0.
proc step_collapsed {text} {
    return [regexp {Timestep too small} [ngspice_error $text]]
}

# Write a deck to the bench's folder as NAME.sp and start ngspice on it in the background: standard output to
# NAME.log, standard error to NAME.err (kept apart, so that a note on one stream cannot split a line echoed on the
# other). Returns the pipe's channel (opened for writing: the output goes to the files; closing it waits for the run).
proc ngspice_launch {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set f [open $deck w]; puts $f "$text\n.end"; close $f
    set ch [open |[list ngspice -b $deck > [file join $dir $name.log] 2> [file join $dir $name.err]] w]
    lappend ::bench_running {*}[pid $ch]
    return $ch
}
# Wait for a run that ngspice_launch started; returns its log, then the error stream's text. ngspice's exit code is
# not reliable: the log decides.
proc ngspice_collect {name ch} {
    global dir
    set pids [pid $ch]
    catch {close $ch}
    set ::bench_running [lmap p $::bench_running { expr {$p in $pids ? [continue] : $p} }]
    return "[slurp [file join $dir $name.log]]\n[slurp [file join $dir $name.err]]"
}

# Run ngspice once on a deck written to the bench's folder and wait for it; returns the log, then the error stream.
proc run_once {name text} {
    return [ngspice_collect $name [ngspice_launch $name $text]]
}

# Run ngspice on a deck in the bench's folder; fail on any error line of its log. A deck at reltol 1e-3 whose step
# control collapses ("Timestep too small") runs once more at 1e-4, the kit benches' own tolerance: a tighter run of
# the same circuit, at about 2.5 x the time (the cal benches' mismatch samples collapsed at a clock edge at 1e-3,
# doc/failures.md). The first log is kept as NAME.reltol1e-3.log, and the bench says so on stderr; signoff counts a
# run that printed that line as failed, so the repeat gives figures, not a signed-off run. The collapse's cause is
# open.
proc run_deck {name text} {
    return [run_finish [run_start $name $text]]
}

# The same in two halves, so that a bench can run independent decks at once (one ngspice thread each): run_start
# writes the deck and starts ngspice in the background, and returns a handle; run_finish waits for that run, checks
# its log as run_deck does, and returns the log.
proc run_start {name text} {
    return [list $name $text [ngspice_launch $name $text] [clock milliseconds]]
}
proc run_finish {handle} {
    global dir
    lassign $handle name text ch t0
    set out [ngspice_collect $name $ch]
    set log [file join $dir $name.log]
    set loose ".options reltol=1e-3"
    if {[step_collapsed $out] && [string first $loose $text] >= 0} {
        file rename -force $log [file join $dir $name.reltol1e-3.log]
        file rename -force [file join $dir $name.err] [file join $dir $name.reltol1e-3.err]
        puts stderr "$::bench_name: $name: [ngspice_error $out] at reltol 1e-3; run again at reltol 1e-4"
        set text [string map [list $loose ".options reltol=1e-4"] $text]
        set out [run_once $name $text]
    }
    set e [ngspice_error $out]
    if {$e ne ""} { die "$name: ngspice: $e (see $log)" }
    puts stderr "$::bench_name: $name took [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    return $out
}

# Values that a deck echoed as "tag value ..." lines, tag first: a dict tag -> rest of line. Fails if one is absent.
proc echoed {log tags} {
    set out [dict create]
    foreach line [split $log \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] >= 2 && [lindex $w 0] in $tags} { dict set out [lindex $w 0] [lrange $w 1 end] }
    }
    foreach t $tags {
        if {![dict exists $out $t]} { die "the log has no '$t' line" }
        foreach v [dict get $out $t] { if {![string is double -strict $v]} { die "'$t' reads '$v', not a number" } }
    }
    return $out
}

proc wrdata_cmds {file vectors} {
    global dir
    return "set wr_singlescale\nset wr_vecnames\noption numdgt=7\nwrdata [file join $dir $file] $vectors"
}
