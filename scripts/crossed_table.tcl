# Table of the crossed-corner runs for doc/: one line per bench and corner with every row's
# figure and status, read from what `signoff sim` printed into each run's log.
set folder [lindex $argv 0]
set logs [lsort [glob -nocomplain -directory $folder *.log]]
if {[llength $logs] == 0} {
  puts stderr "no crossed-corner logs in $folder"
  exit 1
}

puts "# Crossed corners"
puts ""
puts "Each block's shortest bench, run once at the crossings of process, supply and temperature"
puts "that the locked corners leave out, and with the passives crossed against the transistors"
puts "(`make crossed`; every block from its schematic, the fine array from its extraction). A run"
puts "that gave no figure is listed with the reason signoff printed. This file is written by"
puts "scripts/crossed_table.tcl; do not edit it by hand."
set benches [lsort -unique [lmap log $logs {lindex [split [file tail $log] .] 0}]]
puts ""
puts "Benches in this table: [join $benches {, }]."
puts ""
puts "| Bench | Corner | Row | Figure | Status |"
puts "|---|---|---|---|---|"
foreach log $logs {
  lassign [split [file rootname [file tail $log]] .] bench corner
  set handle [open $log]
  set lines [split [read $handle] \n]
  close $handle
  set found 0
  foreach line $lines {
    # row NAME, STATUS on the schematic: VALUE UNIT (LIMIT) at CORNER
    if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status detail]} {
      regsub { on the schematic$} $status {} status
      regsub { at \S+$} $detail {} detail
      puts "| $bench | $corner | $row | $detail | $status |"
      incr found
    }
  }
  if {$found == 0} {
    set reason "no row was judged"
    foreach line $lines {
      if {[string match "$bench $corner:*" $line]} { set reason [string range $line 0 160] }
    }
    puts "| $bench | $corner | | | $reason |"
  }
}
