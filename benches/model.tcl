# model.tcl: the behavioural model (model/timbrel_gm.va, model/timbrel_thr.va) against the transistors, both ranges.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]
set bench_name model.tcl
source [file join $root scripts bench.tcl]
source [file join $root scripts caldeck.tcl]
source [file join $root scripts modeldeck.tcl]

if {[llength $argv] != 0} { die "usage: model.tcl (no arguments)" }
signoff_env
set corner  [env_or_die SIGNOFF_CORNER]
foreach osdi {timbrel_gm timbrel_thr} {
    if {![file readable [file join $root build model $osdi.osdi]]} { die "build/model/$osdi.osdi is missing: make model" }
}

set f0 2.44e9
set w0 [expr {2 * acos(-1) * $f0}]
set vlogic [expr {0.82 * $vddd}]   ;# VDDDL unloaded (xschem/vdddl.sch)
# Tank inductor (benches/include/tank.spice): two 1 nH halves, 1.533 ohm each, in series between LP and LN.
set l_d 2e-9
set r_d 3.066

# Admittance {g b} of the inductor branch at angular frequency w.
proc y_inductor {w} {
    set x [expr {$w * $::l_d}]
    set m [expr {$::r_d * $::r_d + $x * $x}]
    return [list [expr {$::r_d / $m}] [expr {-$x / $m}]]
}
# Resonance (Hz) of the inductor branch with a capacitance c across it: w^2 = 1/(L C) - (R/L)^2.
proc f_res {c} {
    set w2 [expr {1.0 / ($::l_d * $c) - ($::r_d / $::l_d) ** 2}]
    if {$c <= 0 || $w2 <= 0} { die "no resonance with [format %.4g $c] F across the inductor" }
    return [expr {sqrt($w2) / (2 * acos(-1))}]
}
# The CAP code whose resonance, with its measured C plus dc, lies nearest f0.
proc nearest_cap {ccap dc} {
    set cap -1; set best 1e30
    for {set k 0} {$k < [llength $ccap]} {incr k} {
        set e [expr {abs([f_res [expr {[lindex $ccap $k] + $dc}]] - $::f0)}]
        if {$e < $best} { set best $e; set cap $k }
    }
    return $cap
}
# Admittance {g c} across LP-LN without the inductor, from an echoed 1/Z at f0.
proc y_rest {re im} {
    lassign [y_inductor $::w0] gl bl
    return [list [expr {$re - $gl}] [expr {($im - $bl) / $::w0}]]
}

# LP-LN driven at 2.44 GHz with a differential amplitude amp, tail off until ten, then 50 ns at each of codes; each
# slot read over its last 24 periods. Returns, for the tail-off slot and each code, {G C A}: the admittance across
# LP-LN of all but the inductor (conductance, capacitance) and the amplitude there.
proc drive {range_name amp cap codes ten name} {
    global header netlist root range pin_wire dut_line tran_opts tran_vars vddd f0 w0 tstep tmax dir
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
    set deck [join [list "Timbrel model bench: LP-LN driven at [format %.4f $amp] V, $range_name range, CAP $cap" \
        ".include $header" ".include $netlist" ".include $root/spice/timbrel.spice" \
        ".param range=$range en0=0 ten=$ten" ".include $root/benches/include/sources.spice" $pin_wire $dut_line \
        $tran_opts [static_cap $cap] [join $src \n] ".include $root/benches/include/load.spice" \
        "* the drive: each side half the amplitude about VDD, through an ammeter and 1 ohm" \
        "BSP sp VDD V = [expr {$amp / 2}] * sin(2 * 3.14159265358979 * $f0 * time)" "VMP sp lpd 0" "RMP lpd LP 1" \
        "BSN sn VDD V = [expr {-$amp / 2}] * sin(2 * 3.14159265358979 * $f0 * time)" "VMN sn lnd 0" "RMN lnd LN 1" \
        ".save v(lp) v(ln) i(vmp) i(vmn)" ".control" {*}$tran_vars "tran $tstep $tstop 0 $tmax" \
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

# ---- threshold: the loop's threshold at zero mismatch (benches/offset.spice with this corner's models) ------------
# The deck as it stands: the detector and comparator clocked as in the circuit, a binary search on the drive inside one
# transient a range, each decision 250 ns after its step (scripts/modeldeck.tcl, offset_deck: the rewrite and its
# checks; offset_thresholds: the figures read back).
set off [offset_deck [slurp [file join $root benches offset.spice]] $root]
set logT [run_deck thr [join [list "Timbrel model bench: detector and comparator threshold, no mismatch" \
    ".include $header" ".include $netlist" $off] \n]]
set thr [offset_thresholds $logT]

set model_dat {}
set model_params {}
foreach range_name {high low} {
    set range [expr {$range_name eq "high"}]
    set target [expr {$range ? 0.8 : 0.5}]
    set athr [dict get $thr $range_name]

    # ---- bank code nearest 2.44 GHz: tank admittance at code 16, tail on at its balanced bias, each CAP ---------
    set ctl {}
    for {set k 0} {$k < 8} {incr k} {
        for {set b 0} {$b < 3} {incr b} { lappend ctl "alter vcap$b dc = [expr {(($k >> $b) & 1) ? $vddd : 0}]" }
        lappend ctl "op" "ac lin 1 $f0 $f0" "let y = 1 / (v(lp) - v(ln))" "let yr = real(y)" "let yi = imag(y)" \
            "echo \"ycap$k \$&yr \$&yi\""
    }
    set deck [join [list [common "model bench: tank against CAP, $range_name range" "" 1] [static_cap 0] \
        [static_code 16] ".include $root/benches/include/load.spice" "IAC LN LP dc 0 ac 1" \
        ".control" {*}$ctl ".endc"] \n]
    set tags {}; for {set k 0} {$k < 8} {incr k} { lappend tags ycap$k }
    set e [echoed [run_deck capsel_$range_name $deck] $tags]
    set ccap {}
    for {set k 0} {$k < 8} {incr k} { lappend ccap [lindex [y_rest {*}[dict get $e ycap$k]] 1] }
    set cap [nearest_cap $ccap 0.0]

    # The small-signal C at code 16 misses what the swing does to the pair's C: a short drive at code 16 measures the
    # difference at that CAP, and the CAP is chosen again with it.
    set yl [drive $range_name $athr $cap {16} 12e-9 pre]
    set dc [expr {[lindex $yl 1 1] - [lindex $ccap $cap]}]
    set cap2 [nearest_cap $ccap $dc]
    puts "# $range_name range: CAP $cap by the small signal; C under the swing at code 16 differs by\
        [format %+.4f [expr {$dc * 1e12}]] pF: CAP $cap2"
    set cap $cap2

    # ---- small signal at that CAP: tail off, then on at each code (balanced bias) ----------------------------
    set ctl [list "op" "ac lin 1 $f0 $f0" "let y = 1 / (v(lp) - v(ln))" "let yr = real(y)" "let yi = imag(y)" \
        "echo \"yoff \$&yr \$&yi\"" "alterparam en0 = 1" "reset"]
    for {set c 0} {$c < 32} {incr c} {
        for {set b 0} {$b < 5} {incr b} { lappend ctl "alter vcode$b dc = [expr {(($c >> $b) & 1) ? $vddd : 0}]" }
        lappend ctl "op" "let it = i(v.xtank.vct)" "echo \"itail$c \$&it\"" "ac lin 1 $f0 $f0" \
            "let y = 1 / (v(lp) - v(ln))" "let yr = real(y)" "let yi = imag(y)" "echo \"ycode$c \$&yr \$&yi\""
    }
    set deck [join [list [common "model bench: small signal, $range_name range, CAP $cap" "" 0] [static_cap $cap] \
        [static_code 0] ".include $root/benches/include/load.spice" "IAC LN LP dc 0 ac 1" \
        ".control" {*}$ctl ".endc"] \n]
    set tags yoff; for {set c 0} {$c < 32} {incr c} { lappend tags ycode$c itail$c }
    set e [echoed [run_deck ss_$range_name $deck] $tags]
    lassign [y_rest {*}[dict get $e yoff]] goff_ss coff_ss
    set gon {}; set itail {}
    for {set c 0} {$c < 32} {incr c} {
        lappend gon [lindex [y_rest {*}[dict get $e ycode$c]] 0]
        lappend itail [lindex [dict get $e itail$c] 0]
    }

    # ---- large signal: LP-LN driven at the threshold amplitude, f0, tail off for 40 ns and then at five codes -----
    set dcodes {0 8 16 24 31}
    set yls [drive $range_name $athr $cap $dcodes 40e-9 drive]

    # ---- model parameters --------------------------------------------------------------------------------------
    # gpar, cpar: loss and C across LP-LN (all but the inductor) at the threshold amplitude: gpar with the tail off,
    # cpar the mean with the tail on. gm(code) = gpar - G_on(code): the model's net small-signal conductance is the
    # circuit's at its balanced bias, a line in code (least squares). imax(code): the tanh cell's fundamental at the
    # drive amplitude equals the circuit's, (gpar - G(code)) A, at five codes; imax is the line through the two of them
    # whose fundamentals bracket the tank's need at that amplitude, so it is exact on both sides of the calibration.
    lassign [lindex $yls 0] gpar coff_ls aoff
    set csum 0.0
    foreach y [lrange $yls 1 end] { set csum [expr {$csum + [lindex $y 1]}] }
    set cpar [expr {$csum / [llength $dcodes]}]
    set pts {}
    for {set c 0} {$c < 32} {incr c} { lappend pts $c [expr {$gpar - [lindex $gon $c]}] }
    lassign [meas::line_fit $pts] gm0 gm_lsb gm_res
    set fosc [f_res $cpar]
    set gtank [expr {$gpar + [lindex [y_inductor [expr {2 * acos(-1) * $fosc}]] 0]}]
    set pts {}
    set inegs {}
    foreach c $dcodes y [lrange $yls 1 end] {
        lassign $y gc cc ac
        set ineg [expr {($gpar - $gc) * $ac}]
        lappend inegs $ineg
        set gmc [expr {$gm0 + $gm_lsb * $c}]
        if {[catch {model::imax_fit $ac $ineg $gmc} im]} { die "$range_name range, code $c: $im" }
        lappend pts $c $im
        puts "# $range_name range, code $c: the circuit's fundamental [format %.4f [expr {$ineg * 1e3}]] mA at\
            [format %.4f $ac] V (gm [format %.3f [expr {$gmc * 1e3}]] mS): imax [format %.4f [expr {$im * 1e3}]] mA"
    }
    set i [meas::bracket $inegs [expr {$gtank * $athr}]]
    lassign [meas::line_fit [lrange $pts [expr {2 * $i}] [expr {2 * $i + 3}]]] imax0 imax_lsb
    lassign [meas::line_fit $pts] - - imax_res
    puts "# $range_name range: the tank needs [format %.4f [expr {$gtank * $athr * 1e3}]] mA at [format %.4f $athr] V:\
        imax through codes [lindex $dcodes $i] and [lindex $dcodes [expr {$i + 1}]]"

    # The model's steady amplitude against code (describing function), for the logic's bench (scripts/model_table.tcl).
    lappend model_dat "thr $range_name [format %.5f $athr]"
    for {set c 0} {$c < 32} {incr c} {
        set a [model::amp_steady [expr {$gm0 + $gm_lsb * $c}] [expr {max($imax0 + $imax_lsb * $c, 1e-9)}] $gtank]
        lappend model_dat "amp $range_name $c [format %.5f $a]"
    }

    # ---- the model's calibration: tank, tanh cell, threshold cell, the logic through d_cosim ----------------------
    set p [dict create vdd $vdd vddd $vddd vref $vref range $range cap $cap vlogic $vlogic gm0 $gm0 gm_lsb $gm_lsb \
        imax0 $imax0 imax_lsb $imax_lsb cpar $cpar gpar $gpar thr $athr]
    lappend model_params "$range_name $p"
    set mdeck [model_search_deck "calibration, $range_name range" $p 0 model_$range_name.dat]
    set logM [run_deck model_$range_name $mdeck]
    lassign [search_result $logM $vlogic] mcode mdone
    set wm [meas::read_wrdata [file join $dir model_$range_name.dat]]
    set mamp [lindex [meas::envelope [dict get $wm time] [dict get $wm vd] [expr {$mdone + 100e-9}] [expr {$mdone + 300e-9}]] 0]

    run_deck start_$range_name [model_start_deck "start-up at code $mcode, $range_name range" $p $mcode start_$range_name.dat]
    set ws [meas::read_wrdata [file join $dir start_$range_name.dat]]
    set st [dict get $ws time]
    set sfinal [lindex [meas::envelope $st [dict get $ws vd] 300e-9 400e-9] 0]
    set mt90 [meas::t90 $st [dict get $ws vd] 20e-9 $sfinal]

    # ---- the transistors' calibration at the same CAP and corner: run B's deck without the stress figures' kit cells --
    set deck [search_deck "model bench: transistor calibration, $range_name range" $cap $vlogic \
        "v(lp) v(ln) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)" \
        [list {*}[search_measures $vlogic] "let vd = v(lp) - v(ln)" [wrdata_cmds xtor_$range_name.dat vd]] 0]
    set logX [run_deck xtor_$range_name $deck]
    lassign [search_result $logX $vlogic] xcode xdone
    set wx [meas::read_wrdata [file join $dir xtor_$range_name.dat]]
    set xamp [lindex [meas::envelope [dict get $wx time] [dict get $wx vd] [expr {$xdone + 100e-9}] [expr {$xdone + 300e-9}]] 0]

    set r $range_name
    puts "thr_${r}_v = [format %.5f $athr]"
    puts "# thr_${r}_v: the detector and comparator at zero mismatch (schematic), the model's threshold"
    puts "cap_${r} = $cap"
    puts "model_gm0_${r}_ms = [format %.4f [expr {$gm0 * 1e3}]]"
    puts "model_gm_lsb_${r}_ms = [format %.5f [expr {$gm_lsb * 1e3}]]"
    puts "model_imax0_${r}_ma = [format %.4f [expr {$imax0 * 1e3}]]"
    puts "model_imax_lsb_${r}_ma = [format %.5f [expr {$imax_lsb * 1e3}]]"
    puts "model_gpar_${r}_ms = [format %.4f [expr {$gpar * 1e3}]]"
    puts "model_cpar_${r}_pf = [format %.4f [expr {$cpar * 1e12}]]"
    puts "# model parameters from the extracted core's block runs at this corner; fit residuals: gm\
        [format %.3f [expr {$gm_res * 1e3}]] mS; a least-squares line through all five imax would leave\
        [format %.4f [expr {$imax_res * 1e3}]] mA"
    puts "itail_code16_${r}_ma = [format %.4f [expr {[lindex $itail 16] * 1e3}]]"
    puts "model_code_${r} = $mcode"
    puts "model_amp_${r}_v = [format %.5f $mamp]"
    puts "model_t90_${r}_ns = [format %.2f [expr {$mt90 * 1e9}]]"
    puts "# model_code_${r}, model_amp_${r}_v, model_t90_${r}_ns: from the model (timbrel_gm, timbrel_thr, the logic through d_cosim)"
    puts "xtor_code_${r} = $xcode"
    puts "xtor_amp_${r}_v = [format %.5f $xamp]"
    puts "# xtor_code_${r}, xtor_amp_${r}_v: from the transistors (extracted core) with the same logic build"
    puts "err_${r}_pct = [format %.3f [meas::err_pct $mamp $xamp]]"
    puts "# err_${r}_pct: the model's calibrated amplitude against the transistors', magnitude, same corner and run"
}

set f [open [file join $dir model_params.dat] w]
puts $f "# model parameters, corner $corner (benches/model.tcl): RANGE then a dict of scripts/modeldeck.tcl's keys"
puts $f [join $model_params \n]
close $f
set f [open [file join $dir model_amp.dat] w]
puts $f "# model amplitude against code and threshold, corner $corner (benches/model.tcl)"
puts $f [join $model_dat \n]
close $f
