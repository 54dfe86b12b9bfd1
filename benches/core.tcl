# core.tcl: the drawn core's full scale on the IP's own tank (row core_fullscale of signoff/core.toml).
# A signoff command bench: it runs in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (the
# core, extracted from its layout) and the corner's parameters set, writes its decks into
# SIGNOFF_DIR and prints only figures, `name = value`, on standard output. Any failed simulation or measure exits
# non-zero.
#
# The whole analog top (timbrel: the core with its tail reference, the cap bank with its fixed cmim, the detector, the
# comparator, rails and input buffers), the tank inductor model and the buffer-input loads, with the tail code held
# at 27 (4 LSB below full scale), in each range. The blocks around the core are its load here: their schematic
# netlists come from the build (build/netlist, `make netlists`), the core from SIGNOFF_NETLIST.
#   cap     the cap-bank code whose resonance is nearest 2.44 GHz: an .ac of the whole top with the tail off, CAP 0..7,
#           the frequency where the tank's susceptance crosses zero (the large swing runs above the small-signal
#           resonance, so the code is moved by the transient's own frequency error in bank steps, once, if needed)
#   tran    CAP set, EN at 20 ns, the 2.1 fC kick 20 ns later, 220 ns: a_RANGE_v, the mean differential peak over
#           170-220 ns, read only once steady (drift within 1 %), and f_RANGE_ghz over the same window
#   rdiff   an .ac with the tail off at that frequency: rdiff_RANGE_ohm, the loaded tank's differential resistance
# fullscale_ratio = min(a_high/0.8 V, a_low/0.5 V). The bench fails when a range's frequency lies more than one bank
# step (the mean step of the .ac's resonances about the chosen code) from 2.44 GHz: on the inductor alone the core
# would run near 4 GHz with 2.5 x the tank's resistance and pass for any full scale.

set root [pwd]
source [file join $root scripts measure.tcl]
set bench_name core.tcl
source [file join $root scripts bench.tcl]

if {[llength $argv] != 0} { die "usage: core.tcl (no arguments)" }
set dir     [env_or_die SIGNOFF_DIR]
set header  [env_or_die SIGNOFF_HEADER]
set netlist [env_or_die SIGNOFF_NETLIST]
env_or_die SIGNOFF_VDD
env_or_die SIGNOFF_VDDD
env_or_die SIGNOFF_VREF

# The core's load: the other blocks of the top, as schematics.
set load_cells {tailref capbank detector comparator vddl vdddl vddlc dbuf por}
set load_incs {}
foreach c $load_cells {
    set p [file join $root build netlist $c.spice]
    if {![file readable $p]} { die "$p: no netlist of the load block $c (make netlists)" }
    lappend load_incs ".include $p"
}

set f0 2.44e9
set code 27
set tstep 5p
set tmax 10e-12
set tstop 220e-9

set dut_line "XDUT VDD 0 VDDD VDDDL VREF LP LN EN RANGE CAP0 CAP1 CAP2 CLK CODE0 CODE1 CODE2 CODE3 CODE4 CMP ENL RANGEL CAPL0 CAPL1 CAPL2 CLKL POR_N timbrel"

# The deck's common part: models, cells, the top, the tank, sources (EN high from en0), static code 27, the loads.
proc common {title range en0} {
    global header netlist root dut_line code load_incs
    return [join [list "Timbrel core full scale: $title" \
        ".include $header" ".include $netlist" {*}$load_incs ".include $root/spice/timbrel.spice" \
        ".include $root/benches/include/tank.spice" \
        ".param range=$range en0=$en0 ten=20n" \
        ".include $root/benches/include/sources.spice" \
        "XTANK VDD LP LN tank_l" $dut_line [static_code $code] \
        ".include $root/benches/include/load.spice" ".options reltol=1e-3"] \n]
}

# Resonance of the loaded tank at each CAP code, tail off: a list of 8 frequencies (Hz).
proc resonances {range} {
    set lines [list [common "resonance against CAP, range $range" $range 0]]
    for {set b 0} {$b < 3} {incr b} { lappend lines "VCAP$b CAP${b}_s 0 0" "RCAP$b CAP${b}_s CAP$b 500" }
    lappend lines "IAC LN LP dc 0 ac 1" ".control"
    for {set k 0} {$k < 8} {incr k} {
        for {set b 0} {$b < 3} {incr b} { lappend lines "alter VCAP$b dc = [expr {($k >> $b) & 1 ? $::env(SIGNOFF_VDDD) : 0}]" }
        lappend lines "op" "ac lin 181 2.0e9 2.9e9" "let bim = imag(1/(v(lp) - v(ln)))" \
            "meas ac fr when bim=0 cross=1" "echo \"fres$k \$&fr\""
    }
    lappend lines ".endc"
    set log [run_deck res_r$range [join $lines \n]]
    set tags {}
    for {set k 0} {$k < 8} {incr k} { lappend tags fres$k }
    set e [echoed $log $tags]
    set out {}
    foreach tg $tags { lappend out [lindex [dict get $e $tg] 0] }
    return $out
}

# Transient at code 27 and CAP cap: {steady mean peak (V), frequency (Hz)} over 170-220 ns.
proc transient {range cap} {
    global dir tstep tstop tmax
    set name [expr {$range ? "high" : "low"}]
    set target [expr {$range ? 0.8 : 0.5}]
    set deck [join [list [common "transient, range $name, CAP $cap" $range 0] [static_cap $cap] \
        ".include $::root/benches/include/kick.spice" ".save v(lp) v(ln)" ".control" \
        "tran $tstep $tstop 0 $tmax" "let vd = v(lp) - v(ln)" [wrdata_cmds tran_${name}_c$cap.dat vd] ".endc"] \n]
    run_deck tran_${name}_c$cap $deck
    set w [meas::read_wrdata [file join $dir tran_${name}_c$cap.dat]]
    set t [dict get $w time]
    set vd [dict get $w vd]
    set t0 [expr {$tstop - 50e-9}]
    set t1 [expr {$tstop - 1e-12}]
    if {[catch {meas::steady $t $vd $t0 $t1 [expr {0.5 * $target}] 1.0} st]} { die "range $name at code 27, CAP $cap: $st" }
    return [list [lindex $st 0] [meas::frequency $t $vd $t0 $t1]]
}

# One range: cap code, steady amplitude and frequency at code 27, and the loaded tank's resistance there.
proc one_range {range} {
    global dir f0 tstep tstop tmax
    set name [expr {$range ? "high" : "low"}]
    set target [expr {$range ? 0.8 : 0.5}]
    set fr [resonances $range]
    set best -1; set besterr 1e99
    for {set k 0} {$k < 8} {incr k} {
        set e [expr {abs([lindex $fr $k] - $f0)}]
        if {$e < $besterr} { set besterr $e; set best $k }
        puts "fres${k}_${name}_ghz = [format %.5f [expr {[lindex $fr $k] / 1e9}]]"
    }
    # the bank's step about the chosen code: mean of its neighbouring steps
    set steps {}
    foreach k [list [expr {$best - 1}] $best] {
        if {$k >= 0 && $k < 7} { lappend steps [expr {abs([lindex $fr $k] - [lindex $fr [expr {$k + 1}]])}] }
    }
    set step [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]
    if {$step <= 0} { die "range $name: the bank's resonances do not move with CAP" }

    lassign [transient $range $best] amp f
    set moved [expr {$best + round(($f - $f0) / $step)}]
    set moved [expr {max(0, min(7, $moved))}]
    if {$moved != $best} {
        puts "# range $name: CAP $best ran at [format %.4f [expr {$f / 1e9}]] GHz; CAP $moved is nearer"
        set best $moved
        lassign [transient $range $best] amp f
    }

    set deckR [join [list [common "tank loss, range $name, CAP $best" $range 0] [static_cap $best] \
        "IAC LN LP dc 0 ac 1" ".control" "ac lin 1 $f $f" "let g = real(1/(v(lp) - v(ln)))" \
        "echo \"gdiff \$&g\"" ".endc"] \n]
    set g [lindex [dict get [echoed [run_deck loss_$name $deckR] gdiff] gdiff] 0]
    if {$g <= 0} { die "range $name: tank conductance $g S with the tail off is not positive" }

    puts "cap_$name = $best"
    puts "f_${name}_ghz = [format %.5f [expr {$f / 1e9}]]"
    puts "a_${name}_v = [format %.5f $amp]"
    puts "rdiff_${name}_ohm = [format %.2f [expr {1.0 / $g}]]"
    puts "step_${name}_mhz = [format %.2f [expr {$step / 1e6}]]"
    if {abs($f - $f0) > $step} {
        die "range $name: [format %.4f [expr {$f / 1e9}]] GHz lies more than one bank step\
            ([format %.1f [expr {$step / 1e6}]] MHz) from 2.44 GHz: the core is not on the IP's tank"
    }
    return [expr {$amp / $target}]
}

set rh [one_range 1]
set rl [one_range 0]
puts "ratio_high = [format %.4f $rh]"
puts "ratio_low = [format %.4f $rl]"
puts "fullscale_ratio = [format %.4f [expr {min($rh, $rl)}]]"
