# Measurements of the ADC benches: sine-fit SNDR, DC level error, bisection of a trip point.
package require Tcl 8.6

namespace eval measure {}

# Reads "index value" lines and returns the values.
proc measure::read_values {path} {
  set values {}
  foreach record [measure::read_records $path 2] {
    lappend values [expr {double([lindex $record 1])}]
  }
  return $values
}

# Fits offset + A cos + B sin at a known number of cycles in the record and returns
# {sndr_db amplitude offset}. The residual holds noise and every harmonic.
proc measure::sine_fit {values cycles} {
  set count [llength $values]
  if {$count < 8} {
    error "record of $count samples is too short"
  }
  set pi [expr {acos(-1.0)}]
  set columns {}
  for {set n 0} {$n < $count} {incr n} {
    set phase [expr {2.0 * $pi * $cycles * $n / $count}]
    lappend columns [list 1.0 [expr {cos($phase)}] [expr {sin($phase)}]]
  }

  # normal equations, 3 x 3
  for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 4} {incr j} { set m($i,$j) 0.0 }
  }
  foreach row $columns value $values {
    for {set i 0} {$i < 3} {incr i} {
      for {set j 0} {$j < 3} {incr j} {
        set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
      }
      set m($i,3) [expr {$m($i,3) + [lindex $row $i] * $value}]
    }
  }
  for {set i 0} {$i < 3} {incr i} {
    set pivot $m($i,$i)
    if {abs($pivot) < 1e-12} {
      error "sine fit is singular: cycles $cycles in $count samples"
    }
    for {set j $i} {$j < 4} {incr j} { set m($i,$j) [expr {$m($i,$j) / $pivot}] }
    for {set k 0} {$k < 3} {incr k} {
      if {$k == $i} continue
      set factor $m($k,$i)
      for {set j $i} {$j < 4} {incr j} {
        set m($k,$j) [expr {$m($k,$j) - $factor * $m($i,$j)}]
      }
    }
  }
  set offset $m(0,3)
  set a $m(1,3)
  set b $m(2,3)

  set residual 0.0
  foreach row $columns value $values {
    set fit [expr {$offset + $a * [lindex $row 1] + $b * [lindex $row 2]}]
    set residual [expr {$residual + ($value - $fit) ** 2}]
  }
  set residual [expr {$residual / $count}]
  set amplitude [expr {hypot($a, $b)}]
  if {$amplitude <= 0.0} {
    error "no sine in the record"
  }
  if {$residual <= 0.0} {
    set residual 1e-30
  }
  set sndr [expr {10.0 * log10($amplitude ** 2 / 2.0 / $residual)}]
  return [list $sndr $amplitude $offset]
}

# Largest |error| in LSB of DC levels. Each level is {input_volts code}; the ideal code
# of an input v is (v + full/2) / lsb - 0.5 (the middle of its code).
proc measure::level_error {levels lsb full_scale} {
  if {[llength $levels] == 0} {
    error "no levels"
  }
  set worst -1.0
  set worst_signed 0.0
  foreach level $levels {
    if {[llength $level] != 2} {
      error "level '$level' is not {input code}"
    }
    lassign $level input code
    if {![string is double -strict $input] || ![string is double -strict $code]} {
      error "level '$level' is not numeric"
    }
    set ideal [expr {($input + $full_scale / 2.0) / $lsb - 0.5}]
    set error [expr {$code - $ideal}]
    if {abs($error) > $worst} {
      set worst [expr {abs($error)}]
      set worst_signed $error
    }
  }
  return [list $worst $worst_signed]
}

# Bisection of a trip point: 'decide' is a command prefix called with a trial value that
# returns 1 when the trial lies above the trip point. Returns the midpoint of the last bracket.
proc measure::bisect {decide low high steps} {
  if {$steps < 1 || $high <= $low} {
    error "bad bisection bracket $low .. $high ($steps steps)"
  }
  set above_low [{*}$decide $low]
  set above_high [{*}$decide $high]
  if {$above_low == $above_high} {
    error "trip point outside $low .. $high"
  }
  # the decision may rise or fall across the bracket
  set rising [expr {!$above_low}]
  for {set i 0} {$i < $steps} {incr i} {
    set middle [expr {($low + $high) / 2.0}]
    set above [{*}$decide $middle]
    if {$above == $rising} {
      set high $middle
    } else {
      set low $middle
    }
  }
  return [expr {($low + $high) / 2.0}]
}

# Largest magnitude of a list, with its signed value.
proc measure::worst_abs {values} {
  if {[llength $values] == 0} {
    error "no values"
  }
  set worst -1.0
  set signed 0.0
  foreach value $values {
    if {![string is double -strict $value]} {
      error "value '$value' is not numeric"
    }
    if {abs($value) > $worst} {
      set worst [expr {abs($value)}]
      set signed $value
    }
  }
  return [list $worst $signed]
}

# Reads a record of numeric lines with exactly 'fields' numbers each.
proc measure::read_records {path fields} {
  if {![file readable $path]} {
    error "missing record $path"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  set records {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != $fields} {
      error "line of [llength $values] fields in $path, expected $fields: '$line'"
    }
    foreach value $values {
      if {![string is double -strict $value]} {
        error "unreadable line in $path: '$line'"
      }
    }
    lappend records $values
  }
  return $records
}

# Trip points of a trip search. Each record is {index time trip}, one a phase: the indices
# must run 1 to count and the report times must rise, so a stale or missing report fails.
proc measure::phase_trips {records count} {
  if {[llength $records] != $count} {
    error "expected $count trip points, read [llength $records]"
  }
  set trips {}
  set index 0
  set last_time -1.0
  foreach record $records {
    incr index
    if {[llength $record] != 3} {
      error "trip record '$record' is not {index time trip}"
    }
    foreach value $record {
      if {![string is double -strict $value]} {
        error "trip record '$record' is not numeric"
      }
    }
    lassign $record found time trip
    if {round($found) != $index} {
      error "trip record $found where record $index was due"
    }
    if {$time <= $last_time} {
      error "trip record $index reported at $time, not after the one before"
    }
    set last_time $time
    lappend trips [expr {double($trip)}]
  }
  return $trips
}

# A bisection result within one last step of its window's ends may lie anywhere beyond that
# end, so it is returned as the end itself, {edge 1}; a result inside comes back as {trip 0}.
# Each window is wider than its row's limit, so a result at an end fails the row.
proc measure::window_trip {trip low high step} {
  if {$high <= $low || $step <= 0.0} {
    error "bad window $low .. $high (step $step)"
  }
  if {![string is double -strict $trip]} {
    error "trip point '$trip' is not numeric"
  }
  if {$trip <= $low + $step} {
    return [list $low 1]
  }
  if {$trip >= $high - $step} {
    return [list $high 1]
  }
  return [list $trip 0]
}

# Fine thresholds of the interp bench as the comparator's decisions see them. Each record is
# {t dx f x v1 ... v6}: a conversion at input position x (LSB) gave fine code f, whose bits are
# its six decisions, step 1 first, with top-plate difference v1 ... v6 at the six steps; t is
# the threshold it bisected (0 for a sweep conversion) and dx its offset in 1/16 LSB. Step k
# decides threshold T_k on the path that the decisions before it took. A decision that
# differs by 0.5 LSB or more from the one that T_k's place gives has left the path, and fails.
# That place is the bisected one where T_k was bisected (the window's edge if its probes all
# decided alike), and the ideal one elsewhere; a probe's decision on its own bisected threshold
# is what the bisection measures and is exempt.
# A bisected threshold lies midway between its closest probes decided low and high, no more
# than 'width' LSB apart, and gives its step's comparator trip: the top-plate difference
# there. A bisection whose probes all decided alike lies beyond its window, and its error is
# returned as the window's edge, 'window' LSB. Every other threshold is placed where the
# top-plate difference of its own node reaches its step's trip, on the line through the two
# samples of that node nearest to it; a node with one sample takes its step's mean local
# slope. Returns a dict of threshold -> error in LSB.
proc measure::interp_decisions {records width window} {
  foreach record $records {
    if {[llength $record] != 10} {
      error "conversion record '$record' is not {t dx f x v1 ... v6}"
    }
    foreach value $record {
      if {![string is double -strict $value]} {
        error "conversion record '$record' is not numeric"
      }
    }
    lassign $record t dx f x
    if {$t != round($t) || $f != round($f) || $t < 0 || $t > 63 || $f < 0 || $f > 63} {
      error "conversion record '$record' is out of range"
    }
  }

  # each conversion's path through the thresholds follows from its decisions alone; a probe of
  # a bisection counts where its path reaches the threshold it probes
  set nodes [dict create]
  set probes [dict create]
  set paths {}
  foreach record $records {
    lassign $record t dx f x
    set t [expr {int(round($t))}]
    set f [expr {int(round($f))}]
    set threshold 32
    set path {}
    for {set k 1} {$k <= 6} {incr k} {
      set decision [expr {($f >> (6 - $k)) & 1}]
      set sample [list $x [lindex $record [expr {3 + $k}]] $decision]
      if {$t == $threshold} {
        dict lappend probes $threshold $sample
      }
      dict lappend nodes $threshold $sample
      lappend path $threshold $decision
      set half [expr {16 >> ($k - 1)}]
      if {$k < 6} {
        set threshold [expr {$decision ? $threshold + $half : $threshold - $half}]
      }
    }
    lappend paths [list $t $x $path]
  }

  # where each bisection closed, and each step's trip from those that closed
  set places [dict create]
  set errors [dict create]
  set step_trips [dict create]
  dict for {threshold samples} $probes {
    set below {}
    set above {}
    foreach probe $samples {
      lassign $probe x v decision
      if {$decision} {
        if {$above eq "" || $x < [lindex $above 0]} { set above $probe }
      } elseif {$below eq "" || $x > [lindex $below 0]} {
        set below $probe
      }
    }
    if {$below eq ""} {
      dict set places $threshold [expr {$threshold - $window}]
      dict set errors $threshold [expr {-$window}]
      continue
    }
    if {$above eq ""} {
      dict set places $threshold [expr {$threshold + $window}]
      dict set errors $threshold $window
      continue
    }
    if {[lindex $above 0] <= [lindex $below 0] || [lindex $above 0] - [lindex $below 0] > $width + 1e-9} {
      error "the bisected threshold $threshold has the bracket [lindex $below 0] .. [lindex $above 0]"
    }
    set place [expr {([lindex $below 0] + [lindex $above 0]) / 2.0}]
    dict set places $threshold $place
    dict set errors $threshold [expr {$place - $threshold}]
    dict lappend step_trips [measure::fine_step $threshold] [expr {([lindex $below 1] + [lindex $above 1]) / 2.0}]
  }

  # every other decision must agree with the threshold's place, bisected or nominal
  foreach conversion $paths {
    lassign $conversion t x path
    set k 0
    foreach {threshold decision} $path {
      incr k
      if {$t == $threshold} {
        continue
      }
      set place $threshold
      if {[dict exists $places $threshold]} {
        set place [dict get $places $threshold]
      }
      if {$decision != ($x >= $place) && abs($x - $place) >= 0.5} {
        error "the conversion at $x LSB decided [expr {$decision ? {high} : {low}}] on threshold $threshold at step $k: its decisions left the path"
      }
    }
  }
  for {set k 1} {$k <= 6} {incr k} {
    if {![dict exists $step_trips $k]} {
      error "no bisected threshold of step $k closed its bracket"
    }
    set values [dict get $step_trips $k]
    dict set trips $k [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
  }

  # each node's local line through its two samples nearest to the threshold
  set lines [dict create]
  set slopes [dict create]
  dict for {threshold samples} $nodes {
    set distinct [dict create]
    foreach sample $samples {
      lassign $sample x v
      dict set distinct $x $v
    }
    if {[dict size $distinct] < 2} {
      continue
    }
    set nearest [lrange [lsort -real -index 0 [lmap {x v} $distinct {list [expr {abs($x - $threshold)}] $x $v}]] 0 1]
    lassign [lindex $nearest 0] - x1 v1
    lassign [lindex $nearest 1] - x2 v2
    set slope [expr {($v2 - $v1) / ($x2 - $x1)}]
    if {$slope <= 0.0} {
      error "threshold $threshold has a top-plate difference that does not rise with the input"
    }
    dict set lines $threshold [list $slope [expr {$v1 - $slope * $x1}]]
    dict lappend slopes [measure::fine_step $threshold] $slope
  }

  for {set threshold 1} {$threshold <= 63} {incr threshold} {
    if {[dict exists $errors $threshold]} {
      continue
    }
    set k [measure::fine_step $threshold]
    if {[dict exists $lines $threshold]} {
      lassign [dict get $lines $threshold] slope intercept
    } elseif {[dict exists $nodes $threshold] && [dict exists $slopes $k]} {
      set values [dict get $slopes $k]
      set slope [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
      lassign [lindex [dict get $nodes $threshold] 0] x v
      set intercept [expr {$v - $slope * $x}]
    } else {
      error "threshold $threshold has no samples to place it"
    }
    dict set errors $threshold [expr {([dict get $trips $k] - $intercept) / $slope - $threshold}]
  }
  return $errors
}

# The fine step that decides a threshold: the place of its lowest set bit.
proc measure::fine_step {threshold} {
  set step 6
  while {!($threshold & 1)} {
    set threshold [expr {$threshold >> 1}]
    incr step -1
  }
  return $step
}
