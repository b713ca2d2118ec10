# Tests of the bench measurements: known answers, worst picks in both orders, bad input.
source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set passed 0
set failed 0

proc check {ok what} {
  global passed failed
  if {$ok} {
    incr passed
  } else {
    incr failed
    puts "FAIL $what"
  }
}

proc fails {script what} {
  check [catch {uplevel 1 $script}] "$what must fail"
}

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

# interpolated thresholds: a linear comparator input per step with known threshold errors
proc interp_records {shift slopes} {
  set records {}
  set positions {}
  for {set j 1} {$j < 64} {incr j 2} { lappend positions $j }
  lappend positions 31.5
  foreach x $positions {
    set record [list $x]
    set nu 1
    for {set k 1} {$k <= 6} {incr k} {
      set threshold [expr {$nu * (1 << (6 - $k))}]
      set actual [expr {$threshold + [apply $shift $threshold]}]
      lappend record [expr {[lindex $slopes [expr {$k - 1}]] * ($x - $actual)}]
      if {$k < 6} { set nu [expr {$x > $threshold ? 2 * $nu + 1 : 2 * $nu - 1}] }
    }
    lappend records $record
  }
  return $records
}
set slopes {0.02 0.05 0.09 0.2 0.35 0.7}
set errors [measure::interp_thresholds [interp_records {{t} {expr {0.3}}} $slopes]]
check [expr {[dict size $errors] == 63}] "63 thresholds found ([dict size $errors])"
set all_near 1
dict for {t e} $errors { if {![near $e 0.3 1e-9]} { set all_near 0 } }
check $all_near "a common shift of 0.3 LSB on every threshold"
set errors [measure::interp_thresholds [interp_records {{t} {expr {$t == 16 ? 0.25 : ($t == 47 ? -0.15 : 0.0)}}} $slopes]]
check [expr {[near [dict get $errors 16] 0.25 1e-9] && [near [dict get $errors 47] -0.15 1e-9]
             && [near [dict get $errors 17] 0.0 1e-9]}] "even and odd threshold errors recovered"
set falling {}
foreach record [interp_records {{t} {expr {0.0}}} $slopes] {
  set row [list [lindex $record 0]]
  foreach v [lrange $record 1 end] { lappend row [expr {-$v}] }
  lappend falling $row
}
fails {measure::interp_thresholds $falling} "a comparator input of the wrong sign"
fails {measure::interp_thresholds [lrange [interp_records {{t} {expr {0.0}}} $slopes] 0 end-1]} "a record without the step-6 slope"
fails {measure::interp_thresholds {{1 2 3}}} "a short record"

# numeric records of a fixed width
set records [measure::read_records [file join $case_dir levels_two_fields.txt] 2]
check [expr {[llength $records] == 3 && [lindex $records 2 1] == 55}] "three records of two fields"
fails {measure::read_records [file join $case_dir levels_two_fields.txt] 3} "records of the wrong width"
fails {measure::read_records [file join $case_dir garbled_codes.txt] 2} "a garbled record of two fields"
fails {measure::read_records [file join $case_dir no_such_record.txt] 2} "a missing record of records"

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
