# magic_drc.tcl: Magic's full rule set on a GDS; exit 1 on errors, 2 on nothing to check.
if {![info exists env(GDS)] || ![file readable $env(GDS)]} { puts "magic_drc: no GDS to check"; exit 2 }
gds readonly true
gds read $env(GDS)
if {[lsearch -exact [cellname list allcells] $env(TOP)] < 0} { puts "magic_drc: no cell $env(TOP) in $env(GDS)"; exit 2 }
load $env(TOP)
select top cell
set bb [box values]
if {[lindex $bb 2] <= [lindex $bb 0] || [lindex $bb 3] <= [lindex $bb 1]} { puts "magic_drc: $env(TOP) is empty"; exit 2 }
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
