# Figures of the cal benches from their trip points (volts at the RA input).
# 'offsets': trims at mid-code, then as calibrated.
# 'steps': as calibrated with the whole array, then at steps 1 and 2.
source [file join [file dirname [info script]] measure.tcl]

set mode [lindex $argv 0]
set expected [dict get {offsets 2 steps 3} $mode]
set values [measure::read_values [file join $env(SIGNOFF_DIR) trips.txt]]
if {$mode eq "steps"} {
  set values [lrange $values 1 end]
}
if {[llength $values] != $expected} {
  puts stderr "expected $expected trip points after the first, read [llength $values]"
  exit 1
}
foreach trip $values {
  if {abs($trip) >= 15.9e-3} {
    puts stderr "trip point [expr {$trip * 1e3}] mV lies at the end of the search range"
  }
}
set lsb [expr {1.6 / 1024.0}]
if {$mode eq "offsets"} {
  lassign $values before after
  puts "offset_before_mv = [format %.3f [expr {abs($before) * 1e3}]]"
  puts "offset_after_mv = [format %.3f [expr {abs($after) * 1e3}]]"
} else {
  lassign $values whole step1 step2
  lassign [measure::worst_abs [list [expr {$step1 - $whole}] [expr {$step2 - $whole}]]] worst
  puts "step_shift_lsb = [format %.3f [expr {$worst / $lsb}]]"
}
