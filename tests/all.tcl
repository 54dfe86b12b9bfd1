# Runs every tests/*.test, tests/*/*.test and flow/*.test file (tcltest) in its own interpreter and prints one closing line, "N passed, N failed".
# Exits non-zero on any failure, on a file that crashes, and on a run that executed no test.
set here [file dirname [file normalize [info script]]]
set passed 0; set failed 0; set bad {}
set files [concat [glob -nocomplain -directory $here *.test] [glob -nocomplain -directory $here */*.test] \
    [glob -nocomplain -directory [file join $here .. flow] *.test]]
foreach t [lsort $files] {
    if {[catch {exec tclsh $t 2>@1} out]} { lappend bad "[file tail $t]: exit: [lindex [split $out \n] end]" }
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> n p s f]} {
        lappend bad "[file tail $t]: no tcltest summary"; puts $out; continue
    }
    if {$f > 0 || $s > 0} { puts $out }
    puts "[file tail $t]: $p passed, $f failed, $s skipped"
    incr passed $p; incr failed [expr {$f + $s}]
}
foreach b $bad { puts stderr $b }
puts "tests: $passed passed, $failed failed"
if {$failed || [llength $bad] || $passed == 0} { exit 1 }
