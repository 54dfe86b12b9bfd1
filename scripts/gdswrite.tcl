# gdswrite.tcl: a small GDSII writer in plain Tcl, 1 nm database unit, coordinates in um.
namespace eval gdsw {}

# One record: 2-byte length, record type, data type, payload (padded to an even length).
proc gdsw::rec {type dtype {payload ""}} {
    if {[string length $payload] % 2} { append payload \x00 }
    return [binary format SccA* [expr {4 + [string length $payload]}] $type $dtype $payload]
}
# 16-bit integers.
proc gdsw::i2 {args} { return [binary format S* $args] }
# 32-bit integers.
proc gdsw::i4 {args} { return [binary format I* $args] }
# 8-byte excess-64 base-16 real.
proc gdsw::real8 {v} {
    if {$v == 0} { return [binary format W 0] }
    set sign 0
    if {$v < 0} { set sign 1; set v [expr {-$v}] }
    set e 64
    while {$v >= 1.0} { set v [expr {$v / 16.0}]; incr e }
    while {$v < 0.0625} { set v [expr {$v * 16.0}]; incr e -1 }
    set m [expr {wide(round($v * pow(2, 56)))}]
    set b [binary format c [expr {($sign << 7) | $e}]]
    for {set i 6} {$i >= 0} {incr i -1} { append b [binary format c [expr {($m >> (8 * $i)) & 0xff}]] }
    return $b
}
# um to database units.
proc gdsw::nm {um} { return [expr {int(round($um * 1000.0))}] }
# Write one library: cells as {NAME ELEMENTS}, top cell last; elements {box LAYER DATATYPE X1 Y1 X2 Y2},
# {poly LAYER DATATYPE X1 Y1 ...} (closed here) or {sref CELL X Y ?ANGLE? ?REFLECT?}.
proc gdsw::write {path cells} {
    # A fixed date, so that the same input gives the same file.
    set date [gdsw::i2 2000 1 1 0 0 0 2000 1 1 0 0 0]
    set out [gdsw::rec 0x00 0x02 [gdsw::i2 600]]
    append out [gdsw::rec 0x01 0x02 $date]
    append out [gdsw::rec 0x02 0x06 "TIMBREL"]
    append out [gdsw::rec 0x03 0x05 "[gdsw::real8 0.001][gdsw::real8 1e-9]"]
    foreach cell $cells {
        lassign $cell name elements
        append out [gdsw::rec 0x05 0x02 $date]
        append out [gdsw::rec 0x06 0x06 $name]
        foreach e $elements {
            switch -- [lindex $e 0] {
                box {
                    lassign $e - layer dt x1 y1 x2 y2
                    set x1 [gdsw::nm $x1]; set y1 [gdsw::nm $y1]; set x2 [gdsw::nm $x2]; set y2 [gdsw::nm $y2]
                    append out [gdsw::rec 0x08 0x00]
                    append out [gdsw::rec 0x0D 0x02 [gdsw::i2 $layer]]
                    append out [gdsw::rec 0x0E 0x02 [gdsw::i2 $dt]]
                    append out [gdsw::rec 0x10 0x03 [gdsw::i4 $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
                    append out [gdsw::rec 0x11 0x00]
                }
                poly {
                    set pts [lmap v [lrange $e 3 end] {gdsw::nm $v}]
                    lappend pts {*}[lrange $pts 0 1]
                    append out [gdsw::rec 0x08 0x00]
                    append out [gdsw::rec 0x0D 0x02 [gdsw::i2 [lindex $e 1]]]
                    append out [gdsw::rec 0x0E 0x02 [gdsw::i2 [lindex $e 2]]]
                    append out [gdsw::rec 0x10 0x03 [gdsw::i4 {*}$pts]]
                    append out [gdsw::rec 0x11 0x00]
                }
                sref {
                    lassign $e - sname x y angle reflect
                    if {$angle eq ""} { set angle 0 }
                    if {$reflect eq ""} { set reflect 0 }
                    append out [gdsw::rec 0x0A 0x00]
                    append out [gdsw::rec 0x12 0x06 $sname]
                    if {$angle != 0 || $reflect} {
                        append out [gdsw::rec 0x1A 0x01 [gdsw::i2 [expr {$reflect ? 0x8000 : 0}]]]
                        if {$angle != 0} { append out [gdsw::rec 0x1C 0x05 [gdsw::real8 $angle]] }
                    }
                    append out [gdsw::rec 0x10 0x03 [gdsw::i4 [gdsw::nm $x] [gdsw::nm $y]]]
                    append out [gdsw::rec 0x11 0x00]
                }
                default { error "gdsw::write: unknown element [lindex $e 0]" }
            }
        }
        append out [gdsw::rec 0x07 0x00]
    }
    append out [gdsw::rec 0x04 0x00]
    set f [open $path wb]
    puts -nonewline $f $out
    close $f
}
