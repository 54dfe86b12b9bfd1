# Plots the calibration run's envelope and code steps into a PNG (gnuplot).
# Stop with a message and a non-zero exit.
proc die {msg} { puts stderr "plot_cal.tcl: $msg"; exit 1 }
if {[llength $argv] != 3} { die "usage: plot_cal.tcl ENVELOPE.DAT OUT.PNG TITLE" }
lassign $argv data png title
if {![file readable $data]} { die "$data: no envelope data (run the calibration bench first)" }
if {[catch {exec which gnuplot}]} { die "gnuplot is not installed" }
set script [string map [list @DATA@ $data @PNG@ $png @TITLE@ $title] {
set terminal pngcairo size 900,420 font ",10" noenhanced
set output "@PNG@"
set title "@TITLE@"
set xlabel "time (ns)"
set ylabel "differential peak amplitude (V)"
set y2label "tail code (LSB)"
set y2tics
set ytics nomirror
set y2range [0:32]
set grid
set key bottom right
plot "@DATA@" using 1:2 with lines lw 1.5 title "amplitude (cycle peaks)", \
     "@DATA@" using 1:3 axes x1y2 with steps lw 1.5 title "CODE"
}]
if {[catch {exec gnuplot << $script 2>@1} err]} { die "gnuplot: $err" }
if {![file exists $png]} { die "gnuplot wrote no $png" }
