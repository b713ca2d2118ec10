# Capacitances of both arrays at the corner: the drawn fine array's bottom-plate and top-plate
# loads, the coarse top-plate load, the MIM units, and the equaliser's charge.
package require Tcl 8.6

namespace eval arrays {}

# Bottom nodes of the fine array in the netlist: {node side sub group units}, side 0 for
# topp, sub 0 for CDAC_U, group 0 to 15 from the cu/cl inverter that drives its link.
proc arrays::fine_nodes {netlist} {
  set handle [open $netlist]
  set lines [split [string map [list "\n+" " "] [read $handle]] \n]
  close $handle
  set first [lsearch -regexp -nocase $lines {^\.subckt\s+fine_array\s}]
  if {$first < 0} {
    error "no fine_array in $netlist"
  }
  set last [lsearch -start $first -regexp -nocase $lines {^\.ends}]
  set body [join [lrange $lines $first+1 $last-1] \n]
  set inverter [dict create]
  set units [dict create]
  set side [dict create]
  set links {}
  set devices {}
  foreach line [split $body \n] {
    set words [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind ne "x" || [llength $words] < 5} continue
    set model [lindex $words 5]
    if {[lindex $words 3] eq "cap_cmim"} {
      lassign $words name top node
      if {$top ni {topp topn}} continue
      dict incr units $node
      dict set side $node [expr {$top eq "topn"}]
    } elseif {[string match sg13_lv_* $model]} {
      lassign $words name drain gate source
      if {$source in {vdda vss} && [regexp {^(su|sl|c[ul]\d+)$} $gate]} {
        dict set inverter $drain $gate
      }
      lappend devices [list $drain $gate $source]
    }
  }
  set nodes {}
  foreach device $devices {
    lassign $device drain gate source
    if {![dict exists $inverter $gate]} continue
    set control [dict get $inverter $gate]
    if {![regexp {^c([ul])(\d+)$} $control -> which number]} continue
    foreach node [list $drain $source] {
      if {![dict exists $units $node]} {
        error "link driven by $control reaches $node, which holds no unit"
      }
      lappend nodes [list $node [dict get $side $node] [expr {$which eq "l"}] [expr {$number - 1}] [dict get $units $node]]
    }
  }
  if {[llength $nodes] != 64} {
    error "found [llength $nodes] linked bottom nodes in fine_array, expected 64"
  }
  return $nodes
}

# The coarse top plate's wiring estimate between blocks, from the core netlist.
proc arrays::coarse_wire {core} {
  set handle [open $core]
  set text [read $handle]
  close $handle
  if {![regexp -line {^cw_topp\s+topp\s+vss\s+(\S+)} $text -> value]} {
    error "no cw_topp in $core"
  }
  return [spice::number $value]
}

# The kit's MIM matching figure: the relative sigma of a 1 um2 cap_cmim.
proc arrays::mim_matching {} {
  global env
  set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models capacitors_mod_mismatch.lib]
  set handle [open $path]
  set text [read $handle]
  close $handle
  if {![regexp {cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+),} $text -> sigma]} {
    error "no cap_carea_mm in $path"
  }
  return $sigma
}

# AC run at 1 MHz with the tops driven differentially and every switch open: the voltage
# each floating bottom follows gives its parasitic, the current gives the tops' load.
proc arrays::capacitance_deck {nodes} {
  set saved {i(vunit) i(vhalf) i(vtopp) i(vtopn) i(vctop)}
  foreach node $nodes { lappend saved "v(xfine.[string tolower [lindex $node 0]])" }
  set deck ".save [join $saved]\n"
  append deck {
vdda vdda 0 {vdd}
vss vss 0 0
vcm vcm 0 0.9
vrap rap 0 0.7
vran ran 0 0.7
vlow low 0 0
vhigh high 0 {vdd}
vtopp topp 0 dc 0.9 ac 1
vtopn topn 0 dc 0.9 ac -1
xfine rap ran topp topn vcm low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low vdda vss fine_array
xcmpf topp topn low cmpf low low low low low low low low high vdda vss comp_fine

* coarse p side, references on, top switch and input switches open
vctop ctop 0 dc 0.9 ac 1
vctopn ctopn 0 0.9
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2
vvin cvin 0 0.6
xdac ctop cvin low vcm vrefp vrefn low high low low low low low low low low low low low low vdda vss cdac_coarse
xcmpc ctop ctopn low cmpc vdda vss comp_coarse
ibias 0 ibias 10u
xbias ibias high nbias pbias vdda vss bias
xra ctop ctopn rao rbo nbias pbias low low low low high low vdda vss ra

* one MIM unit of each array
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=2.31u l=2.31u
vhalf half 0 dc 0 ac 1
xhalf half 0 cap_cmim w=4.03u l=4.03u

.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c_unit = abs(imag(i(vunit)))/w
let c_half = abs(imag(i(vhalf)))/w
let c_top_p = abs(imag(i(vtopp)))/w
let c_top_n = abs(imag(i(vtopn)))/w
let c_coarse_top = abs(imag(i(vctop)))/w
echo "c_unit = $&c_unit"
echo "c_half = $&c_half"
echo "c_top_p = $&c_top_p"
echo "c_top_n = $&c_top_n"
echo "c_coarse_top = $&c_coarse_top"
}
  set index 0
  foreach node $nodes {
    lassign $node name side
    set sign [expr {$side ? "-" : ""}]
    append deck "let follow = ${sign}real(v(xfine.[string tolower $name]))\n"
    append deck "echo \"follow_$index = \$&follow\"\n"
    incr index
  }
  append deck ".endc\n"
  return $deck
}

# Transient with the residues shorted: both sub-arrays open, then the vcm switches, then the
# equaliser, as in a conversion. The top-plate difference after the equaliser is its charge.
proc arrays::charge_deck {} {
  return {
vdda vdda 0 {vdd}
vss vss 0 0
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 50
vra ra_s 0 0.7
rrap ra_s rap 300
rran ra_s ran 300
vlow low 0 0
vhigh high 0 {vdd}
vsample sample_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rsample sample_s sample 100
vvsw vsw_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rvsw vsw_s vsw 100
veq eq_s 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
req eq_s eq 100
xfine rap ran topp topn vcm sample sample
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ vsw eq vdda vss fine_array
xcmpf topp topn low cmpf low low low low low low low low high vdda vss comp_fine
.tran 10p 17n 0 50p
.save v(topp) v(topn)
.control
run
let dtop = v(topp) - v(topn)
meas tran dv_closed find dtop at=14.5n
meas tran dv_open find dtop at=16.5n
echo "dv_closed = $&dv_closed"
echo "dv_open = $&dv_open"
.endc
}
}

# Model parameters of both arrays. Units take the kit's matching figure for their own area.
proc arrays::run {folder} {
  global env
  set nodes [arrays::fine_nodes $env(SIGNOFF_NETLIST)]
  set figures {c_unit c_half c_top_p c_top_n c_coarse_top}
  for {set i 0} {$i < 64} {incr i} { lappend figures follow_$i }
  set ac [spice::run $folder arrays_ac [arrays::capacitance_deck $nodes] $figures]
  set charge [spice::run $folder arrays_charge [arrays::charge_deck] {dv_closed dv_open}]

  set c_unit [dict get $ac c_unit]
  set c_half [dict get $ac c_half]
  set matching [arrays::mim_matching]
  set params [dict create fine_unit $c_unit coarse_half $c_half \
    fine_sigma [expr {$matching / 2.31}] coarse_sigma [expr {$matching / 4.03}]]

  # bottom parasitics: a node that follows its top by f has Cb = Cc (1/f - 1)
  set series {0.0 0.0}
  set rows {}
  set index 0
  foreach node $nodes {
    lassign $node name side sub group units
    set follow [dict get $ac follow_$index]
    if {$follow <= 0.0 || $follow > 1.0} {
      error "bottom node $name follows its top by $follow"
    }
    set couple [expr {$units * $c_unit}]
    set bottom [expr {$couple * (1.0 / $follow - 1.0)}]
    lappend rows [list $side $sub $group $bottom]
    lset series $side [expr {[lindex $series $side] + $couple * $bottom / ($couple + $bottom)}]
    incr index
  }
  dict set params fine_bottom_group $rows

  # the rest of each top's load is its own parasitic and the comparator
  set top_p [expr {[dict get $ac c_top_p] - [lindex $series 0]}]
  set top_n [expr {[dict get $ac c_top_n] - [lindex $series 1]}]
  dict set params fine_top [expr {($top_p + $top_n) / 2.0}]

  # equaliser charge: half on each floating top, with opposite signs
  set load_p [dict get $ac c_top_p]
  set load_n [dict get $ac c_top_n]
  dict set params fine_q_eq [expr {2.0 * [dict get $charge dv_open] / (1.0 / $load_p + 1.0 / $load_n)}]

  set wire [arrays::coarse_wire circuits/adc_core.sp]
  dict set params coarse_top [expr {[dict get $ac c_coarse_top] + $wire - 66 * $c_half}]
  return $params
}
