# cal.tcl high|low: the calibration bench of one range, whole circuit on transistors with the search logic.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts devices.tcl]
set bench_name cal.tcl
source [file join $root scripts bench.tcl]
source [file join $root scripts caldeck.tcl]
source [file join $root scripts tank.tcl]

if {[llength $argv] != 1 || [lindex $argv 0] ni {high low}} { die "usage: cal.tcl high|low" }
set range_name [lindex $argv 0]
set range [expr {$range_name eq "high" ? 1 : 0}]
signoff_env
set temp_k  [expr {[env_or_die SIGNOFF_TEMP] + 273.15}]

set f0 2.44e9
set fm 1e6
set q_inductor 10.0

# ---- the CAP code: the tank's resonance at each code, from an .ac plus one large-signal correction ---------------
# The tank's admittance at 2.44 GHz from an .ac at each CAP code with the tail on at code 16 (tank::cap_code, its
# balanced bias), then LP-LN driven at the range's target amplitude at the code so chosen: what the swing does to the
# pair's C is added to every code's, and the code nearest 2.44 GHz chosen again (tank::cap_choice). fcapK_ghz: the
# resonance of each code with that correction (an .ac figure free of the transient's integration error; run B's
# frequency, freq_ghz, stays the frequency rows' figure).
set target [expr {$range ? 0.8 : 0.5}]
lassign [tank::cap_choice $range_name $target] bestcap ccap dcap
puts "fcap_code = $tank::cap_code"
for {set k 0} {$k < 8} {incr k} {
    puts "fcap${k}_ghz = [format %.5f [expr {[tank::f_res [expr {[lindex $ccap $k] + $dcap}]] / 1e9}]]"
}
puts "cap = $bestcap"

# ---- run B: the calibration transient with the search logic ----------------------------------------------
set logic_vlogic [expr {0.82 * $vddd}]   ;# VDDDL unloaded (xschem/vdddl.sch)
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set top [dev::read_subckts [join [list [slurp $netlist] [slurp $root/spice/timbrel.spice] \
    [slurp $stdcells] [slurp $root/benches/include/logic_cells.spice]] \n] ip]
# Every MOS device of the IP, and the representative logic cells on their rail; not the bench's buffer loads.
set devices [concat [dev::devices $top $dut_line] [dev::devices $top "XREP CLKL CMP ENL VDDDL 0 logic_cells"]]
if {[llength $devices] < 20} { die "only [llength $devices] MOS devices found below XDUT: the netlist is not the circuit" }
set pairs [dev::node_pairs $devices]

# The pair devices: one on each side, an hv NMOS of the core with its drain on the tank node (LP, LN) and its source on
# the core's tail node, for V_DS/V_ov (the schematic's xpair devices, or their fingers in the extracted core).
set pairdev {}
foreach side {lp ln} {
    foreach d $devices {
        lassign $d name model r n
        if {[string match xdut.xcore.* $name] && $model eq "sg13_hv_nmos" && [lindex $n 0] eq $side \
                && [lindex $n 2] eq "xdut.xcore.tail"} {
            lappend pairdev [list $name {*}[lrange $n 0 2]]
            break
        }
    }
}
if {[llength $pairdev] != 2} { die "no hv NMOS of the core with its drain on each tank node and its source on its tail" }

set nodes [dict create lp 1 ln 1 done 1 code0 1 code1 1 code2 1 code3 1 code4 1]
# The tail DAC's gate line and bit gates, for the record of each code step (runB.dat): the extracted core names them
# xtail_ge, xtail_gb0 ..., the schematic xtail.ge ...
# (vectors line_ge, line_gb0 ...: a vector named ge would read as ngspice's operator).
set gatenodes {}
foreach n {ge gb0 gb1 gb2 gb3 gb4} {
    set x [expr {[regexp -nocase "\\yxtail_$n\\y" [slurp $netlist]] ? "xdut.xcore.xtail_$n" : "xdut.xcore.xtail.$n"}]
    dict set nodes $x 1
    lappend gatenodes "let line_$n = v($x)"
}
foreach p $pairs { foreach n $p { if {$n ne "0"} { dict set nodes $n 1 } } }
foreach p $pairdev { foreach n [lrange $p 1 3] { dict set nodes $n 1 } }
set saves "v([join [dict keys $nodes] {) v(}])"
set stress_cmds {}
set i 0
foreach p $pairs {
    lassign $p a b
    set expr [expr {$a eq "0" ? "v($b)" : ($b eq "0" ? "v($a)" : "v($a) - v($b)")}]
    lappend stress_cmds "let st = vecmax(abs($expr))" "echo \"pair $a $b \$&st\""
}
set pv {}
set k 0
foreach p $pairdev {
    lassign $p name d g s
    lappend pv "let pd$k = v($d)" "let pg$k = v($g)" "let ps$k = v($s)"
    incr k
}
set deckB [search_deck "run B: calibration, $range_name range" $bestcap $logic_vlogic \
    "$saves i(vsup) i(vsupd) i(vsref) i(v.xtank.vct)" [list {*}[search_measures $logic_vlogic] {*}$stress_cmds \
    "let vd = v(lp) - v(ln)" "let isup = i(vsup)" "let isupd = i(vsupd)" "let isref = i(vsref)" \
    "let ict = i(v.xtank.vct)" {*}$pv \
    "let codev = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4)) / $logic_vlogic" \
    {*}$gatenodes \
    [wrdata_cmds runB.dat "vd isup isupd isref ict pd0 pg0 ps0 pd1 pg1 ps1 codev line_ge line_gb0 line_gb1 line_gb2 line_gb3 line_gb4"]]]
set logB [run_deck runB $deckB]
lassign [search_result $logB $logic_vlogic] code tdone
set t0 [expr {$tdone + 100e-9}]
set t1 [expr {$tdone + 300e-9}]

# Stress maxima: one line a node pair, each read back.
set maxima [dict create]
foreach line [split $logB \n] {
    if {[regexp {^pair (\S+) (\S+) (\S+)$} $line -> a b v]} {
        if {![string is double -strict $v]} { die "stress of $a $b reads '$v'" }
        dict set maxima [lsort [list $a $b]] $v
    }
}
if {[dict size $maxima] != [llength $pairs]} { die "[dict size $maxima] stress maxima read for [llength $pairs] node pairs" }
set stress [dev::stress $devices $maxima]

set wb [meas::read_wrdata [file join $dir runB.dat]]
set t [dict get $wb time]
set vd [dict get $wb vd]
lassign [meas::envelope $t $vd $t0 $t1] amp env_pp
set fB [meas::frequency $t $vd $t0 $t1]
set n [llength $t]
set pw [meas::mean_power $t [list [lrepeat $n $vdd] [lrepeat $n $vddd] [lrepeat $n $vref]] \
    [list [dict get $wb isup] [dict get $wb isupd] [dict get $wb isref]] $t0 $t1]
set pvdd [meas::mean_power $t [list [lrepeat $n $vdd]] [list [dict get $wb isup]] $t0 $t1]
# Tail current: the tank's centre-tap current (the only DC path into LP and LN), mean over the window.
set itail [expr {-[meas::mean_power $t [list [lrepeat $n 1.0]] [list [dict get $wb ict]] $t0 $t1]}]
if {$itail <= 0} { die "run B: the tank's centre-tap current reads [format %.4g $itail] A, not a tail current" }

# V_T of a lone pair finger (max-gm extrapolation at V_DS = 50 mV, V_SB = mean tail voltage in the window): one finger
# of the LP-side pair device found above, W/ng by L.
set pp [dev::instance_params $top $dut_line [lindex $pairdev 0 0]]
foreach k {w l} { if {![dict exists $pp $k]} { die "pair device [lindex $pairdev 0 0] has no $k" } }
set ngf [expr {[dict exists $pp ng] ? [dict get $pp ng] : 1}]
regsub {u$} [dict get $pp w] e-6 wv
regsub {u$} [dict get $pp l] e-6 lv
if {![string is double -strict $wv] || ![string is double -strict $lv] || ![string is integer -strict $ngf]} {
    die "pair device [lindex $pairdev 0 0]: w [dict get $pp w], l [dict get $pp l], ng $ngf not read"
}
set fingerparams "w=[expr {$wv / $ngf}] l=$lv ng=1 m=1"
lassign [meas::window $t $t0 $t1] a b
set vs_sum 0.0
foreach x [lrange [dict get $wb ps0] $a $b] { set vs_sum [expr {$vs_sum + $x}] }
set vtail [expr {$vs_sum / ($b - $a + 1)}]
set deckV [join [list "Timbrel lone pair finger for V_T" ".include $header" \
    "VD d 0 [expr {$vtail + 0.05}]" "VG g 0 0" "VS s 0 $vtail" \
    "XM d g s 0 sg13_hv_nmos $fingerparams" \
    ".control" "dc vg [format %.4f $vtail] [format %.4f [expr {$vtail + 1.5}]] 0.005" \
    "let id = -i(vd)" "let vgs = v(g) - [format %.6f $vtail]" [wrdata_cmds vt.dat "vgs id"] ".endc"] \n]
run_deck vt $deckV
set wv [meas::read_wrdata [file join $dir vt.dat]]
set vt [meas::vt_maxgm [dict get $wv vgs] [dict get $wv id] 0.05]
set devs {}
foreach k {0 1} {
    lappend devs [list [lindex $pairdev $k 0] [dict get $wb pd$k] [dict get $wb pg$k] [dict get $wb ps$k]]
}
# One steady period at the end of the window.
set period [expr {1.0 / $fB}]
lassign [meas::vds_vov_min $t $devs $vt [expr {$t1 - $period}] $t1] vdsvov vdsvov_dev

# Envelope and code against time for the datasheet's plot (scripts/plot_cal.tcl): one row a cycle.
set f [open [file join $dir envelope.dat] w]
puts $f "# time_ns peak_v code   (run B, $range_name range, corner $::env(SIGNOFF_CORNER))"
set codev [dict get $wb codev]
set i 0
foreach p [meas::cycle_peaks $t $vd 25e-9 [lindex $t end]] {
    lassign $p tc pk
    while {$i < $n - 1 && [lindex $t $i] < $tc} { incr i }
    puts $f [format "%.3f %.5f %.2f" [expr {$tc * 1e9}] $pk [lindex $codev $i]]
}
close $f

# ---- the search's code steps and trials ----------------------------------------------------------------------
# Each code step: the least envelope in the 100 ns after it against the lesser of the envelope just before it and the
# level it settles to (step_dip_pct, the worst step), and the tail current (the centre tap's, the only DC path into the
# tank) 20 ns after it against its settled value (step_itail_pct). Each trial: the envelope at its decision (mean cycle
# peak over the 10 ns before the comparator's decision, the clock's falling edge 50 ns before the rising edge that reads
# it) and the decision; the decisions bracket the loop's threshold.
set rec [meas::search_record $t $vd [dict get $wb ict] $codev $period $code $tdone]
foreach st [dict get $rec steps] {
    lassign $st from to ts sf
    puts [format "# step %2d -> %2d at %.1f ns: envelope %.4f V before, %.4f V settled, least %.4f V (dip %.2f %%); %s" \
        $from $to [expr {$ts * 1e9}] [dict get $sf before] [dict get $sf settled] [dict get $sf least] \
        [dict get $sf dip_pct] [format "tail %.4f mA at +20 ns, %.4f mA settled (%.2f %%)" \
        [expr {[dict get $sf i20] * 1e3}] [expr {[dict get $sf iset] * 1e3}] [dict get $sf itail_pct]]]
}
set k 0
foreach tr [dict get $rec trials] {
    lassign $tr c cmp a
    incr k
    puts "trial${k}_code = $c"
    puts "trial${k}_amp_v = [format %.5f $a]"
    puts "trial${k}_cmp = $cmp"
}
lassign [dict get $rec bracket] thrlo thrhi
if {$thrlo ne ""} { puts "thr_lo_v = [format %.5f $thrlo]" } else { puts "# thr_lo_v: no trial read below the threshold" }
if {$thrhi ne ""} { puts "thr_hi_v = [format %.5f $thrhi]" } else { puts "# thr_hi_v: no trial read above the threshold" }
puts "step_dip_pct = [format %.3f [dict get $rec dip_pct]]"
puts "# step_dip_pct set by the step [dict get $rec dip_at]"
puts "step_itail_pct = [format %.3f [dict get $rec itail_pct]]"
puts "# step_itail_pct set by the step [dict get $rec itail_at]"

puts "code = $code"
puts "amp_v = [format %.5f $amp]"
puts "centre_pct = [format %.3f [expr {abs($amp / $target - 1.0) * 100.0}]]"
puts "env_pp_pct = [format %.4f $env_pp]"
puts "freq_err_pct = [format %.4f [meas::freq_err_pct $fB $f0]]"
puts "freq_ghz = [format %.5f [expr {$fB / 1e9}]]"
puts "power_mw = [format %.4f [expr {$pw * 1e3}]]"
puts "power_vdd_mw = [format %.4f [expr {$pvdd * 1e3}]]"
puts "itail_ma = [format %.4f [expr {$itail * 1e3}]]"
puts "vt_pair_v = [format %.4f $vt]"
puts "vtail_v = [format %.4f $vtail]"
puts "vds_vov_min = [format %.4f $vdsvov]"
puts "# vds_vov_min set by $vdsvov_dev"
puts "done_ns = [format %.1f [expr {$tdone * 1e9}]]"
foreach r {hv lv} {
    if {![dict exists $stress $r]} { die "no $r device in the circuit" }
    lassign [dict get $stress $r] v name model terms
    puts "vmax_${r}_v = [format %.4f $v]"
    puts "# vmax_${r}_v set by $name ($model), terminals $terms"
}

# ---- run C: start-up at the calibrated code ----------------------------------------------------------------
set tstopC 250e-9
set deckC [join [list [common "run C: start-up at code $code" ""] [static_cap $bestcap] [static_code $code] \
    ".include $root/benches/include/load.spice" ".include $root/benches/include/kick.spice" \
    ".save v(lp) v(ln)" ".control" {*}$tran_vars "tran $tstep $tstopC 0 $tmax" "let vd = v(lp) - v(ln)" \
    [wrdata_cmds runC.dat vd] ".endc"] \n]
run_deck runC $deckC
set wc [meas::read_wrdata [file join $dir runC.dat]]
set t [dict get $wc time]
set vd [dict get $wc vd]
set final [lindex [meas::envelope $t $vd 200e-9 $tstopC] 0]
puts "t90_ns = [format %.2f [expr {[meas::t90 $t $vd 20e-9 $final] * 1e9}]]"

# ---- noise: device densities at the balanced bias, tank loss from an .ac with the tail off -----------------
# The tank's inductors are ideal here and the nodes are held by a noiseless 1 ohm sense resistor, so the output
# density is the IP's device noise current alone (S_i = S_v / R^2); the bench's buffer loads are left out.
set deckN [join [list "Timbrel noise at the balanced bias, code $code" ".include $header" ".include $netlist" \
    ".include $root/spice/timbrel.spice" \
    ".param range=$range en0=1 ten=1u" ".include $root/benches/include/sources.spice" $pin_wire \
    [static_cap $bestcap] [static_code $code] \
    "LHP VDD LP 1n" "LHN VDD LN 1n" "RSENSE LP LN 1 noisy=0" $dut_line \
    "* .noise needs an input source with an AC value; this one drives nothing, only onoise is read." \
    "VNZ NZ 0 dc 0 ac 1" "RNZ NZ 0 1k noisy=0" \
    ".control" "set sqrnoise" "noise v(lp,ln) vnz lin 1 $f0 $f0" "setplot noise1" "let sv = onoise_spectrum" \
    "echo \"sv \$&sv\"" ".endc"] \n]
set logN [run_deck noise $deckN]
# With sqrnoise set, onoise_spectrum is a density in V^2/Hz (without it, V/sqrt(Hz)); across 1 ohm it is A^2/Hz.
set sv [lindex [dict get [echoed $logN sv] sv] 0]
if {$sv <= 0} { die "the device noise density reads $sv V^2/Hz" }
set si [expr {$sv / 1.0}]
set deckR [join [list [common "tank loss with the tail off, code $code" ""] [static_cap $bestcap] [static_code $code] \
    ".include $root/benches/include/load.spice" "IAC LN LP dc 0 ac 1" \
    ".control" "ac lin 1 $fB $fB" "let z = v(lp) - v(ln)" "let g = real(1/z)" "echo \"gdiff \$&g\"" ".endc"] \n]
set logR [run_deck tankloss $deckR]
set gdiff [lindex [dict get [echoed $logR gdiff] gdiff] 0]
if {$gdiff <= 0} { die "tank conductance $gdiff S is not positive with the tail off" }
set rdiff [expr {1.0 / $gdiff}]
# The same .ac with the tail on at the calibrated code, at the balanced operating point (no oscillation in an .op):
# the net conductance; the pair's negative conductance against the loaded tank is (g_off - g_on) / g_off.
set deckS [join [list [common "tank with the tail on, code $code" "" 1] [static_cap $bestcap] [static_code $code] \
    ".include $root/benches/include/load.spice" "IAC LN LP dc 0 ac 1" \
    ".control" "op" "let vtb = v(xdut.xcore.tail)" "echo \"vtail \$&vtb\"" \
    "ac lin 1 $fB $fB" "let z = v(lp) - v(ln)" "let g = real(1/z)" "echo \"gnet \$&g\"" ".endc"] \n]
set logS [run_deck tankon $deckS]
set es [echoed $logS {vtail gnet}]
set gnet [lindex [dict get $es gnet] 0]
puts "gm_ratio = [format %.4f [expr {($gdiff - $gnet) / $gdiff}]]"
puts "vtail_bal_v = [format %.4f [lindex [dict get $es vtail] 0]]"
puts "eta = [format %.4f [expr {$amp / ($itail * $rdiff)}]]"
set ql [expr {$rdiff / (2 * acos(-1) * $fB * 2e-9)}]
set F [meas::noise_factor $si $temp_k $rdiff]
set ps [expr {$amp * $amp / (2.0 * $rdiff)}]
set pn [meas::leeson_dbc $F $temp_k $ps $fB $fm $ql]
puts "si_dev_a2hz = [format %.4e $si]"
puts "rdiff_ohm = [format %.2f $rdiff]"
puts "noise_factor = [format %.3f $F]"
puts "pn_dbc = [format %.2f $pn]"
puts "ode_db = [format %.2f [meas::ode_db $pn $temp_k $pvdd $q_inductor $fB $fm]]"
