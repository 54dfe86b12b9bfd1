# Deck parts of the whole-circuit transients (benches/cal.tcl, benches/model.tcl). Needs scripts/bench.tcl; the bench
# sets root, dir, header, netlist and range (1 high, 0 low) before it calls them.

# Integration of the whole-circuit transients: trapezoidal, step held to 14 ps (29 points a period), trtol 7 with the
# logic's XSPICE devices as without them (ngspice sets it to 1 when they are present). Against gear at 5 ps (run C,
# fast/1.08 V/85 C): amplitude +0.1 %, frequency -0.2 %; gear at 10 ps, used before, read -1.9 % and -0.6 %
# (doc/failures.md).
set tstep 5p
set tmax 14e-12
# End of a search transient: DONE comes at the 17th clock edge after EN (1.65 us), the amplitude is read until
# DONE + 300 ns.
set tstop_search 1.96e-6
# KLU, ngspice's sparse solver, for these decks (transients, and the .ac and .op of common's decks): the same
# figures as its default solver in 10 % less time (run C at tt: peak 0.825922 / 0.825921 V, every point at the same
# time; the CAP choice's .ac: every admittance to its printed digits). The .noise deck (benches/cal.tcl) keeps the
# default solver.
set tran_opts {.options reltol=1e-3 method=trap klu}
set tran_vars [list {set xtrtol=7}]

set dut_line "XDUT VDD 0 VDDD VDDDL VREF LP LN EN RANGE CAP0 CAP1 CAP2 CLK CODE0 CODE1 CODE2 CODE3 CODE4 CMP ENL RANGEL CAPL0 CAPL1 CAPL2 CLKL POR_N timbrel"

# Logic pins' line wire on the die, 100 fF each (CAP's with its sources): without it a pin node holds only a dbuf's
# gates, and run B's step control collapsed there (cal_low at slow_cold_hv, doc/failures.md).
set pin_wire "CEN EN 0 100f\nCRANGE RANGE 0 100f\nCCLK CLK 0 100f"

# The logic's d_cosim include with the project's path in place of $ROOT; returns its path in the run folder.
proc logic_include {} {
    global root dir
    set path [file join $dir logic.spice]
    set f [open $path w]
    puts $f [string map [list {$ROOT} $root] [slurp [file join $root benches include logic.spice]]]
    close $f
    return $path
}

# Title, models, cells, top, tank, sources, pin wire, DUT and the transient's options.
proc common {title params {en0 0}} {
    global header netlist root dut_line range pin_wire tran_opts
    return [join [list "Timbrel $title" \
        ".include $header" ".include $netlist" \
        ".include $root/spice/timbrel.spice" \
        ".include $root/benches/include/tank.spice" \
        ".param range=$range en0=$en0 ten=20n $params" \
        ".include $root/benches/include/sources.spice" $pin_wire \
        "XTANK VDD LP LN tank_l" $dut_line $tran_opts] \n]
}

# The search transient (run B): CAP set, EN at 20 ns, kick, the logic through d_cosim; saves and control lines given.
# rep: 1 adds the logic's representative kit cells (XREP, for the stress figures), 0 leaves them out.
proc search_deck {title cap vlogic saves control {rep 1}} {
    global root tstep tmax tran_vars tstop_search
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set repcells [expr {$rep ? [list ".include $stdcells" ".include $root/benches/include/logic_cells.spice" \
        "XREP CLKL CMP ENL VDDDL 0 logic_cells"] : {}}]
    return [join [list [common $title "vlogic=$vlogic"] [static_cap $cap] ".include [logic_include]" \
        {*}$repcells \
        "XLOGIC CLKL ENL POR_N RANGEL CAPL0 CAPL1 CAPL2 CMP CODE0 CODE1 CODE2 CODE3 CODE4 DONE cal_logic vlogic=$vlogic" \
        ".include $root/benches/include/load.spice" ".include $root/benches/include/kick.spice" \
        ".save $saves" ".control" {*}$tran_vars "tran $tstep $tstop_search 0 $tmax" {*}$control ".endc"] \n]
}

# Control lines that echo DONE's rise and the code bits 1 ns before the end of a search transient.
proc search_measures {vlogic} {
    set out [list "meas tran tdone when v(done)=[expr {$vlogic / 2}] rise=1"]
    for {set b 0} {$b < 5} {incr b} { lappend out "meas tran c$b find v(code$b) at=[expr {$::tstop_search - 1e-9}]" }
    lappend out "echo \"done_at \$&tdone\"" "echo \"codebits \$&c0 \$&c1 \$&c2 \$&c3 \$&c4\""
    return $out
}

# The code and DONE time from a search transient's log; fails on a bit between logic levels.
proc search_result {log vlogic} {
    set e [echoed $log {done_at codebits}]
    set code 0
    set b 0
    foreach v [dict get $e codebits] {
        if {$v > 0.7 * $vlogic} { incr code [expr {1 << $b}] } elseif {$v > 0.3 * $vlogic} { die "CODE$b sits at $v V, no logic level" }
        incr b
    }
    set tdone [dict get $e done_at]
    if {$tdone + 300e-9 > $::tstop_search} { die "DONE at $tdone s leaves no 200 ns window before $::tstop_search s" }
    return [list $code $tdone]
}
