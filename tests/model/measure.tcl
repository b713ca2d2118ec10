# Tests of the model's measurements: spectrum, histogram, fit and SPICE numbers.
set here [file dirname [info script]]
source [file join $here .. .. scripts spectrum.tcl]
source [file join $here .. .. scripts histogram.tcl]
source [file join $here .. .. model fit.tcl]
source [file join $here .. .. model spice.tcl]
source [file join $here .. .. model convert.tcl]
source [file join $here .. harness.tcl]

proc near {a b tolerance} {
  expr {abs($a - $b) <= $tolerance}
}

set case_dir [file join $here .. cases]
set pi [expr {acos(-1.0)}]

# a tone of amplitude 1 at bin 'cycles', with more tones {bin amplitude ...} and an offset
proc tones {count cycles others offset} {
  global pi
  set values {}
  for {set n 0} {$n < $count} {incr n} {
    set value [expr {$offset + sin(2.0 * $pi * $cycles * $n / $count + 0.2)}]
    foreach {bin amplitude} $others {
      set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + 1.1)}]
    }
    lappend values $value
  }
  return $values
}

# spectrum: one spur of amplitude 0.01 is 40 dB down, in power and in amplitude alike
lassign [spectrum::analyse [tones 256 29 {87 0.01} 0.0] 29] sndr sfdr spur
check [near $sndr 40.0 0.01] "SNDR of a tone with one spur 40 dB down ($sndr)"
check [near $sfdr 40.0 0.01] "SFDR of a tone with one spur 40 dB down ($sfdr)"
check [expr {$spur == 87}] "spur found at its bin ($spur)"

# two spurs of 0.01 and 0.003: the SNDR takes both, the SFDR the larger, in either order
set expected [expr {-10.0 * log10(0.01 ** 2 + 0.003 ** 2)}]
lassign [spectrum::analyse [tones 256 29 {87 0.01 101 0.003} 0.0] 29] sndr sfdr spur
check [near $sndr $expected 0.01] "SNDR adds the power of two spurs ($sndr)"
check [expr {[near $sfdr 40.0 0.01] && $spur == 87}] "SFDR takes the larger spur, lower bin first ($sfdr at $spur)"
lassign [spectrum::analyse [tones 256 29 {87 0.003 101 0.01} 0.0] 29] sndr sfdr spur
check [expr {[near $sfdr 40.0 0.01] && $spur == 101}] "SFDR takes the larger spur, higher bin first ($sfdr at $spur)"

# an offset is no spur, and a tone twice as large gains 6.02 dB
lassign [spectrum::analyse [tones 256 29 {87 0.01} 300.0] 29] sndr_offset
check [near $sndr_offset 40.0 0.01] "an offset leaves the SNDR ($sndr_offset)"
set doubled {}
foreach value [tones 256 29 {87 0.005} 0.0] { lappend doubled [expr {2.0 * $value}] }
lassign [spectrum::analyse $doubled 29] sndr_double
check [near $sndr_double [expr {40.0 + 20.0 * log10(2.0)}] 0.01] "half the spur gains 6.02 dB ($sndr_double)"

# the wrong bin leaves the tone in the noise
lassign [spectrum::analyse [tones 256 29 {87 0.01} 0.0] 31] sndr_wrong
check [expr {$sndr_wrong < 0.0}] "a wrong bin reads the tone as noise ($sndr_wrong)"

fails {spectrum::analyse [lrange [tones 256 29 {} 0.0] 0 199] 29} "a record that is no power of two"
fails {spectrum::analyse [lreplace [tones 256 29 {87 0.01} 0.0] 5 5 5l4] 29} "a garbled sample"
fails {spectrum::analyse [tones 256 29 {87 0.01} 0.0] 128} "a tone at Nyquist"
fails {spectrum::analyse [tones 256 29 {87 0.01} 0.0] 28.5} "a tone between bins"
fails {spectrum::analyse {} 29} "an empty record"

# histogram: code 4 a third short and code 5 half wide, ends left out
proc codes_of {hits} {
  set codes {}
  set code 0
  foreach hit $hits {
    for {set i 0} {$i < $hit} {incr i} { lappend codes $code }
    incr code
  }
  return $codes
}

set hits [histogram::count [codes_of {500 100 100 100 30 150 120 100 100 900}] 10]
check [expr {$hits eq {500 100 100 100 30 150 120 100 100 900}}] "hits of each code"
lassign [histogram::linearity $hits 50] dnl inl missing dnl_code inl_code
check [expr {[near $dnl -0.7 1e-9] && $dnl_code == 4}] "worst DNL with its sign and code ($dnl at $dnl_code)"
check [expr {[near $inl -0.7 1e-9] && $inl_code == 4}] "worst INL at the upper transition ($inl at $inl_code)"
check [expr {$missing == 0}] "no missing code"

lassign [histogram::linearity {500 100 100 100 170 50 80 100 100 900} 50] dnl inl - dnl_code inl_code
check [expr {[near $dnl 0.7 1e-9] && $dnl_code == 4}] "the same worst DNL the other way round ($dnl at $dnl_code)"
check [expr {[near $inl 0.7 1e-9] && $inl_code == 4}] "the same worst INL the other way round ($inl at $inl_code)"

lassign [histogram::linearity {5 100 100 0 210 90 100 100 100 5} 50] dnl - missing dnl_code
check [expr {$missing == 1 && [near $dnl 1.1 1e-9] && $dnl_code == 4}] "a missing code beside a wider one ($missing, $dnl at $dnl_code)"

fails {histogram::linearity {5 40 40 40 40 5} 50} "too few hits a code"
fails {histogram::count {1 2 10} 10} "a code above the range"
fails {histogram::count {1 -1 3} 10} "a negative code"
fails {histogram::count {1 2x 3} 10} "a garbled code"

# fit: a quadratic with a constant comes back exactly; terms that match fail
set rows {}
set values {}
foreach x {-2 -1 0 1 2 3} {
  lappend rows [list 1.0 $x [expr {$x * $x}]]
  lappend values [expr {2.0 + 3.0 * $x - 0.5 * $x * $x}]
}
lassign [fit::least_squares $rows $values] c0 c1 c2
check [expr {[near $c0 2.0 1e-9] && [near $c1 3.0 1e-9] && [near $c2 -0.5 1e-9]}] "fit of a known quadratic ($c0 $c1 $c2)"
fails {fit::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} "two terms that the samples cannot tell apart"
fails {fit::least_squares {{1 2} {2 4}} {1 2 3}} "fewer rows than values"

# SPICE numbers
check [near [spice::number 12f] 12e-15 1e-27] "12f"
check [near [spice::number 20meg] 20e6 1e-6] "20meg is mega, not milli"
check [near [spice::number 3.5m] 3.5e-3 1e-15] "3.5m is milli"
check [near [spice::number -1.5e-3] -1.5e-3 1e-15] "an exponent and a sign"
fails {spice::number f12} "a garbled number"

# parameter files: lists as one line a row
set path [file join [pwd] build tests model_params.txt]
file mkdir [file dirname $path]
model::write_params $path [dict create ra_gain 3.5 ra_curve {{-0.1 -0.4} {0.1 0.4}}]
set handle [open $path]
set text [read $handle]
close $handle
check [expr {$text eq "ra_gain 3.5\nra_curve -0.1 -0.4\nra_curve 0.1 0.4\n"}] "parameter file lines"

finish model_measure
