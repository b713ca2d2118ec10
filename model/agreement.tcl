# Model against transistors on the adc_dc levels: block runs in this same run, then the model
# converts the run's sampled inputs in their order, after its own calibration.
package require Tcl 8.6

set model_dir [file dirname [info script]]
source [file join $model_dir params.tcl]
source [file join $model_dir convert.tcl]

set lsb [expr {1.6 / 1024}]

if {[catch {
  set folder [file join $env(SIGNOFF_DIR) model]
  file mkdir $folder
  set records [measure::read_records [file join $env(SIGNOFF_DIR) levels.txt] 2]
  if {[llength $records] == 0} {
    error "no conversions in levels.txt"
  }

  # The transistor run draws no noise and, at its nominal sample, no mismatch, so the model
  # takes neither.
  set params [model::block_params $folder]
  foreach name {coarse_sigma fine_sigma temperature_k ra_noise cmp_noise coarse_noise} {
    dict set params $name 0.0
  }

  set levels_path [file join $folder levels_in.txt]
  set handle [open $levels_path w]
  foreach record $records { puts $handle [lindex $record 0] }
  close $handle
  set codes [model::convert $folder agreement $params levels [llength $records] [list levels=$levels_path]]

  # levels within full scale; the over-range one only sets up the next
  set sum 0.0
  set count 0
  foreach record $records code $codes {
    lassign $record input transistor
    puts "level [format %+.6f $input] V: transistor $transistor, model $code"
    if {abs($input) >= 0.8} continue
    set sum [expr {$sum + ($code - $transistor) ** 2}]
    incr count
  }
  if {$count == 0} {
    error "no level within full scale"
  }
} message]} {
  puts stderr "model agreement: $message"
  exit 1
}

puts "model_error_rms_lsb = [format %.3f [expr {sqrt($sum / $count)}]]"
