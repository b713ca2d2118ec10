# Table of runs made outside CI, for doc/: one line per bench and corner with every row's
# figure and status, read from what `signoff sim` printed into each run's log. The title and
# the opening paragraph come from a text file; any figure names after it become extra columns,
# read from the bench's summary line.
lassign $argv folder intro
set extra [lrange $argv 2 end]
set logs [lsort [glob -nocomplain -directory $folder *.log]]
if {[llength $logs] == 0} {
  puts stderr "no run logs in $folder"
  exit 1
}
if {![file readable $intro]} {
  puts stderr "no introduction at '$intro'"
  exit 1
}

set handle [open $intro]
puts -nonewline [read $handle]
close $handle
puts "This file is written by scripts/run_table.tcl; do not edit it by hand."
set benches [lsort -unique [lmap log $logs {lindex [split [file tail $log] .] 0}]]
puts ""
puts "Benches in this table: [join $benches {, }]."
puts ""
puts "| Bench | Corner | [join [concat $extra {Row Figure Status}] { | }] |"
puts "|[string repeat ---| [expr {[llength $extra] + 5}]]"
foreach log $logs {
  lassign [split [file rootname [file tail $log]] .] bench corner
  set handle [open $log]
  set lines [split [read $handle] \n]
  close $handle

  # bench CORNER: name=value, ... gives the extra columns; a missing one is a blank
  set values [lmap name $extra {string cat}]
  foreach line $lines {
    if {[string match "$bench $corner: *" $line]} {
      set values [lmap name $extra {
        expr {[regexp "(?:^|\[ ,:\])${name}=(\[^,\]+)" $line -> value] ? $value : ""}
      }]
    }
  }

  set found 0
  foreach line $lines {
    # row NAME, STATUS on the schematic: VALUE UNIT (LIMIT) at CORNER
    if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status detail]} {
      regsub { on the schematic$} $status {} status
      regsub { at \S+$} $detail {} detail
      puts "| $bench | $corner | [join [concat $values [list $row $detail $status]] { | }] |"
      incr found
    }
  }
  if {$found == 0} {
    set reason "no row was judged"
    foreach line $lines {
      if {[string match "$bench $corner:*" $line]} { set reason [string range $line 0 160] }
    }
    puts "| $bench | $corner | [join [concat $values [list {} {} $reason]] { | }] |"
  }
}
