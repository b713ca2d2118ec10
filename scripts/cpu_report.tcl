# Seconds of every bench run under a signoff output folder. ngspice's own CPU report is used
# where the log has it; otherwise the run's wall time, from its deck or command line being
# written to its log being closed, stands in (each run is one thread, so the two agree while
# cores are free; the flow runs on two). A planted fault's own log is left out, because the
# runs under it are listed.
set root [lindex $argv 0]
if {![file isdirectory $root]} {
  puts stderr "no signoff output under $root"
  exit 1
}

proc walk {folder} {
  set found {}
  foreach path [glob -nocomplain -directory $folder *] {
    if {[file isdirectory $path]} {
      lappend found {*}[walk $path]
    } elseif {[file tail $path] in {run.log command.log}} {
      lappend found $path
    }
  }
  return $found
}

set total 0.0
set runs 0
foreach log [lsort [walk $root]] {
  set folder [file dirname $log]
  set handle [open $log]
  set text [read $handle]
  close $handle
  set start [expr {[file tail $log] eq "run.log" ? "run.sp" : "command.log.cmd"}]
  if {[file exists [file join $folder patch.log]]} {
    continue
  } elseif {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
    set kind cpu
  } elseif {[file exists [file join $folder $start]]} {
    set seconds [expr {[file mtime $log] - [file mtime [file join $folder $start]]}]
    set kind wall
  } else {
    puts [format "%10s       %s" "unknown" $folder]
    continue
  }
  puts [format "%10.1f %-4s  %s" $seconds $kind $folder]
  set total [expr {$total + $seconds}]
  incr runs
}
puts [format "%10.1f       total of %d runs" $total $runs]
