# Level error of the adc_dc codes. Levels within full scale are judged; the over-range
# level must give the top code.
source [file join [file dirname [info script]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) levels.txt]
set levels {}
set over_range {}
foreach record [measure::read_records $path 2] {
  if {abs([lindex $record 0]) < 0.8} {
    lappend levels $record
  } else {
    lappend over_range $record
  }
}
if {[llength $levels] != 10 || [llength $over_range] != 1} {
  puts stderr "expected ten levels and one over-range sample in $path"
  exit 1
}
lassign [measure::level_error $levels [expr {1.6 / 1024.0}] 1.6] worst signed
puts "level_error_max_lsb = [format %.3f $worst]"
puts "over_range_code = [lindex $over_range 0 1]"

# the model on the same levels, from block runs made in this run
exec tclsh [file join [file dirname [info script]] .. model agreement.tcl] >@ stdout 2>@ stderr
