# The model bench: block runs at the corner, then a sine after calibration and a ramp
# histogram over 20 capacitor-mismatch seeds.
package require Tcl 8.6

set model_dir [file dirname [info script]]
source [file join $model_dir params.tcl]
source [file join $model_dir convert.tcl]
source [file join $model_dir .. scripts spectrum.tcl]
source [file join $model_dir .. scripts histogram.tcl]

set seeds 20
set ramp_count 266240
set sine_count 4096
set sine_cycles 2003

if {[catch {
  set folder $env(SIGNOFF_DIR)
  set params [model::block_params $folder]
  model::write_params [file join $folder blocks.params] $params

  # sine near 4.9 MHz at -1 dBFS, seed 1
  set codes [model::convert $folder sine [dict replace $params seed 1] sine $sine_count \
    [list cycles=$sine_cycles amplitude_dbfs=-1]]
  lassign [spectrum::analyse $codes $sine_cycles] sndr sfdr spur

  # ramp histograms, the worst of the seeds by magnitude
  set worst_dnl 0.0
  set worst_inl 0.0
  set worst_missing 0
  for {set seed 1} {$seed <= $seeds} {incr seed} {
    set codes [model::convert $folder ramp [dict replace $params seed $seed] ramp $ramp_count {}]
    lassign [histogram::linearity [histogram::count $codes 1024] 256] dnl inl missing dnl_code inl_code
    puts "seed $seed: DNL $dnl at code $dnl_code, INL $inl at code $inl_code, $missing missing"
    if {abs($dnl) > abs($worst_dnl)} { set worst_dnl $dnl }
    if {abs($inl) > abs($worst_inl)} { set worst_inl $inl }
    if {$missing > $worst_missing} { set worst_missing $missing }
  }
} message]} {
  puts stderr "model bench: $message"
  exit 1
}

# block-run values the model took; comparator noise is an estimate from .noise
puts "step1_attenuation = [format %.4f [model::step1_attenuation $params]]"
puts "ra_tau_ns = [format %.3f [dict get $params ra_tau_ns]]"
puts "bootstrap_tau_ps = [format %.1f [expr {[dict get $params boot_tau_ns] * 1e3}]]"
puts "fine_comparator_noise_estimate_mv = [format %.4f [expr {[dict get $params cmp_noise] * 1e3}]]"
puts "coarse_comparator_noise_estimate_mv = [format %.4f [expr {[dict get $params coarse_noise] * 1e3}]]"
puts "spur_bin = $spur"
puts "sndr_db = [format %.2f $sndr]"
puts "sfdr_db = [format %.2f $sfdr]"
puts "dnl_max_lsb = [format %.3f [expr {abs($worst_dnl)}]]"
puts "inl_max_lsb = [format %.3f [expr {abs($worst_inl)}]]"
puts "missing_codes = $worst_missing"
