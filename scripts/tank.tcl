# The tank's resonance and the bank code nearest 2.44 GHz, shared by the cal and model benches: the admittance of the
# off-core inductor (benches/include/tank.spice), the resonance of a capacitance across it, and the choice of the CAP
# code from an .ac at each code plus one large-signal correction. Procedures of namespace tank; the benches' decks
# come from scripts/caldeck.tcl (common, static_cap, static_code) and scripts/bench.tcl (run_deck, echoed).

namespace eval tank {
    # Tank inductor: two 1 nH halves, 1.533 ohm each, in series between LP and LN.
    variable l_d 2e-9
    variable r_d 3.066
    variable f0 2.44e9
    # The tail code at which the CAP code is chosen: mid-scale, its balanced bias in both ranges.
    variable cap_code 16
}

# Admittance {g b} of the inductor branch at angular frequency w.
proc tank::y_inductor {w} {
    variable l_d
    variable r_d
    set x [expr {$w * $l_d}]
    set m [expr {$r_d * $r_d + $x * $x}]
    return [list [expr {$r_d / $m}] [expr {-$x / $m}]]
}

# Resonance (Hz) of the inductor branch with a capacitance c across it: w^2 = 1/(L C) - (R/L)^2.
proc tank::f_res {c} {
    variable l_d
    variable r_d
    if {![string is double -strict $c] || $c <= 0} { error "no resonance with a capacitance of '$c' F across the inductor" }
    set w2 [expr {1.0 / ($l_d * $c) - ($r_d / $l_d) ** 2}]
    if {$w2 <= 0} { error "no resonance with [format %.4g $c] F across the inductor" }
    return [expr {sqrt($w2) / (2 * acos(-1))}]
}

# The index of the capacitance in ccap whose resonance, with dc added, lies nearest f0.
proc tank::nearest_cap {ccap dc} {
    variable f0
    if {[llength $ccap] == 0} { error "no capacitance to choose from" }
    set cap -1; set best 1e30
    for {set k 0} {$k < [llength $ccap]} {incr k} {
        set e [expr {abs([f_res [expr {[lindex $ccap $k] + $dc}]] - $f0)}]
        if {$e < $best} { set best $e; set cap $k }
    }
    return $cap
}

# Admittance {g c} across LP-LN without the inductor, from 1/Z = re + j im at f0 with the inductor in place.
proc tank::y_rest {re im} {
    variable f0
    set w0 [expr {2 * acos(-1) * $f0}]
    lassign [y_inductor $w0] gl bl
    return [list [expr {$re - $gl}] [expr {($im - $bl) / $w0}]]
}

# LP-LN driven at f0 with a differential amplitude amp, tail off until ten, then 50 ns at each of codes; each slot
# read over its last 24 periods. Returns, for the tail-off slot and each code, {G C A}: the admittance across LP-LN of
# all but the inductor (conductance, capacitance) and the amplitude there. step: the transient's largest step.
proc tank::drive {range_name amp cap codes ten name {step ""}} {
    global header netlist root range pin_wire dut_line tran_opts tran_vars vddd tstep tmax dir
    variable f0
    if {$step eq ""} { set step $tmax }
    set w0 [expr {2 * acos(-1) * $f0}]
    set slot 50e-9
    set tstop [expr {$ten + [llength $codes] * $slot}]
    set src {}
    for {set b 0} {$b < 5} {incr b} {
        set pwl "0 0"
        set level 0
        set s 0
        foreach c $codes {
            set ts [expr {$ten + $s * $slot}]
            set want [expr {($c >> $b) & 1}]
            if {$want != $level} {
                append pwl " [format %.6g $ts] [expr {$level ? $vddd : 0}] [format %.6g [expr {$ts + 200e-12}]] [expr {$want ? $vddd : 0}]"
                set level $want
            }
            incr s
        }
        lappend src "VCODE$b CODE${b}_s 0 PWL($pwl)\nRCODE$b CODE${b}_s CODE$b 500"
    }
    set deck [join [list "Timbrel: LP-LN driven at [format %.4f $amp] V, $range_name range, CAP $cap" \
        ".include $header" ".include $netlist" ".include $root/spice/timbrel.spice" \
        ".param range=$range en0=0 ten=$ten" ".include $root/benches/include/sources.spice" $pin_wire $dut_line \
        $tran_opts [static_cap $cap] [join $src \n] ".include $root/benches/include/load.spice" \
        "* the drive: each side half the amplitude about VDD, through an ammeter and 1 ohm" \
        "BSP sp VDD V = [expr {$amp / 2}] * sin(2 * 3.14159265358979 * $f0 * time)" "VMP sp lpd 0" "RMP lpd LP 1" \
        "BSN sn VDD V = [expr {-$amp / 2}] * sin(2 * 3.14159265358979 * $f0 * time)" "VMN sn lnd 0" "RMN lnd LN 1" \
        ".save v(lp) v(ln) i(vmp) i(vmn)" ".control" {*}$tran_vars "tran $tstep $tstop 0 $step" \
        "let vd = v(lp) - v(ln)" "let id = (i(vmp) - i(vmn)) / 2" [wrdata_cmds ${name}_$range_name.dat "vd id"] \
        ".endc"] \n]
    run_deck ${name}_$range_name $deck
    set wd [meas::read_wrdata [file join $dir ${name}_$range_name.dat]]
    set t [dict get $wd time]
    set out {}
    for {set s 0} {$s <= [llength $codes]} {incr s} {
        set t1 [expr {$ten + $s * $slot}]
        set t0 [expr {$t1 - 24 / $f0}]
        lassign [meas::fundamental $t [dict get $wd vd] $f0 $t0 $t1] va vb
        lassign [meas::fundamental $t [dict get $wd id] $f0 $t0 $t1] ia ib
        # Y = I/V with phasors a + jb
        set m [expr {$va * $va + $vb * $vb}]
        lappend out [list [expr {($ia * $va + $ib * $vb) / $m}] [expr {($ib * $va - $ia * $vb) / $m / $w0}] [expr {sqrt($m)}]]
    }
    return $out
}

# The CAP code of a range: the tank's admittance at f0 at each code from an .ac (tail on at tank::cap_code, its balanced
# bias), the capacitance across LP-LN of all but the inductor; the code nearest f0 by it; then LP-LN driven at the
# amplitude amp at that code and tank::cap_code (the large-signal correction: what the swing does to the pair's C), and the
# code chosen again with that difference added to every code's C. The drive's step is 5 ps, so that the trapezoidal
# rule's error in the capacitor currents, (w0 h)^2 / 12 = 0.05 %, stays below the 0.1 % that a frequency figure may
# carry (at the benches' 14 ps it is 0.38 %). Returns {cap ccap dc}: the code, the small-signal C of each code, and the
# correction.
proc tank::cap_choice {range_name amp} {
    global root vddd
    set ctl {}
    for {set k 0} {$k < 8} {incr k} {
        for {set b 0} {$b < 3} {incr b} { lappend ctl "alter vcap$b dc = [expr {(($k >> $b) & 1) ? $vddd : 0}]" }
        lappend ctl "op" "ac lin 1 $tank::f0 $tank::f0" "let y = 1 / (v(lp) - v(ln))" "let yr = real(y)" \
            "let yi = imag(y)" "echo \"ycap$k \$&yr \$&yi\""
    }
    set deck [join [list [common "tank against CAP, $range_name range" "" 1] [static_cap 0] \
        [static_code $tank::cap_code] ".include $root/benches/include/load.spice" "IAC LN LP dc 0 ac 1" \
        ".control" {*}$ctl ".endc"] \n]
    set tags {}; for {set k 0} {$k < 8} {incr k} { lappend tags ycap$k }
    set e [echoed [run_deck capsel_$range_name $deck] $tags]
    set ccap {}
    for {set k 0} {$k < 8} {incr k} { lappend ccap [lindex [y_rest {*}[dict get $e ycap$k]] 1] }
    set cap [nearest_cap $ccap 0.0]
    set yl [drive $range_name $amp $cap [list $tank::cap_code] 12e-9 pre 5e-12]
    set dc [expr {[lindex $yl 1 1] - [lindex $ccap $cap]}]
    set cap2 [nearest_cap $ccap $dc]
    puts "# $range_name range: CAP $cap by the small signal; C under a swing of [format %.3f $amp] V at code $tank::cap_code\
        differs by [format %+.4f [expr {$dc * 1e12}]] pF: CAP $cap2"
    return [list $cap2 $ccap $dc]
}
