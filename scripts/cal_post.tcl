# Figures of the cal benches from their trip points (volts at the RA input).
# 'offsets': trims at mid-code (phase 0), then as calibrated (phase 1).
# 'steps': as calibrated with the whole array (phase 1), then deciding at fine steps 1 to 6.
source [file join [file dirname [info script]] measure.tcl]

set mode [lindex $argv 0]
set count [dict get {offsets 2 steps 7} $mode]
set records [measure::read_records [file join $env(SIGNOFF_DIR) trips.txt] 3]
set trips [measure::phase_trips $records $count]

# search windows of benches/logic/trip_search.sv, in volts
set code_step 31.25e-6
set lsb [expr {1.6 / 1024.0}]
# a trip at the end of its window is printed as that end, which fails its row
proc judged {trip low high step what} {
  lassign [measure::window_trip $trip $low $high $step] value at_end
  if {$at_end} {
    puts stderr "$what lies at or beyond the end of its search window: printed as [expr {$value * 1e3}] mV"
  }
  return $value
}

if {$mode eq "offsets"} {
  lassign $trips before after
  set before [judged $before -16e-3 16e-3 [expr {8 * $code_step}] "the trip point with trims at mid-code"]
  set after [judged $after -4e-3 4e-3 $code_step "the trip point after calibration"]
  puts "offset_before_mv = [format %.3f [expr {abs($before) * 1e3}]]"
  puts "offset_after_mv = [format %.3f [expr {abs($after) * 1e3}]]"
} else {
  set whole [judged [lindex $trips 0] -4e-3 4e-3 $code_step "the whole-array trip point"]
  set shifts {}
  set step 0
  foreach trip [lrange $trips 1 end] {
    incr step
    set trip [judged $trip [expr {$whole - 2e-3}] [expr {$whole + 2e-3}] $code_step "the step-$step trip point"]
    set shift [expr {($trip - $whole) / $lsb}]
    puts "step${step}_shift_lsb = [format %.3f $shift]"
    lappend shifts $shift
  }
  lassign [measure::worst_abs $shifts] worst
  puts "step_shift_lsb = [format %.3f $worst]"
}
