# Tests of the bench measurements: known answers, worst picks in both orders, bad input.
source [file join [file dirname [info script]] .. .. scripts measure.tcl]

source [file join [file dirname [info script]] .. harness.tcl]

proc near {a b tolerance} {
  expr {abs($a - $b) <= $tolerance}
}

set case_dir [file join [file dirname [info script]] .. cases]
set pi [expr {acos(-1.0)}]

# sine fit: a sine plus a Nyquist-rate error of known power
proc record {amplitude offset error cycles count} {
  global pi
  set values {}
  for {set n 0} {$n < $count} {incr n} {
    lappend values [expr {$offset + $amplitude * cos(2.0 * $pi * $cycles * $n / $count + 0.3)
                          + $error * (($n % 2) ? -1.0 : 1.0)}]
  }
  return $values
}

lassign [measure::sine_fit [record 400.0 512.0 4.0 15 32] 15] sndr amplitude offset
check [near $sndr [expr {10.0 * log10(400.0 ** 2 / 2.0 / 16.0)}] 0.01] "sndr of a known record ($sndr)"
check [near $amplitude 400.0 1e-6] "amplitude of a known record ($amplitude)"
check [near $offset 512.0 1e-6] "offset of a known record ($offset)"

lassign [measure::sine_fit [record 800.0 512.0 4.0 15 32] 15] sndr_double
check [near [expr {$sndr_double - $sndr}] [expr {20.0 * log10(2.0)}] 0.01] "twice the amplitude adds 6.02 dB"

lassign [measure::sine_fit [record 400.0 -512.0 4.0 15 32] 15] - - offset_negative
check [near $offset_negative -512.0 1e-6] "negative offset keeps its sign"

lassign [measure::sine_fit [record 400.0 512.0 4.0 15 32] 14] sndr_wrong_bin
check [expr {$sndr_wrong_bin < 10.0}] "a wrong bin leaves the sine in the residual ($sndr_wrong_bin)"

lassign [measure::sine_fit [record 400.0 512.0 0.0 15 32] 15] sndr_clean
check [expr {$sndr_clean > 200.0}] "a clean sine has no residual ($sndr_clean)"

set values [measure::read_values [file join $case_dir sine_15of32.txt]]
check [expr {[llength $values] == 32}] "case file holds 32 codes"
lassign [measure::sine_fit $values 15] sndr_case
check [expr {$sndr_case > 58.0 && $sndr_case < 64.0}] "ideal 10-bit codes of a -1 dBFS sine ($sndr_case dB)"

fails {measure::read_values [file join $case_dir garbled_codes.txt]} "a garbled record"
fails {measure::read_values [file join $case_dir no_such_record.txt]} "a missing record"
fails {measure::sine_fit {1 2 3} 1} "a record of three samples"
fails {measure::sine_fit [lrepeat 32 512.0] 15} "a record with no sine"

# level error: ideal code middle is (v + 0.8) / lsb - 0.5
set lsb [expr {1.6 / 1024.0}]
lassign [measure::level_error {{0.0 511.5}} $lsb 1.6] worst
check [near $worst 0.0 1e-9] "a level on its ideal code ($worst)"
lassign [measure::level_error {{0.0 513.5}} $lsb 1.6] worst signed
check [expr {[near $worst 2.0 1e-9] && $signed > 0}] "a level two codes high ($worst, $signed)"
set input_low [expr {-0.8 + 10.5 * $lsb}]
set first {{0.0 512.5}}
lappend first [list $input_low 7.0]
lassign [measure::level_error $first $lsb 1.6] worst_a signed_a
lassign [measure::level_error [lreverse $first] $lsb 1.6] worst_b signed_b
check [expr {[near $worst_a 3.0 1e-9] && [near $signed_a -3.0 1e-9]}] "worst level in order ($worst_a, $signed_a)"
check [expr {[near $worst_b 3.0 1e-9] && [near $signed_b -3.0 1e-9]}] "worst level reversed ($worst_b, $signed_b)"
fails {measure::level_error {} $lsb 1.6} "no levels"
fails {measure::level_error {{0.0 x}} $lsb 1.6} "a garbled level"
fails {measure::level_error {{0.0}} $lsb 1.6} "a level without its code"

# bisection
proc above {trip value} { expr {$value > $trip} }
proc below {trip value} { expr {$value < $trip} }
set trip [measure::bisect {above 0.37} -1.0 1.0 20]
check [near $trip 0.37 1e-5] "rising trip point ($trip)"
set trip [measure::bisect {below -0.0123} -1.0 1.0 20]
check [near $trip -0.0123 1e-5] "falling trip point ($trip)"
fails {measure::bisect {above 2.0} -1.0 1.0 10} "a trip point outside the bracket"
fails {measure::bisect {above 0.0} 1.0 -1.0 10} "an empty bracket"

# worst magnitude, in both orders
lassign [measure::worst_abs {0.2 -0.7 0.5}] worst signed
check [expr {[near $worst 0.7 1e-12] && [near $signed -0.7 1e-12]}] "worst of three ($worst, $signed)"
lassign [measure::worst_abs [lreverse {0.2 -0.7 0.5}]] worst signed
check [expr {[near $worst 0.7 1e-12] && [near $signed -0.7 1e-12]}] "worst of three reversed ($worst, $signed)"
fails {measure::worst_abs {}} "no values"
fails {measure::worst_abs {0.1 none}} "a garbled value"

# interpolated thresholds: a fine stage whose step-k top-plate difference crosses zero at
# each threshold's own place, with an optional bend about it, decided against a
# step-dependent comparator trip; recorded as the interp bench records it (bisection of one
# threshold a step and both of step 2, and the sweep)
proc step_of {t} {
  set k 6
  while {!($t & 1)} { set t [expr {$t >> 1}]; incr k -1 }
  return $k
}
proc convert {model t dx x} {
  lassign $model trips array_error bend
  if {$bend eq ""} { set bend 0.0 }
  set record [list $t $dx 0 $x]
  set f 0
  set threshold 32
  set values {}
  for {set k 1} {$k <= 6} {incr k} {
    set slope [expr {0.001 * (1 << ($k - 1))}]
    set u [expr {$x - $threshold}]
    set v [expr {$slope * ($u - [apply $array_error $threshold] + $bend * $u * $u)}]
    lappend values $v
    set decision [expr {$v > [lindex $trips [expr {$k - 1}]]}]
    set f [expr {$f | ($decision << (6 - $k))}]
    if {$k < 6} {
      set half [expr {16 >> ($k - 1)}]
      set threshold [expr {$decision ? $threshold + $half : $threshold - $half}]
    }
  }
  return [concat [list $t $dx $f $x] $values]
}
proc interp_run {model {reach 32}} {
  set records {}
  foreach t {32 16 48 8 4 2 33} {
    set low [expr {-$reach}]
    set high $reach
    while {$high - $low > 2} {
      set dx [expr {($low + $high) >> 1}]
      set record [convert $model $t $dx [expr {$t + $dx / 16.0}]]
      lappend records $record
      if {[lindex $record 2] >= $t} { set high $dx } else { set low $dx }
    }
  }
  lappend records [convert $model 0 0 16.0]
  for {set j 0} {$j < 32} {incr j} { lappend records [convert $model 0 0 [expr {2 * $j + 1.0}]] }
  lappend records [convert $model 0 0 31.5]
  return $records
}
proc expected {model t} {
  lassign $model trips array_error
  set k [step_of $t]
  set slope [expr {0.001 * (1 << ($k - 1))}]
  return [expr {[apply $array_error $t] + [lindex $trips [expr {$k - 1}]] / $slope}]
}
set clean [list {0 0 0 0 0 0} {{t} {expr {0.0}}}]
set errors [measure::interp_decisions [interp_run $clean] 0.125 2.0]
check [expr {[dict size $errors] == 63}] "63 thresholds placed ([dict size $errors])"
set all_near 1
dict for {t e} $errors { if {abs($e) > 0.0625 + 1e-9} { set all_near 0 } }
check $all_near "ideal thresholds within 1/16 LSB"
set model [list {0.3e-3 0.1e-3 0.0 -0.2e-3 0.0 0.5e-3} {{t} {expr {$t == 24 ? 0.2 : ($t == 47 ? -0.15 : 0.0)}}}]
set errors [measure::interp_decisions [interp_run $model] 0.125 2.0]
set worst 0.0
set worst_at 0
dict for {t e} $errors {
  set miss [expr {abs($e - [expected $model $t])}]
  if {$miss > $worst} { set worst $miss; set worst_at $t }
}
check [expr {$worst <= 0.0625 + 1e-9}] "step trips and array errors recovered (worst miss $worst LSB at $worst_at)"
check [expr {abs([dict get $errors 32] - 0.3) <= 0.0625 + 1e-9 && abs([dict get $errors 48] - 0.05) <= 0.0625 + 1e-9}] "a step-1 trip of 0.3 mV moves threshold 32 by 0.3 LSB and 48 by 0.05 LSB"
check [expr {abs([dict get $errors 24] - 0.2) <= 0.0625 + 1e-9 && abs([dict get $errors 47] - (-0.15 + 0.5 / 32)) <= 0.0625 + 1e-9}] "array errors keep their signs"
set single [measure::interp_decisions [interp_run [list {0.2e-3 0 0 0 0 0} {{t} {expr {0.0}}}]] 0.125 2.0]
set doubled [measure::interp_decisions [interp_run [list {0.4e-3 0 0 0 0 0} {{t} {expr {0.0}}}]] 0.125 2.0]
check [expr {[dict get $doubled 32] - [dict get $single 32] > 0.1}] "twice the step-1 trip reads larger"
set records [interp_run $model]
check [expr {[dict size [measure::interp_decisions [lreverse $records] 0.125 2.0]] == 63}] "records in either order"
fails {measure::interp_decisions [lrange $records 5 end] 0.125 2.0} "no bisected threshold at step 1"
set bent [list {0.3e-3 0.1e-3 0.0 -0.2e-3 0.0 0.5e-3} {{t} {expr {$t == 24 ? 0.2 : ($t == 47 ? -0.15 : 0.0)}}} 0.02]
set errors [measure::interp_decisions [interp_run $bent] 0.125 2.0]
set worst 0.0
dict for {t e} $errors { set worst [expr {max($worst, abs($e - [expected $bent $t]))}] }
# the line through the samples at T - 1 and T + 1 keeps the bend there, 0.02 LSB
check [expr {$worst <= 0.0625 + 0.02 + 1e-9}] "thresholds placed on a bent top-plate difference (worst miss $worst LSB)"
# brackets of +-1 LSB whose last probes fall short of shifts of 0.97 LSB
set high [measure::interp_decisions [interp_run [list {0 0 0 0 0 0} {{t} {expr {$t == 16 ? 0.97 : 0.0}}}] 16] 0.125 1.0]
set low [measure::interp_decisions [interp_run [list {0 0 0 0 0 0} {{t} {expr {$t == 48 ? -0.97 : 0.0}}}] 16] 0.125 1.0]
check [expr {[dict get $high 16] == 1.0 && [dict get $low 48] == -1.0 && abs([dict get $high 48]) < 0.07}] "bisections beyond their windows read as the windows' edges, with their signs"
# a step-1 threshold 0.9 LSB low: the sweep at 31.5 decides high, on the bisected place's path
set low32 [list {0 0 0 0 0 0} {{t} {expr {$t == 32 ? -0.9 : 0.0}}}]
set shifted [interp_run $low32]
set errors [measure::interp_decisions $shifted 0.125 2.0]
check [expr {abs([dict get $errors 32] + 0.9) <= 0.0625 + 1e-9}] "a threshold 0.9 LSB low is bisected, not taken off the path ([dict get $errors 32])"
fails {measure::interp_decisions [linsert $shifted 0 [convert [list {1 0 0 0 0 0} {{t} {expr {0.0}}}] 0 0 31.9]] 0.125 2.0} "a decision 0.8 LSB from the bisected place left the path"
fails {measure::interp_decisions [lmap record $records {expr {[lindex $record 0] == 8 ? [lreplace $record 0 0 0] : $record}}] 0.125 2.0} "no bisected threshold at step 3"
fails {measure::interp_decisions [linsert $records 0 {0 0 0 40.0 0 0 0 0 0 0}] 0.125 2.0} "a decision left the path"
fails {measure::interp_decisions [lreplace $records 0 0 {32 0 x 32.0 0 0 0 0 0 0}] 0.125 2.0} "a garbled record"
fails {measure::interp_decisions [lreplace $records 0 0 {32 0 40 32.0}] 0.125 2.0} "a short record"
fails {measure::interp_decisions $records 0.05 2.0} "brackets wider than asked"
set falling {}
foreach record $records {
  set row [lrange $record 0 3]
  foreach v [lrange $record 4 end] { lappend row [expr {-$v}] }
  lappend falling $row
}
fails {measure::interp_decisions $falling 0.125 2.0} "a top-plate difference of the wrong sign"

# trip-search records: in order with rising times; stale, missing or garbled reports fail
set trips [measure::phase_trips {{1 1.1e-6 -0.0012} {2 1.5e-6 0.0031} {3 1.9e-6 -4.5e-5}} 3]
check [expr {[near [lindex $trips 0] -0.0012 1e-12] && [near [lindex $trips 2] -4.5e-5 1e-12]}] "trips in order ($trips)"
fails {measure::phase_trips {{1 1.1e-6 -0.0012} {2 1.1e-6 -0.0012}} 2} "a stale repeated report"
fails {measure::phase_trips {{1 1.1e-6 0.001}} 2} "a missing report"
fails {measure::phase_trips {{2 1.1e-6 0.001} {1 1.5e-6 0.002}} 2} "reports swapped"
fails {measure::phase_trips {{1 1.1e-6 x} {2 1.5e-6 0.0}} 2} "a garbled trip"
fails {measure::phase_trips {{1 0.001} {2 0.0}} 2} "records without their times"

# search windows: a result within one step of either end comes back as that end, flagged
check [expr {[measure::window_trip 3.9e-3 -4e-3 4e-3 31.25e-6] eq {3.9e-3 0}}] "a trip inside its window"
check [expr {[measure::window_trip -3.9e-3 -4e-3 4e-3 31.25e-6] eq {-3.9e-3 0}}] "a negative trip inside its window"
check [expr {[measure::window_trip 3.984e-3 -4e-3 4e-3 31.25e-6] eq {4e-3 1}}] "a trip at the top of its window reads as the top"
check [expr {[measure::window_trip -3.984e-3 -4e-3 4e-3 31.25e-6] eq {-4e-3 1}}] "a trip at the bottom of its window reads as the bottom"
fails {measure::window_trip 0.0 4e-3 -4e-3 31.25e-6} "a window given high to low"
fails {measure::window_trip x -4e-3 4e-3 31.25e-6} "a garbled trip"

# numeric records of a fixed width
set records [measure::read_records [file join $case_dir levels_two_fields.txt] 2]
check [expr {[llength $records] == 3 && [lindex $records 2 1] == 55}] "three records of two fields"
fails {measure::read_records [file join $case_dir levels_two_fields.txt] 3} "records of the wrong width"
fails {measure::read_records [file join $case_dir garbled_codes.txt] 2} "a garbled record of two fields"
fails {measure::read_records [file join $case_dir no_such_record.txt] 2} "a missing record of records"

finish measure
