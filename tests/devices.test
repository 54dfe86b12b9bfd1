# Tests of scripts/devices.tcl: flattening, ngspice node names, worst pair in both orders, garbled inputs.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts devices.tcl]
set cases [file join $here cases]
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

set subs [dev::read_subckts [slurp [file join $cases devices_top.spice]]]
set devs [dev::devices $subs "xdut vdd out 0 mid"]

test flatten-names {kit MOS devices with ngspice's hierarchical node names} -body {
    set devs
} -result {{xdut.xm2 sg13_hv_pmos hv {out xdut.g vdd vdd}} {xdut.xl1.xm1 sg13_lv_nmos lv {out xdut.g 0 0}}}
test pairs {unique node pairs, equal nodes left out} -body {
    lsort [dev::node_pairs $devs]
} -result [lsort {{out xdut.g} {out vdd} {vdd xdut.g} {0 out} {0 xdut.g}}]
set maxima [dict create {out xdut.g} 1.1 {out vdd} 2.9 {vdd xdut.g} 1.0 {0 out} 1.35 {0 xdut.g} 0.4]
test stress-worst {the worst pair of each rating, with device and terminals} -body {
    dev::stress $devs $maxima
} -result {hv {2.9 xdut.xm2 sg13_hv_pmos ds} lv {1.35 xdut.xl1.xm1 sg13_lv_nmos ds}}
test stress-order {the same worst with the devices in the other order} -body {
    dev::stress [lreverse $devs] $maxima
} -result {lv {1.35 xdut.xl1.xm1 sg13_lv_nmos ds} hv {2.9 xdut.xm2 sg13_hv_pmos ds}}
test stress-unequal {a larger gate-source value wins over the drain-source one} -body {
    dict get [dev::stress $devs [dict replace $maxima {0 xdut.g} 1.5]] lv
} -result {1.5 xdut.xl1.xm1 sg13_lv_nmos gs}
test stress-missing {a pair with no measured maximum fails} -body {
    dev::stress $devs [dict remove $maxima {0 out}]
} -returnCodes error -match glob -result {*no maximum measured*}
test undefined {an undefined subcircuit fails} -body {
    dev::devices [dev::read_subckts [slurp [file join $cases devices_undefined.spice]]] "xdut vdd out 0 mid"
} -returnCodes error -match glob -result {*nosuchcell is not defined*}
test ports {an instance with the wrong node count fails} -body {
    dev::devices $subs "xdut vdd out mid"
} -returnCodes error -match glob -result {*has 3 ports*}
test unclosed {a .subckt with no .ends fails} -body {
    dev::read_subckts ".subckt a b c\nxm1 b c c c sg13_lv_nmos"
} -returnCodes error -match glob -result {*no .ends*}
test params-known {the parameters of a device two levels down} -body {
    set p [dev::instance_params $subs "xdut vdd out 0 mid" xdut.xl1.xm1]
    list [dict get $p w] [dict get $p l] [dict get $p ng]
} -result {1u 0.13u 1}
test params-continued {parameters on a continuation line} -body {
    dict get [dev::instance_params $subs "xdut vdd out 0 mid" xdut.xm2] w
} -result 2u
test params-missing {a path that names no instance fails} -body {
    dev::instance_params $subs "xdut vdd out 0 mid" xdut.xl1.xm9
} -returnCodes error -match glob -result {*no instance xm9 in leaf*}
test params-other-top {a path below another top instance fails} -body {
    dev::instance_params $subs "xdut vdd out 0 mid" xref.xm2
} -returnCodes error -match glob -result {*is not below xdut*}
cleanupTests
