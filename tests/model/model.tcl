# Tests of the model with ideal parameters, then one parameter moved by a known amount.
set here [file dirname [info script]]
source [file join $here .. .. scripts spectrum.tcl]
source [file join $here .. .. scripts histogram.tcl]
source [file join $here .. .. model convert.tcl]
source [file join $here .. harness.tcl]

proc near {a b tolerance} {
  expr {abs($a - $b) <= $tolerance}
}

set folder [file join [pwd] build tests model]
file mkdir $folder
set lsb [expr {1.6 / 1024}]

# 10 bits at -1 dBFS
set ideal_sndr [expr {6.02 * 10 + 1.76 - 1.0}]

proc sine {name params} {
  global folder
  set codes [model::convert $folder $name $params sine 4096 {cycles=2003 amplitude_dbfs=-1}]
  return [spectrum::analyse $codes 2003]
}

# a ramp of 65 hits a code
proc ramp {name params} {
  global folder
  set codes [model::convert $folder $name $params ramp 66560 {}]
  return [histogram::linearity [histogram::count $codes 1024] 64]
}

# ideal parameters: the quantiser alone
lassign [sine ideal {}] sndr sfdr
check [near $sndr $ideal_sndr 0.2] "ideal SNDR is the quantiser's ($sndr against $ideal_sndr)"
lassign [ramp ideal {}] dnl inl missing
check [expr {abs($dnl) <= 0.02 && abs($inl) <= 0.02 && $missing == 0}] "ideal DNL and INL are zero ($dnl, $inl)"

# an RA gain 25% low: the dual residue cancels it
lassign [sine ra_gain {ra_gain 3.0}] sndr
check [near $sndr $ideal_sndr 0.2] "RA gain 3 keeps the ideal SNDR ($sndr)"
lassign [ramp ra_gain {ra_gain 3.0}] dnl inl missing
check [expr {abs($dnl) <= 0.02 && $missing == 0}] "RA gain 3 keeps zero DNL ($dnl)"

# A G16 unit of the p side 1% large (both halves) moves vref_span 1% / 32 of input more
# between its down and up states. Half of that shifts each side of the mid-scale junction,
# so codes 511 and 512 each widen by a quarter of a coarse unit's 1% and no other code moves.
proc junction {name params} {
  global folder
  set codes [model::convert $folder $name $params ramp 66560 {}]
  set hits [histogram::count $codes 1024]
  set inner [lrange $hits 1 end-1]
  set mean [expr {([tcl::mathop::+ {*}$inner]) / double([llength $inner])}]
  set others 0.0
  for {set code 1} {$code < 1023} {incr code} {
    if {$code == 511 || $code == 512} continue
    set others [expr {max($others, abs([lindex $hits $code] / $mean - 1.0))}]
  }
  return [list [expr {[lindex $hits 511] / $mean - 1.0}] [expr {[lindex $hits 512] / $mean - 1.0}] $others]
}

set predicted [expr {0.8 * 0.01 / 32 / 2 / $lsb}]
lassign [junction unit_large {coarse_error {{0 0 0.01} {0 1 0.01}}}] below above others
check [expr {[near $below $predicted 0.02] && [near $above $predicted 0.02] && $others <= 0.02}] \
  "G16 unit 1% large widens codes 511 and 512 by $predicted LSB ($below, $above, others $others)"
lassign [junction unit_small {coarse_error {{0 0 -0.01} {0 1 -0.01}}}] below above others
check [expr {[near $below -$predicted 0.02] && [near $above -$predicted 0.02] && $others <= 0.02}] \
  "G16 unit 1% small narrows codes 511 and 512 ($below, $above, others $others)"

# bad inputs fail
fails {model::convert $folder levels {} levels 1 {levels=no_such_levels.txt}} "a missing levels file"
fails {model::convert $folder unknown {no_such_parameter 1} sine 16 {}} "an unknown model parameter"
fails {model::convert $folder garbled {ra_gain x} sine 16 {}} "a garbled model parameter"
set built $model::binary
set model::binary [file join $folder no_such_binary]
fails {model::convert $folder unbuilt {} sine 16 {}} "a model that is not built"
set model::binary $built

finish model
