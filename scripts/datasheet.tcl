# The datasheet (doc/datasheet.md) and its plots from one sign-off run's folders.
# Usage: tclsh scripts/datasheet.tcl FOLDER RUN [OUTDIR]      (make datasheet; OUTDIR defaults to doc)
# Tests: tests/datasheet.test.
#
# FOLDER is signoff's output folder of signoff/timbrel.toml (build/signoff/timbrel); RUN names the run in every table
# and plot. Read from FOLDER/spec: values.csv (row,where,value,unit,netlist: the figures signoff judged against a row),
# cal_high, cal_low and model at tt, slow and fast (command.log, `name = value` lines; cells.spice, runB.sp), tailref
# at each corner and offset's tt_sample_N (run.log). Read from the project: signoff/timbrel.limits.toml (limits),
# spice/timbrel.spice (ports), rtl/timbrel_cal.sv (the search's timing), doc/layout.md (the core's bounding box).
# A figure judged by a row is taken from values.csv, every other from its bench's log. A missing file or figure, or a
# line that does not parse, stops the script with the file and line; OUTDIR is then left as it was.

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow fast}
    variable ranges {high low}
    variable f0_ghz 2.44
    variable clk_mhz 10.0        ;# the specification's calibration clock
    variable sync_flops 2        ;# EN's release passes two flops (rtl/timbrel_cal.sv)
    variable png_max 60000       ;# bytes: a committed plot stays small
    variable windows {high {0.72 0.88} low {0.44 0.56}}
    # Display characters
    variable minus \u2212
    variable dash \u2013
    variable le \u2264
    variable ge \u2265
    variable mu \u00b5
}

# ---- reading ---------------------------------------------------------------------------------------------------

# Fail with the file and line (or what is missing).
proc datasheet::fail {where msg} { return -code error -errorcode {DATASHEET} "$where: $msg" }

# A decimal number as a bench prints it (no hex, nan, inf or unit).
proc datasheet::is_number {w} {
    regexp {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $w
}

# A whole file, or fail naming it.
proc datasheet::slurp {path} {
    if {![file isfile $path]} { fail $path "missing" }
    if {[catch {open $path} f]} { fail $path $f }
    fconfigure $f -encoding utf-8
    set t [read $f]
    close $f
    return $t
}

# A command bench's log: every line blank, a comment (#), a bench's message (NAME.tcl: ...) or `name = number`.
# Returns a dict name -> {value line}; a figure printed twice fails.
proc datasheet::read_command_log {path} {
    set figs [dict create]
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#" || [regexp {^[A-Za-z0-9_.-]+\.tcl: } $line]} {
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*) = (\S+)$} $line -> k v]} { fail $path:$n "garbled line '$line'" }
        if {![is_number $v]} { fail $path:$n "$k reads '$v', not a number" }
        if {[dict exists $figs $k]} { fail $path:$n "$k printed again (first at line [lindex [dict get $figs $k] 1])" }
        dict set figs $k [list $v $n]
    }
    return $figs
}

# The figures NAMES of a deck's ngspice log: the one line `name = number` each; a line that starts with a name and
# `=` but is not that is garbled. Returns a dict name -> {value line}.
proc datasheet::read_deck_log {path names} {
    set figs [dict create]
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)\s*=} $line -> k] || $k ni $names} { continue }
        if {![regexp {^[A-Za-z0-9_]+ = (\S+)$} $line -> v] || ![is_number $v]} { fail $path:$n "garbled line '$line'" }
        if {[dict exists $figs $k]} { fail $path:$n "$k printed again (first at line [lindex [dict get $figs $k] 1])" }
        dict set figs $k [list $v $n]
    }
    foreach k $names { if {![dict exists $figs $k]} { fail $path "no figure $k" } }
    return $figs
}

# One figure of a log read above, or fail naming the log.
proc datasheet::fig {figs name path} {
    if {![dict exists $figs $name]} { fail $path "no figure $name" }
    return [lindex [dict get $figs $name] 0]
}

# One line of CSV into its fields (double quotes around a field that holds a comma; "" inside is a quote).
proc datasheet::csv_split {line where} {
    set fields {}
    set cur ""
    set quoted 0
    set i 0
    set n [string length $line]
    while {$i < $n} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} { append cur "\""; incr i } else { set quoted 0 }
            } else {
                append cur $c
            }
        } elseif {$c eq "\""} {
            if {$cur ne ""} { fail $where "a quote inside an unquoted field" }
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $cur
            set cur ""
        } else {
            append cur $c
        }
        incr i
    }
    if {$quoted} { fail $where "an unclosed quote" }
    lappend fields $cur
    return $fields
}

# signoff's values.csv: a dict {row where} -> {value unit line}.
proc datasheet::read_values {path} {
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
        fail $path:1 "header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set d [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set line [string trimright $line \r]
        set f [csv_split $line $path:$n]
        if {[llength $f] != 5} { fail $path:$n "garbled line '$line' ([llength $f] fields, not 5)" }
        lassign $f row where value unit netlist
        if {![regexp {^[a-z][a-z0-9_]*$} $row] || $where eq ""} { fail $path:$n "garbled line '$line'" }
        if {![is_number $value]} { fail $path:$n "$row at $where reads '$value', not a number" }
        if {[dict exists $d [list $row $where]]} { fail $path:$n "$row at $where again" }
        dict set d [list $row $where] [list $value $unit $n]
    }
    return $d
}

# A figure of BENCH's command log at corner C (LOGS: bench -> corner -> {figures path}).
proc datasheet::logfig {logs bench c name} {
    lassign [dict get $logs $bench $c] figs p
    return [fig $figs $name $p]
}

# The value signoff judged for ROW at WHERE, or fail.
proc datasheet::row_value {values row where path} {
    if {![dict exists $values [list $row $where]]} { fail $path "no row $row at $where" }
    return [lindex [dict get $values [list $row $where]] 0]
}

# The limits file's [[spec]] and [[corner]] tables: {specs {NAME dict ...} corners {NAME dict ...}}. Values: a quoted
# string, a number, true or false, or (arrays, inline tables) the text as written; a trailing comment is dropped.
proc datasheet::read_limits {path} {
    set tables [dict create spec {} corner {}]
    set cur {}
    set kind ""
    set n 0
    foreach line [concat [split [slurp $path] \n] {{[[end]]}}] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $t -> k]} {
            if {$kind in {spec corner}} {
                if {![dict exists $cur name]} { fail $path:$start "a \[\[$kind\]\] table without a name" }
                dict set tables $kind [dict get $cur name] $cur
            }
            set kind $k
            set start $n
            set cur [dict create]
            continue
        }
        if {[regexp {^([a-z_]+)\s*=\s*"([^"]*)"\s*(#.*)?$} $t -> k v]} {
        } elseif {[regexp {^([a-z_]+)\s*=\s*([^#]*[^#\s])\s*(#.*)?$} $t -> k v]} {
            if {![is_number $v] && $v ni {true false} && ![regexp {^[\[\{].*[\]\}]$} $v]} {
                fail $path:$n "garbled value '$v'"
            }
        } else {
            fail $path:$n "garbled line '$line'"
        }
        dict set cur $k $v
    }
    return [dict create specs [dict get $tables spec] corners [dict get $tables corner]]
}

# Quoted strings of a TOML array as written, e.g. ["tt"] -> tt.
proc datasheet::toml_strings {text} {
    set out {}
    foreach {- s} [regexp -all -inline {"([^"]*)"} $text] { lappend out $s }
    return $out
}

# The cells.spice of a run: whether it says that the core is the project's extraction of its layout.
proc datasheet::core_extracted {dir} {
    set path [file join $dir cells.spice]
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        if {[string index $line 0] ne "*"} { break }
        if {[regexp {^\* core, extracted} $line]} { return 1 }
    }
    return 0
}

# EN's rise (ns) in a run's deck: its `.param ... ten=VALUE` line, VALUE in seconds with an n or p suffix or none.
proc datasheet::en_time_ns {path} {
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        if {[regexp {^\.param\s.*\mten=(\S+)} $line -> v]} {
            if {[regexp {^([0-9.eE+-]+)n$} $v -> x] && [is_number $x]} { return [expr {double($x)}] }
            if {[regexp {^([0-9.eE+-]+)p$} $v -> x] && [is_number $x]} { return [expr {$x / 1e3}] }
            if {[is_number $v]} { return [expr {$v * 1e9}] }
            fail $path:$n "EN's time ten reads '$v'"
        }
    }
    fail $path "no .param line with ten= (EN's rise)"
}

# The analog top's ports in order, with the header comment that describes each group:
# a list of {names description line}; every port in exactly one group.
proc datasheet::read_ports {path} {
    set lines [split [slurp $path] \n]
    set groups {}
    set described [dict create]
    set ports {}
    set n 0
    set in_subckt 0
    foreach line $lines {
        incr n
        if {$in_subckt} {
            if {[regexp {^\+\s*(.*)$} $line -> rest]} { lappend ports {*}$rest; continue }
            break
        }
        if {[regexp {^\.subckt\s+timbrel\s+(.*)$} $line -> rest]} {
            set ports $rest
            set in_subckt 1
            continue
        }
        if {$n == 1} { continue }    ;# the file's title
        if {[string index $line 0] ne "*"} {
            if {[string trim $line] eq ""} { continue }
            fail $path:$n "no .subckt timbrel before '$line'"
        }
        if {![regexp {^\*\s+(\S+(?: \S+)*)\s{2,}(\S.*)$} $line -> names desc]} {
            fail $path:$n "garbled port comment '$line' (names, two spaces, description)"
        }
        set expanded {}
        foreach w [split $names " "] {
            if {[regexp {^([A-Z]+)([0-9]+)\.\.([0-9]+)$} $w -> base a b]} {
                if {$a > $b} { fail $path:$n "range $w runs down" }
                for {set i $a} {$i <= $b} {incr i} { lappend expanded $base$i }
            } elseif {[regexp {^[A-Z][A-Z0-9_]*$} $w]} {
                lappend expanded $w
            } else {
                fail $path:$n "port name '$w' in '$line'"
            }
        }
        foreach p $expanded {
            if {[dict exists $described $p]} { fail $path:$n "$p described twice" }
            dict set described $p $n
        }
        lappend groups [list $expanded [string trim $desc] $n]
    }
    if {![llength $ports]} { fail $path "no .subckt timbrel" }
    foreach p $ports {
        if {![dict exists $described $p]} { fail $path "port $p has no line in the header comment" }
    }
    foreach p [dict keys $described] {
        if {$p ni $ports} { fail $path:[dict get $described $p] "$p is described but no port of timbrel" }
    }
    return [list $ports $groups]
}

# Direction of each port of the analog top, seen from it (the benches add the logic, tank and sources).
proc datasheet::direction {port path} {
    switch -regexp -- $port {
        {^(VDD|VSS|VDDD)$}              { return supply }
        {^VDDDL$}                       { return "out (the logic's rail)" }
        {^VREF$}                        { return in }
        {^(LP|LN)$}                     { return "analog (tank)" }
        {^(EN|RANGE|CLK|CAP[0-9])$}     { return in }
        {^CODE[0-9]$}                   { return "in (from the logic)" }
        {^(CMP|ENL|RANGEL|CLKL|CAPL[0-9]|POR_N)$} { return "out (to the logic)" }
    }
    fail $path "port $port: no direction known to scripts/datasheet.tcl"
}

# The drawn core's bounding box as doc/layout.md states it: {w_um h_um area_um2 line commit}.
proc datasheet::read_area {path} {
    set text [slurp $path]
    set flat [string map {\n " "} $text]
    set re {The drawn core, ([0-9.]+) x ([0-9.]+) um \(([0-9][0-9 ]*) um(?:\u00b2|2)\)}
    if {![regexp -indices $re $flat at] || ![regexp $re $flat -> w h area]} {
        fail $path "no 'The drawn core, W x H um (A um\u00b2)' caption"
    }
    set line [expr {[regexp -all \n [string range $text 0 [lindex $at 0]]] + 1}]
    if {![is_number $w] || ![is_number $h]} { fail $path:$line "bounding box '$w x $h'" }
    set a [string map {" " ""} $area]
    if {abs($w * $h - $a) > 1.0} { fail $path:$line "$w x $h um is [format %.0f [expr {$w * $h}]] um\u00b2, not $area" }
    # the commit, where the caption's paragraph names one
    set end [string first \n\n $text [lindex $at 0]]
    if {$end < 0} { set end [string length $text] }
    set commit ""
    regexp {\(commit\s+([0-9a-f]{7,40})\)} [string range $flat [lindex $at 0] $end] -> commit
    return [list $w $h $a $line $commit]
}

# The search's constants in the logic: {first_code hold_edges trials}.
proc datasheet::read_timing {path} {
    set text [slurp $path]
    set out {}
    foreach {name} {CODE_FIRST HOLD_LAST STEP_LAST} {
        set re [string map [list @NAME@ $name] {localparam\s+logic\s+\[[^\]]*\]\s+@NAME@\s*=\s*[0-9]+'d([0-9]+)\s*;}]
        if {![regexp $re $text -> v]} {
            fail $path "no localparam $name"
        }
        dict set out $name $v
    }
    return [list [dict get $out CODE_FIRST] [expr {[dict get $out HOLD_LAST] + 1}] [expr {[dict get $out STEP_LAST] + 1}]]
}

# ---- figures ---------------------------------------------------------------------------------------------------

# Sample standard deviation (n - 1) of a list of two or more numbers.
proc datasheet::sigma {xs} {
    set n [llength $xs]
    if {$n < 2} { error "sigma of $n values" }
    set m [mean $xs]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    return [expr {sqrt($s / ($n - 1))}]
}
proc datasheet::mean {xs} {
    if {![llength $xs]} { error "mean of no values" }
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $xs]}]
}
# Highest less lowest of a list, in whatever order it comes.
proc datasheet::span {xs} {
    return [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
}

# A number with DIGITS decimals and a true minus sign; an integer where DIGITS is "int" (it must be one).
proc datasheet::num {v digits {where ""}} {
    variable minus
    if {$digits eq "int"} {
        if {$v != round($v)} { fail $where "'$v' is no whole number" }
        set s [format %d [expr {round($v)}]]
    } else {
        # half away from zero, as the printed decimal reads (24.45 -> 24.5, not its binary 24.4499...)
        set s [format %.${digits}f [expr {$v * (1.0 + 1e-12)}]]
        if {[regexp {^-0\.?0*$} $s]} { set s [string range $s 1 end] }
    }
    return [string map [list - $minus] $s]
}

# The limit of ROW as a table cell: "0.72–0.88 V", "≤ 27 LSB", with its corners if not every one, and "stretch".
proc datasheet::limit_text {limits row path} {
    variable dash; variable le; variable ge
    if {![dict exists $limits specs $row]} { fail $path "no row $row" }
    set s [dict get $limits specs $row]
    set unit [expr {[dict exists $s unit] ? " [dict get $s unit]" : ""}]
    if {$unit eq " deg"} { set unit "\u00b0" }
    set has_min [dict exists $s min]; set has_max [dict exists $s max]
    if {$has_min && $has_max} {
        set t "[num [dict get $s min] [decimals [dict get $s min]]]$dash[num [dict get $s max] [decimals [dict get $s max]]]$unit"
    } elseif {$has_max} {
        set t "$le [num [dict get $s max] [decimals [dict get $s max]]]$unit"
    } elseif {$has_min} {
        set t "$ge [num [dict get $s min] [decimals [dict get $s min]]]$unit"
    } else {
        fail $path "row $row has neither min nor max"
    }
    if {[dict exists $s corners]} { append t " at [join [toml_strings [dict get $s corners]] {, }]" }
    if {[dict exists $s stretch] && [dict get $s stretch] eq "true"} { append t ", stretch" }
    return "$t (`$row`)"
}
# Decimals of a number as written in the limits (0.72 -> 2, 27 -> 0).
proc datasheet::decimals {w} {
    if {[regexp {\.([0-9]+)$} $w -> d]} { return [string length $d] }
    return 0
}

# ---- plots -----------------------------------------------------------------------------------------------------

# A gnuplot string in double quotes (a newline as \\n).
proc datasheet::gp_string {s} { return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $s]\"" }

# Run gnuplot on SCRIPT; fail unless PNG exists and is under the size limit.
proc datasheet::gnuplot {script png} {
    variable png_max
    if {[catch {exec which gnuplot}]} { fail gnuplot "not installed" }
    if {[catch {exec gnuplot << $script 2>@1} err]} { fail gnuplot $err }
    if {![file isfile $png]} { fail $png "gnuplot wrote no plot" }
    if {[file size $png] >= $png_max} { fail $png "[file size $png] bytes, not under $png_max" }
}

# f against CAP at the forced tail code FORCED: FCAP a dict {range corner} -> list of 8 GHz figures.
proc datasheet::plot_freq_cap {fcap forced png tmp run} {
    variable corners; variable ranges; variable f0_ghz
    set dat [file join $tmp freq_cap.dat]
    set f [open $dat w]
    puts $f "# cap [join [lmap r $ranges { lmap c $corners { set x ${r}_$c } }] { }]"
    for {set k 0} {$k < 8} {incr k} {
        set row [list $k]
        foreach r $ranges { foreach c $corners { lappend row [lindex [dict get $fcap [list $r $c]] $k] } }
        puts $f [join $row " "]
    }
    close $f
    set colors {tt "#1f4e9c" slow "#2a8a3a" fast "#c0392b"}
    set plots {}
    set col 2
    foreach r $ranges {
        foreach c $corners {
            set style [expr {$r eq "high" ? "lw 1.6 pt 7 ps 0.8" : "lw 1.6 dt 2 pt 6 ps 0.8"}]
            lappend plots "[gp_string $dat] using 1:$col with linespoints $style lc rgb [gp_string [dict get $colors $c]]\
                title [gp_string "$r, $c"]"
            incr col
        }
    }
    lappend plots "$f0_ghz with lines lw 1 dt 3 lc rgb \"#555555\" title \"2.44 GHz\""
    set title "Tank resonance against CAP (.ac at tail code $forced, large-signal corrected), extracted core\n$run"
    gnuplot [join [list "set terminal pngcairo size 640,380 font \",8\" noenhanced" "set output [gp_string $png]" \
        "set title [gp_string $title]" "set xlabel \"CAP code (7 = most capacitance)\"" \
        "set ylabel \"frequency (GHz)\"" "set xrange \[-0.3:7.3\]" "set xtics 1" "set grid" \
        "set key bottom left" "plot [join $plots {, }]"] \n] $png
}

# Calibrated amplitude, model and transistors: AMPS a dict {range corner} -> {model xtor threshold}.
proc datasheet::plot_model {amps png tmp run} {
    variable corners; variable ranges; variable windows
    set dat [file join $tmp model_vs_xtor.dat]
    set f [open $dat w]
    puts $f "# x model_v xtor_v thr_v"
    set x 1
    set tics {}
    set rects {}
    foreach r $ranges {
        set x0 $x
        foreach c $corners {
            lassign [dict get $amps [list $r $c]] m t th
            puts $f "$x $m $t $th"
            lappend tics "\"$c\" $x"
            incr x
        }
        lassign [dict get $windows $r] lo hi
        lappend rects "set object rect from [expr {$x0 - 0.5}],$lo to [expr {$x - 0.5}],$hi fc rgb \"#dcefdc\"\
            fs solid 1.0 noborder behind"
        lappend rects "set label \"$r range, window $lo-$hi V\" at [expr {$x0 - 0.4}],[expr {$hi + 0.015}] font \",8\""
        incr x
    }
    close $f
    # y: both windows, and every figure however far outside them
    set ys [concat {*}[dict values $windows]]
    dict for {k v} $amps { lappend ys {*}$v }
    set ylo [expr {min(0.40, [tcl::mathfunc::min {*}$ys] - 0.03)}]
    set yhi [expr {max(0.95, [tcl::mathfunc::max {*}$ys] + 0.05)}]
    set title "Calibrated amplitude: model against transistors (extracted core), model bench\n$run"
    gnuplot [join [list "set terminal pngcairo size 640,380 font \",8\" noenhanced" "set output [gp_string $png]" \
        "set title [gp_string $title]" "set ylabel \"differential peak amplitude (V)\"" \
        "set xrange \[0.3:[expr {$x - 0.7}]\]" "set yrange \[$ylo:$yhi\]" "set xtics ([join $tics {, }])" \
        "set grid ytics" "set key top right" {*}$rects \
        "plot [gp_string $dat] using 1:3 with points pt 7 ps 1.3 lc rgb \"#1f4e9c\" title \"transistors (extracted)\",\
            [gp_string $dat] using 1:2 with points pt 4 ps 1.6 lw 1.5 lc rgb \"#c0392b\" title \"model\",\
            [gp_string $dat] using 1:4 with points pt 2 ps 1.2 lc rgb \"#555555\" title \"threshold (schematic)\""] \n] $png
}

# ---- the datasheet ---------------------------------------------------------------------------------------------

# A markdown table row.
proc datasheet::tr {cells} { return "| [join $cells { | }] |" }

# Read FOLDER and the project's files; returns {markdown fcap forced_code amps}.
proc datasheet::compose {folder run} {
    variable root; variable corners; variable ranges; variable f0_ghz; variable clk_mhz; variable sync_flops
    variable dash; variable le; variable ge; variable mu; variable minus; variable windows
    set spec [file join $folder spec]
    set vpath [file join $spec values.csv]
    set values [read_values $vpath]
    set lpath [file join $root signoff timbrel.limits.toml]
    set limits [read_limits $lpath]

    # ---- every bench's figures, read before anything is written --------------------------------------------
    set logs [dict create]
    foreach bench {cal_high cal_low model} {
        foreach c $corners {
            set dir [file join $spec $bench $c]
            set p [file join $dir command.log]
            if {![file isfile $p]} { fail $p "missing: no $bench run at $c in this folder" }
            dict set logs $bench $c [list [read_command_log $p] $p]
            if {![core_extracted $dir]} {
                fail [file join $dir cells.spice] "does not say that the core is extracted ('* core, extracted')"
            }
        }
    }
    set tailref [dict create]
    foreach c $corners {
        set dir [file join $spec tailref $c]
        set p [file join $dir run.log]
        dict set tailref $c [list [read_deck_log $p {pm_high_deg pm_low_deg iref_high_ua iref_low_ua}] $p]
        if {[core_extracted $dir]} { fail [file join $dir cells.spice] "holds an extracted core: tailref is schematic" }
    }
    set samples [glob -nocomplain -type d -directory [file join $spec offset] tt_sample_*]
    set samples [lmap s $samples {
        set k [lindex [split [file tail $s] _] end]
        if {![string is integer -strict $k]} { fail $s "not a numbered sample" }
        list $s $k
    }]
    set samples [lsort -integer -index 1 $samples]
    if {[llength $samples] < 2} { fail [file join $spec offset] "[llength $samples] samples at tt (tt_sample_N), not a sigma" }
    set thr {high {} low {}}
    foreach s $samples {
        set dir [lindex $s 0]
        set p [file join $dir run.log]
        set figs [read_deck_log $p {thr_high_mv thr_low_mv}]
        foreach r $ranges { dict lappend thr $r [fig $figs thr_${r}_mv $p] }
        if {[core_extracted $dir]} { fail [file join $dir cells.spice] "holds an extracted core: offset is schematic" }
    }
    set nseeds [llength $samples]

    # ---- header and description ---------------------------------------------------------------------------------
    set md {}
    lappend md "Generated by scripts/datasheet.tcl from the sign-off run $run; regenerate with `make datasheet`; do not edit."
    lappend md "" "# Timbrel datasheet" ""
    lappend md [join [list \
        "Timbrel is a 2.44 GHz Class-C LC oscillator core for the synthesizer of a low-power 2.4 GHz IoT radio on IHP" \
        "SG13G2: a cross-coupled sg13_hv NMOS pair on an off-core 2 nH differential tank (Q = 10), a 3-bit cmim cap bank" \
        "for coarse frequency, and a start-up search that sets the tail current so that the differential peak amplitude" \
        "is 0.8 V (RANGE = 1, high range) or 0.5 V (RANGE = 0, low range) within 7 mW at typical. The search is a 5-bit" \
        "successive approximation in logic over a binary-weighted sg13_lv tail DAC, judged by a source-follower peak" \
        "detector beside a matched replica follower (the follower V_GS cancels) and a StrongARM comparator. VDD runs" \
        "from 1.08 to 1.32 V with the tank's centre tap at VDD, over ${minus}40 to 85 \u00b0C. The core (pair, tail" \
        "capacitor, gate bias and tail DAC) is drawn; the other blocks are schematics."] " "]
    lappend md ""
    lappend md [join [list \
        "**Sources.** *extracted*: the drawn core as extracted from its layout (capacitance only) with every other" \
        "block as its schematic and the search logic as its Verilator build in d_cosim: the whole circuit on" \
        "transistors; *schematic*: every block a schematic; *model*: the Verilog-A model (a tanh negative-resistance" \
        "cell across the tank, the detector and comparator as a threshold) with the same logic. **Run**: every figure" \
        "below comes from $run, unless its line names another. A figure judged by a row of" \
        "the specification is the value signoff recorded for it (spec/values.csv, the row named beside its limit);" \
        "every other is the bench's own print (spec/BENCH/CORNER/command.log or run.log)."] " "]
    lappend md ""
    set cl {}
    foreach c $corners {
        if {![dict exists $limits corners $c]} { fail $lpath "no corner $c" }
        set k [dict get $limits corners $c]
        foreach key {process vdd temp} { if {![dict exists $k $key]} { fail $lpath "corner $c has no $key" } }
        set pas [expr {[dict exists $k res] ? ", passives [dict get $k res]" : ""}]
        lappend cl "**$c**: [dict get $k process], VDD [dict get $k vdd] V, [num [dict get $k temp] 0] \u00b0C$pas"
    }
    lappend md "Corners (signoff/timbrel.limits.toml): [join $cl {; }]."

    # ---- pins -----------------------------------------------------------------------------------------------------
    set sp [file join $root spice timbrel.spice]
    lassign [read_ports $sp] ports groups
    lappend md "" "## Pins and supplies" ""
    lappend md "The analog top's ports in the order of spice/timbrel.spice, each group's level and note from its header\
        comment; directions seen from the analog top. The search logic (rtl/timbrel_cal.sv) takes ENL, RANGEL,\
        CAPL0..2, CLKL and CMP and drives CODE0..4 and DONE, the IP's calibrated code and done flag."
    lappend md "" [tr {pin direction "level, note"}] [tr {--- --- ---}]
    foreach g $groups {
        lassign $g names desc
        set dirs [lsort -unique [lmap p $names { direction $p $sp }]]
        if {[llength $dirs] == 1} {
            set dtext [lindex $dirs 0]
        } else {
            set dtext [join [lmap p $names { set x "$p [direction $p $sp]" }] "; "]
        }
        lappend md [tr [list [join $names ", "] $dtext $desc]]
    }

    # ---- calibration sequence --------------------------------------------------------------------------------
    set rtl [file join $root rtl timbrel_cal.sv]
    lassign [read_timing $rtl] first edges trials
    set last_edge [expr {$sync_flops + $trials * $edges}]
    set tmax_us [expr {$last_edge / $clk_mhz}]
    lappend md "" "## Calibration sequence and timing" ""
    lappend md [join [list \
        "Set RANGE and CAP\[2:0\], then raise EN with CLK running at [num $clk_mhz 0] MHz. While EN is low the tail is off" \
        "(the bias stays on), CODE holds $first and DONE is 0. EN's release passes $sync_flops flops; the search then" \
        "tries the $trials bits MSB first, each trial holding CODE for $edges rising CLK edges and reading the" \
        "comparator at the last (the bit is cleared when the amplitude is above the threshold). DONE rises at the" \
        "${last_edge}th rising edge after EN, at most [format %.1f $tmax_us] ${mu}s after EN, and CODE then holds the" \
        "calibrated code. A change of RANGE or CAP while EN is high restarts the search (DONE low within two cycles);" \
        "EN low clears it, and so does the power-on reset (POR_N, xschem/por.sch) while the logic's rail comes up." \
        "Constants from rtl/timbrel_cal.sv."] " "]
    lappend md "" [tr [list range {*}[lmap c $corners { set x "$c (ns)" }] source]] [tr {--- --- --- --- ---}]
    foreach r $ranges {
        set row [list "EN to DONE, $r range"]
        foreach c $corners {
            set d [logfig $logs cal_$r $c done_ns]
            set sb [file join $spec cal_$r $c runB.sp]
            lappend row [num [expr {$d - [en_time_ns $sb]}] 1]
        }
        lappend row "extracted, cal_$r run B (DONE's rise less EN's)"
        lappend md [tr $row]
    }
    lappend md "" "!\[High-range calibration at typical: envelope and tail code\](cal_high_tt.png)" ""
    lappend md "*Envelope (cycle peaks of LP $minus LN) and tail code during the high-range search at tt, extracted\
        core: drawn by scripts/plot_cal.tcl from a cal_high run at tt (`make cal`, or a sign-off run's envelope.dat);\
        its title names the run.*"
    lappend md "" [join [list \
        "**Power-up with EN held high.** The power-on reset starts a search once the logic's rail is up. That search" \
        "is valid only when VDD and VDDD reach their range within 10 ${mu}s: bench por ramps VDDD alone, in 1 ${mu}s" \
        "and 10 ${mu}s, and its row por_hold (judged on the schematic at tt, slow and fast) asks that POR_N stay low" \
        "for at least 1 ${mu}s after VDDDL reaches 90 % of its settled level; no power-up of the whole circuit has" \
        "been simulated. After a slower ramp, take EN low and then high again once VDD is within 1.08 to 1.32 V. With" \
        "EN held high through a slower ramp the search counts as failed: the reset watches VDDDL alone and releases a" \
        "hold time after the rail passes its trip level (row por_release), whatever the ramp, so on a slow ramp the" \
        "search ends while VDD is still below its range and holds a code far too high."] " "]

    # ---- per range ---------------------------------------------------------------------------------------------
    set lines {
        {"amplitude after calibration (differential peak)" row amp_R V 3}
        {"calibrated tail code" row fullscale_R LSB int}
        {"tail current (the tank's centre-tap current)" log itail_ma mA 2}
        {"supply power, VDD + VDDD + VREF" rowlog power_R:power_mw mW 2}
        {"supply power, VDD alone (P of the ODE)" log power_vdd_mw mW 2}
        {"phase noise at 1 MHz, estimate from .noise (Leeson)" row pn_R dBc/Hz 1}
        {"ODE against kT/(2P)(1/Q\u00b2)(f0/fm)\u00b2, estimate from .noise" row ode_R dB 1}
        {"start-up t90 from EN at the calibrated code" row startup_R ns 1}
        {"frequency after calibration" log freq_ghz GHz 3}
        {"frequency error from 2.44 GHz" row freq_R % 2}
        {"CAP code (nearest 2.44 GHz: .ac, large-signal corrected)" log cap "" int}
        {"efficiency \u03b7 = A / (I_tail \u00b7 R_diff)" log eta "" 2}
        {"tank resistance R_diff at that CAP (tail off)" log rdiff_ohm \u03a9 0}
        {"tail reference IREF" tailref iref_R_ua \u00b5A 1}
        {"tail reference loop phase margin" row tailref_R \u00b0 1}
    }
    foreach r $ranges {
        set target [expr {$r eq "high" ? "0.8 V, RANGE = 1" : "0.5 V, RANGE = 0"}]
        lappend md "" "## [string totitle $r] range ($target)" ""
        lappend md [tr [list figure limit {*}$corners unit source]] [tr {--- --- --- --- --- --- ---}]
        foreach l $lines {
            lassign $l label how name unit digits
            set name [string map [list _R _$r] $name]
            set vals {}
            set src "extracted, cal_$r"
            set lim $dash
            switch $how {
                row {
                    set lim [limit_text $limits $name $lpath]
                    foreach c $corners { lappend vals [num [row_value $values $name $c $vpath] $digits $vpath] }
                    if {[string match tailref_* $name]} { set src "schematic, tailref" }
                }
                rowlog {
                    lassign [split $name :] rname fname
                    set judged {}
                    if {[dict exists $limits specs $rname]} {
                        set lim [limit_text $limits $rname $lpath]
                        set s [dict get $limits specs $rname]
                        set judged [expr {[dict exists $s corners] ? [toml_strings [dict get $s corners]] : $corners}]
                    }
                    foreach c $corners {
                        if {$c in $judged} {
                            lappend vals [num [row_value $values $rname $c $vpath] $digits $vpath]
                        } else {
                            lappend vals [num [logfig $logs cal_$r $c $fname] $digits]
                        }
                    }
                }
                log {
                    foreach c $corners { lappend vals [num [logfig $logs cal_$r $c $name] $digits] }
                }
                tailref {
                    foreach c $corners {
                        lassign [dict get $tailref $c] figs p
                        lappend vals [num [fig $figs $name $p] $digits]
                    }
                    set src "schematic, tailref"
                }
            }
            lappend md [tr [list $label $lim {*}$vals [expr {$unit eq "" ? $dash : $unit}] $src]]
        }
        lappend md "" "*$run. The phase noise is an estimate from .noise device densities at the balanced bias\
            (Leeson), not a periodic noise analysis (ngspice has none), and is labelled so; the ODE compares it with\
            kT/(2P)(1/Q\u00b2)(f0/fm)\u00b2, P the VDD source's power.*"
    }

    # ---- frequency coverage --------------------------------------------------------------------------------------
    set fcap [dict create]
    set forced [lsort -unique [concat {*}[lmap r $ranges { lmap c $corners { logfig $logs cal_$r $c fcap_code } }]]]
    if {[llength $forced] != 1} { fail [file join $spec cal_*] "the CAP choice's tail codes [join $forced {, }], not one" }
    set forced [num $forced int]
    lappend md "" "## Frequency coverage" ""
    lappend md "Tank resonance against the cap-bank code (the cal benches' CAP choice): the capacitance across LP-LN from\
        an .ac at each code with the tail on at code $forced (balanced bias), plus what the swing does to it, measured once\
        with LP-LN driven at the range's target amplitude at the chosen code (a 5 ps step: the integrator's error under\
        0.05 %). Extracted core, both ranges at each corner. CAP 7 is the most capacitance. Run B's own frequency at the\
        calibrated code is the frequency rows' figure (Results)."
    set head [list CAP]
    foreach r $ranges { foreach c $corners { lappend head "$r, $c (GHz)" } }
    lappend md "" [tr $head] [tr [lrepeat [llength $head] ---]]
    foreach r $ranges {
        foreach c $corners {
            set fs {}
            for {set k 0} {$k < 8} {incr k} { lappend fs [logfig $logs cal_$r $c fcap${k}_ghz] }
            dict set fcap [list $r $c] $fs
        }
    }
    for {set k 0} {$k < 8} {incr k} {
        set row [list $k]
        foreach r $ranges { foreach c $corners { lappend row [num [lindex [dict get $fcap [list $r $c]] $k] 3] } }
        lappend md [tr $row]
    }
    set row [list "tuning range (GHz)"]
    set row2 [list "tuning range (% of 2.44 GHz)"]
    set row3 [list "CAP chosen (nearest 2.44 GHz)"]
    foreach r $ranges {
        foreach c $corners {
            set s [span [dict get $fcap [list $r $c]]]
            lappend row [num $s 3]
            lappend row2 [num [expr {100.0 * $s / $f0_ghz}] 1]
            lappend row3 [num [logfig $logs cal_$r $c cap] int]
        }
    }
    lappend md [tr $row] [tr $row2] [tr $row3]
    lappend md "" "!\[Frequency against CAP code\](freq_cap.png)" ""
    lappend md "*Tank resonance against CAP (.ac at tail code $forced, large-signal corrected), tt, slow and fast, both\
        ranges, with the 2.44 GHz line: extracted core, cal benches' CAP choice, $run.*"

    # ---- offset ---------------------------------------------------------------------------------------------------
    lappend md "" "## Detector and comparator offset" ""
    lappend md "The amplitude at which the comparator flips (the detector driven at 2.44 GHz, the comparator clocked as\
        in the circuit), referred to differential amplitude, untrimmed: $nseeds fixed mismatch seeds at tt, the offset\
        bench's samples (spec/offset/tt_sample_N/run.log), schematic (detector and comparator alone)."
    lappend md "" [tr [list range limit "\u03c3 (mV)" "mean threshold (mV)" seeds source]] [tr {--- --- --- --- --- ---}]
    foreach r $ranges {
        set xs [dict get $thr $r]
        lappend md [tr [list $r [limit_text $limits offset_$r $lpath] [num [sigma $xs] 2] [num [mean $xs] 1] $nseeds \
            "schematic, offset"]]
    }
    lappend md "" "*\u03c3: sample standard deviation (n $minus 1) of thr_high_mv and thr_low_mv over the samples; $run.*"

    # ---- model against transistors ------------------------------------------------------------------------------
    set amps [dict create]
    lappend md "" "## Behavioural model against the transistors" ""
    lappend md "The model bench calibrates both ranges at each corner with the model and with the transistors\
        (extracted core), at the same CAP code, with the same logic build; the model's threshold comes from a\
        zero-mismatch run of the detector and comparator schematic in the same bench."
    lappend md "" [tr [list range corner "threshold (V), schematic" "model code" "model amplitude (V)" \
        "model t90 (ns)" "transistor code, extracted" "transistor amplitude (V), extracted" "error (%)" limit]] \
        [tr [lrepeat 10 ---]]
    foreach r $ranges {
        foreach c $corners {
            set th [logfig $logs model $c thr_${r}_v]
            set m [logfig $logs model $c model_amp_${r}_v]
            set x [logfig $logs model $c xtor_amp_${r}_v]
            dict set amps [list $r $c] [list $m $x $th]
            lappend md [tr [list $r $c [num $th 3] [num [logfig $logs model $c model_code_$r] int] [num $m 3] \
                [num [logfig $logs model $c model_t90_${r}_ns] 1] [num [logfig $logs model $c xtor_code_$r] int] \
                [num $x 3] [num [row_value $values model_$r $c $vpath] 2] [limit_text $limits model_$r $lpath]]]
        }
    }
    set wl {}
    foreach r $ranges { lassign [dict get $windows $r] lo hi; lappend wl "$lo$dash$hi V ($r)" }
    lappend md "" "!\[Calibrated amplitude, model against transistors\](model_vs_xtor.png)" ""
    lappend md "*Calibrated amplitude at each corner and range: the model against the transistors (extracted\
        core), with the model's threshold (schematic, zero mismatch) and the windows [join $wl {, }]; model bench,\
        $run.*"

    # ---- area ----------------------------------------------------------------------------------------------------
    set lm [file join $root doc layout.md]
    lassign [read_area $lm] w h a aline commit
    set at [expr {$commit ne "" ? " at commit $commit" : ""}]
    lappend md "" "## Area" ""
    lappend md "The drawn core (pair with Cc, Rb and Ctail, gate bias, tail DAC): [num $w 2] \u00d7 [num $h 2] ${mu}m =\
        [string trimleft [regsub -all {(\d)(?=(\d{3})+$)} $a {\1 }]] ${mu}m\u00b2, its bounding box as doc/layout.md\
        (line $aline) states it for build/gds/core.gds drawn by layout/core.tcl$at; drawn layout, not a figure of\
        $run. The other blocks are not drawn, so the IP's whole area is not given."
    lappend md "" "!\[The drawn core\](core_layout.png)" ""
    lappend md "*The drawn core from build/gds/core.gds as layout/core.tcl draws it: `make layout-png` (KLayout), not\
        $run. Placement and extracted figures: layout.md.*"

    # ---- not covered ---------------------------------------------------------------------------------------------
    lappend md "" "## Not covered" ""
    foreach item [list \
        "Phase noise is an estimate from .noise densities at the balanced bias (Leeson), not a periodic noise analysis." \
        "Only the core is drawn and extracted, capacitance only; the tail reference, cap bank, detector, comparator,\
            rails and buffers are schematics with estimated wire loads, and the inductor is a lumped model outside the\
            core." \
        "The figures are at three corners (tt, slow, fast); the crossings of process, supply and temperature\
            (doc/crossings.md) and mismatch on the whole loop (doc/mc.md) are runs of their own, not $run." \
        "The offset covers the detector and comparator alone, $nseeds seeds at tt; DAC mismatch and the other corners\
            are not in its sigma." \
        "The search logic's own layout (the stock flow) is not in the area." \
        "Fine tuning (an accumulation varactor) and a Class-B start-up assist are later work."] {
        lappend md "- $item"
    }
    return [list [join $md \n] $fcap $forced $amps]
}

# Write OUTDIR/datasheet.md, freq_cap.png and model_vs_xtor.png; nothing in OUTDIR changes unless all three are made.
proc datasheet::build {folder run outdir} {
    variable root
    if {![file isdirectory $folder]} { fail $folder "no such folder" }
    if {[string trim $run] eq ""} { fail run "no run name" }
    foreach png {cal_high_tt.png core_layout.png} {
        set p [file join $root doc $png]
        if {![file isfile $p]} { fail $p "missing (the datasheet shows it)" }
    }
    lassign [compose $folder $run] text fcap forced amps
    file mkdir $outdir
    set tmp [file join $outdir .datasheet.[pid]]
    file delete -force $tmp
    file mkdir $tmp
    if {[catch {
        plot_freq_cap $fcap $forced [file join $tmp freq_cap.png] $tmp $run
        plot_model $amps [file join $tmp model_vs_xtor.png] $tmp $run
        set f [open [file join $tmp datasheet.md] w]
        fconfigure $f -encoding utf-8
        puts $f $text
        close $f
    } err opts]} {
        file delete -force $tmp
        return -options $opts $err
    }
    set out {}
    foreach name {freq_cap.png model_vs_xtor.png datasheet.md} {
        file rename -force [file join $tmp $name] [file join $outdir $name]
        lappend out "[file join $outdir $name] ([file size [file join $outdir $name]] bytes)"
    }
    file delete -force $tmp
    return $out
}

proc datasheet::main {argv} {
    if {[llength $argv] ni {2 3}} { fail usage "datasheet.tcl FOLDER RUN \[OUTDIR\]" }
    lassign $argv folder run outdir
    # The datasheet names its run by the commit it ran on, never by a folder of the machine that ran it.
    if {![regexp {\y[0-9a-f]{7,40}\y} $run]} { fail usage "RUN '$run' names no commit (7 to 40 hex digits)" }
    if {$outdir eq ""} { set outdir [file join $datasheet::root doc] }
    foreach w [build $folder $run $outdir] { puts "datasheet: wrote $w" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} msg]} {
        puts stderr "scripts/datasheet.tcl: $msg"
        exit 1
    }
}
