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
if {$mode eq "offsets"} {
  lassign $trips before after
  measure::inside_window $before -16e-3 16e-3 [expr {8 * $code_step}]
  measure::inside_window $after -4e-3 4e-3 $code_step
  puts "offset_before_mv = [format %.3f [expr {abs($before) * 1e3}]]"
  puts "offset_after_mv = [format %.3f [expr {abs($after) * 1e3}]]"
} else {
  set whole [lindex $trips 0]
  measure::inside_window $whole -4e-3 4e-3 $code_step
  set shifts {}
  set step 0
  foreach trip [lrange $trips 1 end] {
    incr step
    measure::inside_window $trip [expr {$whole - 2e-3}] [expr {$whole + 2e-3}] $code_step
    set shift [expr {($trip - $whole) / $lsb}]
    puts "step${step}_shift_lsb = [format %.3f $shift]"
    lappend shifts $shift
  }
  lassign [measure::worst_abs $shifts] worst
  puts "step_shift_lsb = [format %.3f $worst]"
}
