# Decks of the behavioural model (model/timbrel_gm.va, model/timbrel_thr.va) on the tank, for benches/model.tcl and
# scripts/sweeps.tcl. Needs scripts/bench.tcl and scripts/caldeck.tcl; root is the project's root.

# Keys of a model parameter set (a dict), as benches/model.tcl writes them to model_params.dat.
set model_keys {vdd vddd vref range cap vlogic gm0 gm_lsb imax0 imax_lsb cpar gpar thr}

# Check a parameter set: every key present and a number; fails naming the first that is not.
proc model_check {p} {
    foreach k $::model_keys {
        if {![dict exists $p $k]} { die "model parameters: no $k" }
        if {![string is double -strict [dict get $p $k]]} { die "model parameters: $k = '[dict get $p $k]' is not a number" }
    }
}

# benches/offset.spice (text) made a deck of the model bench, whose header and netlist come first: its includes of the
# five leaf netlists dropped, its bench sources read from root. Each rewrite must hit exactly the lines it expects, no
# other relative include may stay, and the deck must print each threshold once; else it fails, naming what it missed.
proc offset_deck {text root} {
    set n [regsub -all -line {^\.include build/netlist/(detector|comparator|dbuf|vddl|vddlc)\.spice$} $text {} text]
    if {$n != 5} {
        die "benches/offset.spice: $n of its 5 includes of build/netlist/ (detector comparator dbuf vddl vddlc)"
    }
    set n [regsub -all -line {^\.include benches/include/sources\.spice$} $text \
        ".include $root/benches/include/sources.spice" text]
    if {$n != 1} { die "benches/offset.spice: $n includes of benches/include/sources.spice, where 1 is expected" }
    if {[regexp -line {^\.include\s+(?!/)(\S+)} $text -> rel]} {
        die "benches/offset.spice: an include the model bench does not place ($rel)"
    }
    foreach r {high low} {
        if {[regexp -all -line "^\\s*echo \"thr_${r}_mv = \\\$&thr\"\$" $text] != 1} {
            die "benches/offset.spice: the line that prints thr_${r}_mv is not where the model bench expects it"
        }
    }
    return $text
}

# The thresholds (V) that a log of benches/offset.spice printed: a dict {high low}; fails on a deck's "Error:" line
# (a search that found no flip), or on either figure missing, printed twice, not a number or not positive.
proc offset_thresholds {log} {
    if {[regexp -line {^Error: .*$} $log line]} { die "the threshold run: $line" }
    set thr [dict create]
    foreach r {high low} {
        set all [regexp -all -inline -line "^thr_${r}_mv = (\\S+)\$" $log]
        set n [expr {[llength $all] / 2}]
        if {$n != 1} { die "the threshold run printed thr_${r}_mv $n times, not once" }
        set v [lindex $all 1]
        if {![string is double -strict $v] || $v <= 0} { die "the threshold run printed thr_${r}_mv = $v" }
        dict set thr $r [expr {$v / 1000.0}]
    }
    return $thr
}

# The deck's common part: the model files, the corner's supplies, sources, tank, kick and the tanh cell.
proc model_common {title p} {
    global root pin_wire
    model_check $p
    dict with p {}
    return [join [list "Timbrel model: $title" \
        ".control" "pre_osdi $root/build/model/timbrel_gm.osdi" "pre_osdi $root/build/model/timbrel_thr.osdi" ".endc" \
        ".param vdd=$vdd vddd=$vddd vref=$vref range=$range en0=0 ten=20n" \
        ".include $root/benches/include/sources.spice" $pin_wire [static_cap $cap] \
        ".include $root/benches/include/tank.spice" "XTANK VDD LP LN tank_l" \
        ".include $root/benches/include/kick.spice" \
        ".model gmcell timbrel_gm gm0=$gm0 gm_lsb=$gm_lsb imax0=$imax0 imax_lsb=$imax_lsb cpar=$cpar gpar=$gpar\
            vth=[expr {$vlogic / 2}]" \
        "NGM LP LN EN CODE0 CODE1 CODE2 CODE3 CODE4 gmcell" \
        "* gear at 4 ps, trtol 1 (ngspice's own with the logic's XSPICE devices): the trapezoidal rule lost step control at" \
        "* the logic's code steps, and trtol 7 at the first clock edge in the start-up deck (doc/failures.md)" \
        ".options reltol=1e-4 method=gear trtol=1"] \n]
}

# The model's calibration: the threshold cell and the search logic through d_cosim drive the cell's code.
# vos: the threshold's offset referred to amplitude (V); the held peak is 0.9927 of the amplitude at 2.44 GHz
# (model/timbrel_thr.va), so CMP flips at A = thr + vos.
proc model_search_deck {title p vos datfile} {
    set vlogic [dict get $p vlogic]
    set thr [dict get $p thr]
    return [join [list [model_common $title $p] \
        ".model thrcell timbrel_thr thr=[expr {0.9927 * ($thr + $vos)}] vos=0 vlogic=$vlogic" "NTHR LP LN CMP thrcell" \
        ".include [logic_include]" \
        "XLOGIC CLK EN VDDD RANGE CAP0 CAP1 CAP2 CMP CODE0 CODE1 CODE2 CODE3 CODE4 DONE cal_logic vlogic=$vlogic" \
        "CW0 CODE0 0 5f\nCW1 CODE1 0 5f\nCW2 CODE2 0 5f\nCW3 CODE3 0 5f\nCW4 CODE4 0 5f" \
        ".save v(lp) v(ln) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)" \
        ".control" "set num_threads=1" "tran 2p $::tstop_search 0 4e-12" {*}[search_measures $vlogic] \
        "let vd = v(lp) - v(ln)" [wrdata_cmds $datfile vd] ".endc"] \n]
}

# The model's start-up at a static code (run C's case): EN at 20 ns, kick, 400 ns.
proc model_start_deck {title p code datfile} {
    return [join [list [model_common $title $p] [static_code $code] \
        ".save v(lp) v(ln)" ".control" "set num_threads=1" "tran 2p 400e-9 0 4e-12" "let vd = v(lp) - v(ln)" \
        [wrdata_cmds $datfile vd] ".endc"] \n]
}
