# Offsets of the cal bench from its four trip points (volts at the RA input):
# trims at mid-code, as calibrated, and as calibrated at steps 1 and 2.
source [file join [file dirname [info script]] measure.tcl]

set values [measure::read_values [file join $env(SIGNOFF_DIR) trips.txt]]
if {[llength $values] != 4} {
  puts stderr "expected four trip points, read [llength $values]"
  exit 1
}
lassign $values before after step1 step2
foreach trip $values {
  if {abs($trip) >= 15.9e-3} {
    puts stderr "trip point [expr {$trip * 1e3}] mV at the end of the search range"
  }
}
set lsb [expr {1.6 / 1024.0}]
puts "offset_before_mv = [format %.3f [expr {abs($before) * 1e3}]]"
puts "offset_after_mv = [format %.3f [expr {abs($after) * 1e3}]]"
set shifts [list [expr {$step1 - $after}] [expr {$step2 - $after}]]
lassign [measure::worst_abs $shifts] worst
puts "step_shift_lsb = [format %.3f [expr {$worst / $lsb}]]"
