# Level error of the adc_dc codes. Levels within full scale are judged; the over-range
# level must give the top code.
source [file join [file dirname [info script]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) levels.txt]
if {![file readable $path]} {
  puts stderr "missing record $path"
  exit 1
}
set handle [open $path]
set levels {}
set over_range {}
foreach line [split [read $handle] \n] {
  if {[string trim $line] eq ""} continue
  set fields [regexp -all -inline {\S+} $line]
  if {[llength $fields] != 2} {
    puts stderr "unreadable line in $path: '$line'"
    exit 1
  }
  if {abs([lindex $fields 0]) < 0.8} {
    lappend levels $fields
  } else {
    lappend over_range $fields
  }
}
close $handle
if {[llength $levels] != 6 || [llength $over_range] != 1} {
  puts stderr "expected six levels and one over-range sample in $path"
  exit 1
}
lassign [measure::level_error $levels [expr {1.6 / 1024.0}] 1.6] worst signed
puts "level_error_max_lsb = [format %.3f $worst]"
puts "over_range_code = [lindex $over_range 0 1]"
