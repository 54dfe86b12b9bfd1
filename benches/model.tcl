# model.tcl: the behavioural model (model/timbrel_gm.va, model/timbrel_thr.va) against the transistors, both ranges.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]
set bench_name model.tcl
source [file join $root scripts bench.tcl]
source [file join $root scripts caldeck.tcl]
source [file join $root scripts modeldeck.tcl]
source [file join $root scripts tank.tcl]

if {[llength $argv] != 0} { die "usage: model.tcl (no arguments)" }
signoff_env
set corner  [env_or_die SIGNOFF_CORNER]
foreach osdi {timbrel_gm timbrel_thr} {
    if {![file readable [file join $root build model $osdi.osdi]]} { die "build/model/$osdi.osdi is missing: make model" }
}

set f0 $tank::f0
set vlogic [expr {0.82 * $vddd}]   ;# VDDDL unloaded (xschem/vdddl.sch)

# The decks run in three lanes at once, one ngspice thread each: the threshold deck; each range's transistor
# calibration, started once its CAP code is known; and the model's block runs and calibrations in turn. The
# figures do not depend on the lanes: each deck runs as it would one after another.

# ---- threshold: the loop's threshold at zero mismatch (benches/offset.spice with this corner's models) ------------
# The deck as it stands: the detector and comparator clocked as in the circuit, a binary search on the drive inside one
# transient a range, each decision 250 ns after its step (scripts/modeldeck.tcl, offset_deck: the rewrite and its
# checks; offset_thresholds: the figures read back).
set off [offset_deck [slurp [file join $root benches offset.spice]] $root]
set hT [run_start thr [join [list "Timbrel model bench: detector and comparator threshold, no mismatch" \
    ".include $header" ".include $netlist" $off] \n]]

# ---- the CAP code of each range (scripts/tank.tcl: .ac at each code, one large-signal correction at the range's
# target amplitude, as the cal benches choose it); then the transistors' calibration at that CAP, in the background:
# run B's deck without the stress figures' kit cells ----------------------------------------------------------------
set caps [dict create]
set hX [dict create]
foreach range_name {high low} {
    set range [expr {$range_name eq "high"}]
    set cap [lindex [tank::cap_choice $range_name [expr {$range ? 0.8 : 0.5}]] 0]
    dict set caps $range_name $cap
    set deck [search_deck "model bench: transistor calibration, $range_name range" $cap $vlogic \
        "v(lp) v(ln) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)" \
        [list {*}[search_measures $vlogic] "let vd = v(lp) - v(ln)" [wrdata_cmds xtor_$range_name.dat vd]] 0]
    dict set hX $range_name [run_start xtor_$range_name $deck]
}
set thr [offset_thresholds [run_finish $hT]]

set model_dat {}
set model_params {}
foreach range_name {high low} {
    set range [expr {$range_name eq "high"}]
    set target [expr {$range ? 0.8 : 0.5}]
    set athr [dict get $thr $range_name]

    set cap [dict get $caps $range_name]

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
    lassign [tank::y_rest {*}[dict get $e yoff]] goff_ss coff_ss
    set gon {}; set itail {}
    for {set c 0} {$c < 32} {incr c} {
        lappend gon [lindex [tank::y_rest {*}[dict get $e ycode$c]] 0]
        lappend itail [lindex [dict get $e itail$c] 0]
    }

    # ---- large signal: LP-LN driven at the threshold amplitude, f0, tail off for 40 ns and then at five codes -----
    set dcodes {0 8 16 24 31}
    set yls [tank::drive $range_name $athr $cap $dcodes 40e-9 drive]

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
    set fosc [tank::f_res $cpar]
    set gtank [expr {$gpar + [lindex [tank::y_inductor [expr {2 * acos(-1) * $fosc}]] 0]}]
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

    # ---- the transistors' calibration at the same CAP and corner, started above ---------------------------------
    set logX [run_finish [dict get $hX $range_name]]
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
