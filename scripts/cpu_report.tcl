# CPU seconds of every bench run under a signoff output folder, from ngspice's own report.
set root [lindex $argv 0]
set total 0.0
set rows {}
proc walk {folder} {
  set found {}
  foreach path [glob -nocomplain -directory $folder *] {
    if {[file isdirectory $path]} {
      lappend found {*}[walk $path]
    } elseif {[file tail $path] eq "run.log"} {
      lappend found $path
    }
  }
  return $found
}
foreach log [lsort [walk $root]] {
  set handle [open $log]
  set text [read $handle]
  close $handle
  if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
    lappend rows [format "%10.1f  %s" $seconds [file dirname $log]]
    set total [expr {$total + $seconds}]
  } else {
    lappend rows [format "%10s  %s" "no time" [file dirname $log]]
  }
}
puts [join $rows \n]
puts [format "%10.1f  total" $total]
