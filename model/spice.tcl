# Block runs of the model: ngspice decks on the run's own models and netlists.
package require Tcl 8.6

namespace eval spice {}

# The run's models, corner and seed. A post script finds no header file, so it takes the
# same lines from the head of its own deck, run.sp, up to the netlist's include.
proc spice::header {} {
  global env
  foreach name {SIGNOFF_DIR SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
      error "$name is not set: block runs need signoff's corner"
    }
  }
  if {[info exists env(SIGNOFF_HEADER)] && [file readable $env(SIGNOFF_HEADER)]} {
    set handle [open $env(SIGNOFF_HEADER)]
    set text [read $handle]
    close $handle
  } else {
    set deck [file join $env(SIGNOFF_DIR) run.sp]
    if {![file readable $deck]} {
      error "no header: neither SIGNOFF_HEADER nor $deck can be read"
    }
    set handle [open $deck]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    set end [lsearch -regexp $lines {^\.include\s+\S*cells\.spice}]
    if {$end < 1} {
      error "no models ahead of the netlist in $deck"
    }
    set text [join [lrange $lines 0 [expr {$end - 1}]] \n]
  }
  if {![regexp -line {^\.temp\s} $text]} {
    error "header without a .temp line"
  }
  return "$text\n.include $env(SIGNOFF_NETLIST)\n"
}

# Runs one deck in 'folder' and returns the dict of its "name = number" lines. Any error,
# time-step stop or missing figure fails the run.
proc spice::run {folder name body figures} {
  set folder [file normalize $folder]
  set deck [file join $folder $name.sp]
  set log [file join $folder $name.log]
  set handle [open $deck w]
  puts $handle "* $name block run of the model"
  puts $handle [spice::header]
  puts $handle $body
  puts $handle ".end"
  close $handle
  # in the run's folder, where wrdata writes
  set here [pwd]
  cd $folder
  set status [catch {exec ngspice -b -o [file tail $log] [file tail $deck] 2>@1} output]
  cd $here
  if {![file readable $log]} {
    error "block run $name wrote no log: $output"
  }
  set handle [open $log]
  set text [read $handle]
  close $handle
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such command|unable to open} $line]} {
      error "block run $name failed: [string trim $line] (see $log)"
    }
  }
  if {$status} {
    error "block run $name: ngspice ended with an error (see $log)"
  }
  set values [dict create]
  foreach line [split $text \n] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
      dict set values $key $value
    }
  }
  foreach figure $figures {
    if {![dict exists $values $figure]} {
      error "block run $name printed no $figure (see $log)"
    }
  }
  return $values
}

# A SPICE number with its scale suffix, as a double.
proc spice::number {text} {
  if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?} $text -> value suffix]} {
    error "not a SPICE number: '$text'"
  }
  set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
  set suffix [string tolower $suffix]
  return [expr {$suffix eq "" ? double($value) : $value * [dict get $scale $suffix]}]
}
