# Kit MOS devices below one instance, with their ngspice node names, for the stress figures.

namespace eval dev {
    # Kit MOS devices judged by the stress rows, by rating.
    variable rating {sg13_lv_nmos lv sg13_lv_pmos lv sg13_hv_nmos hv sg13_hv_pmos hv
                     sg13_lv_rf_nmos lv sg13_lv_rf_pmos lv sg13_hv_rf_nmos hv sg13_hv_rf_pmos hv}
    # Kit primitives that carry no MOS rating: passed over.
    variable passive {rppd rhigh rsil cap_cmim cap_rfcmim dantenna dpantenna}
}

# Fail with an error that names the input.
proc dev::fail {msg} { return -code error -errorcode {DEV} "devices: $msg" }

# Subcircuits of SPICE text: dict name -> {ports {..} lines {{word ..} ..}}, names and nodes in lower case.
proc dev::read_subckts {text {source text}} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {+*} $line]} {
            if {![llength $joined]} { fail "$source: continuation before any line" }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set subs [dict create]
    set cur ""
    foreach line $joined {
        regsub {(^|\s)(\$|;).*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $w 0] {
            .subckt {
                if {$cur ne ""} { fail "$source: .subckt [lindex $w 1] inside $cur" }
                set cur [lindex $w 1]
                set ports {}
                foreach p [lrange $w 2 end] {
                    if {[string first = $p] >= 0 || $p eq "params:"} break
                    lappend ports $p
                }
                dict set subs $cur [dict create ports $ports lines {}]
            }
            .ends { set cur "" }
            x* {
                if {$cur eq ""} continue
                set body [dict get $subs $cur lines]
                lappend body $w
                dict set subs $cur lines $body
            }
            default {}
        }
    }
    if {$cur ne ""} { fail "$source: .subckt $cur has no .ends" }
    return $subs
}

# The instance's nodes and subcircuit name: the last word without '=' is the subcircuit.
proc dev::split_instance {w} {
    set words {}
    foreach x [lrange $w 1 end] {
        if {[string first = $x] >= 0 || $x eq "params:"} break
        lappend words $x
    }
    if {[llength $words] < 2} { fail "instance [lindex $w 0] has no nodes" }
    return [list [lrange $words 0 end-1] [lindex $words end]]
}

# Flatten below the instance path `path` of subcircuit `sub`, whose ports connect to the nodes `actual`.
# Returns a list of {device model rating {d g s b}}.
proc dev::flatten {subs sub path actual} {
    variable rating
    variable passive
    if {![dict exists $subs $sub]} { fail "subcircuit $sub is not defined" }
    set ports [dict get $subs $sub ports]
    if {[llength $ports] != [llength $actual]} {
        fail "$path: $sub has [llength $ports] ports, its instance gives [llength $actual] nodes"
    }
    set map [dict create]
    foreach p $ports a $actual { dict set map $p $a }
    set out {}
    foreach w [dict get $subs $sub lines] {
        lassign [split_instance $w] nodes model
        set name "$path.[lindex $w 0]"
        set mapped {}
        foreach n $nodes {
            if {$n in {0 gnd}} { lappend mapped 0 } elseif {[dict exists $map $n]} { lappend mapped [dict get $map $n] } else { lappend mapped "$path.$n" }
        }
        if {[dict exists $rating $model]} {
            if {[llength $mapped] != 4} { fail "$name: $model needs 4 nodes, has [llength $mapped]" }
            lappend out [list $name $model [dict get $rating $model] $mapped]
        } elseif {$model in $passive} {
            continue
        } else {
            lappend out {*}[flatten $subs $model $name $mapped]
        }
    }
    return $out
}

# Devices below one instance line of the top level, e.g. "xdut vdd vss ... timbrel".
proc dev::devices {subs instance} {
    set w [regexp -all -inline {\S+} [string tolower $instance]]
    lassign [split_instance $w] nodes model
    set top {}
    foreach n $nodes { lappend top [expr {$n eq "gnd" ? 0 : $n}] }
    return [flatten $subs $model [lindex $w 0] $top]
}

# The parameters (name=value words, lower case) of the device at `path` (as dev::devices names it, e.g.
# xdut.xcore.xpair.xm1a) below the top instance line `instance`: a dict. Fails on a path that does not exist.
proc dev::instance_params {subs instance path} {
    set w [regexp -all -inline {\S+} [string tolower $instance]]
    set sub [lindex [split_instance $w] 1]
    set parts [split [string tolower $path] .]
    if {[lindex $parts 0] ne [lindex $w 0] || [llength $parts] < 2} { fail "$path is not below [lindex $w 0]" }
    foreach inst [lrange $parts 1 end] {
        if {![dict exists $subs $sub]} { fail "subcircuit $sub is not defined" }
        set found {}
        foreach line [dict get $subs $sub lines] { if {[lindex $line 0] eq $inst} { set found $line; break } }
        if {$found eq {}} { fail "$path: no instance $inst in $sub" }
        set sub [lindex [split_instance $found] 1]
    }
    set params [dict create]
    foreach x $found {
        if {[regexp {^([a-z_0-9]+)=(.+)$} $x -> k v]} { dict set params $k $v }
    }
    return $params
}

# Unique unordered node pairs of the devices' terminals (nodes that differ), each {a b}.
proc dev::node_pairs {devices} {
    set seen [dict create]
    foreach d $devices {
        set n [lindex $d 3]
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set a [lindex $n $i]; set b [lindex $n $j]
                if {$a eq $b} continue
                set key [lsort [list $a $b]]
                dict set seen $key 1
            }
        }
    }
    return [dict keys $seen]
}

# Worst terminal pair of each rating. maxima: dict {a b} -> largest |v(a) - v(b)| over the run.
# Returns dict rating -> {value device model terminal-pair}; fails if a device's pair has no value.
proc dev::stress {devices maxima} {
    set terms {d g s b}
    set best [dict create]
    foreach d $devices {
        lassign $d name model r n
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set a [lindex $n $i]; set b [lindex $n $j]
                set v 0.0
                if {$a ne $b} {
                    set key [lsort [list $a $b]]
                    if {![dict exists $maxima $key]} { fail "no maximum measured for $name ([lindex $terms $i][lindex $terms $j]: $a $b)" }
                    set v [dict get $maxima $key]
                }
                if {![dict exists $best $r] || $v > [lindex [dict get $best $r] 0]} {
                    dict set best $r [list $v $name $model [lindex $terms $i][lindex $terms $j]]
                }
            }
        }
    }
    return $best
}
