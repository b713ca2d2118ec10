# SNDR and SFDR of a coherent sine record from its DFT.
package require Tcl 8.6
package require math::fourier

namespace eval spectrum {}

# Power of every bin from 0 to N/2 of a record whose length is a power of two.
proc spectrum::bin_powers {values} {
  set count [llength $values]
  if {$count < 16 || ($count & ($count - 1)) != 0} {
    error "record of $count samples: a power of two of at least 16 is needed"
  }
  foreach value $values {
    if {![string is double -strict $value]} {
      error "unreadable sample '$value'"
    }
  }
  set powers {}
  set bins [math::fourier::dft $values]
  for {set k 0} {$k <= $count / 2} {incr k} {
    lassign [lindex $bins $k] re im
    lappend powers [expr {$re * $re + $im * $im}]
  }
  return $powers
}

# Returns {sndr_db sfdr_db spur_bin} for a sine of 'cycles' periods in the record. The
# record must be coherent (cycles a whole number, prime to the length), so the tone and
# each harmonic sit in one bin. DC is left out of both; the largest other bin is the spur.
proc spectrum::analyse {values cycles} {
  set count [llength $values]
  set powers [spectrum::bin_powers $values]
  if {$cycles < 1 || $cycles >= $count / 2 || $cycles != int($cycles)} {
    error "tone at $cycles cycles is not a bin of a $count-point record"
  }
  set signal [lindex $powers $cycles]
  if {$signal <= 0.0} {
    error "no tone at bin $cycles"
  }
  set rest 0.0
  set spur 0.0
  set spur_bin 0
  for {set k 1} {$k < [llength $powers]} {incr k} {
    if {$k == $cycles} continue
    set power [lindex $powers $k]
    set rest [expr {$rest + $power}]
    if {$power > $spur} {
      set spur $power
      set spur_bin $k
    }
  }
  if {$rest <= 0.0} {
    error "record holds the tone alone, SNDR unbounded"
  }
  set sndr [expr {10.0 * log10($signal / $rest)}]
  set sfdr [expr {$spur > 0.0 ? 10.0 * log10($signal / $spur) : 999.0}]
  return [list $sndr $sfdr $spur_bin]
}
