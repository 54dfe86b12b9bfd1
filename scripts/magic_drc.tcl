# magic_drc.tcl: Magic's full rule set (drc(full)) on a GDS; prints each rule's count and one place, and the total.
# Run in Magic batch by `make magic-drc`: GDS and TOP in the environment. Exits 1 when Magic finds any error.
gds readonly true
gds read $env(GDS)
load $env(TOP)
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "magic_drc: [llength $boxes] x $why, first at [lindex $boxes 0]"
}
puts "magic_drc_errors = $n"
exit [expr {$n > 0}]
