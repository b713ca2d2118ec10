# DNL, INL and missing codes from the code histogram of a linear ramp.
package require Tcl 8.6

namespace eval histogram {}

# Hits of each code 0 to codes-1 in a list of codes. A code outside that range fails.
proc histogram::count {values codes} {
  set hits [lrepeat $codes 0]
  foreach value $values {
    if {![string is integer -strict $value] || $value < 0 || $value >= $codes} {
      error "code '$value' is outside 0 to [expr {$codes - 1}]"
    }
    lset hits $value [expr {[lindex $hits $value] + 1}]
  }
  return $hits
}

# Returns {dnl_max inl_max missing dnl_code inl_code} in LSB. The end codes take the
# over-range of the ramp and are left out; every inner code is one LSB wide in the mean.
# The INL is the end-point line through the inner codes' transitions. dnl_max and inl_max
# are the largest magnitudes, returned with their sign.
proc histogram::linearity {hits min_hits} {
  set codes [llength $hits]
  if {$codes < 4} {
    error "histogram of $codes codes"
  }
  set inner [lrange $hits 1 end-1]
  set total 0
  foreach hit $inner { incr total $hit }
  set mean [expr {double($total) / [llength $inner]}]
  if {$mean < $min_hits} {
    error "ramp gives [format %.1f $mean] hits a code, at least $min_hits are needed"
  }
  set dnl_max 0.0
  set dnl_code 0
  set inl_max 0.0
  set inl_code 0
  set missing 0
  set inl 0.0
  set code 1
  foreach hit $inner {
    set dnl [expr {$hit / $mean - 1.0}]
    if {$hit == 0} { incr missing }
    if {abs($dnl) > abs($dnl_max)} {
      set dnl_max $dnl
      set dnl_code $code
    }
    # INL at the upper transition of this code
    set inl [expr {$inl + $dnl}]
    if {abs($inl) > abs($inl_max)} {
      set inl_max $inl
      set inl_code $code
    }
    incr code
  }
  return [list $dnl_max $inl_max $missing $dnl_code $inl_code]
}
