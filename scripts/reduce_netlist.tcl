# Exact reduction of a flat extracted netlist for simulation
package require Tcl 8.6

namespace eval reduce {
  variable transistor {(?i)(nmos|pmos|nfet|pfet)}
  variable swapped {ad as as ad pd ps ps pd nrd nrs nrs nrd}
}

# SPICE number in base units
proc reduce::number {text} {
  set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
  if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} \
          $text -> mantissa suffix]} {
    error "'$text' is no number"
  }
  set value [expr {double($mantissa)}]
  if {$suffix ne ""} {
    set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
  }
  return $value
}

# Merge key of a parameter value
proc reduce::key_value {text} {
  if {[catch {reduce::number $text} value]} {
    return $text
  }
  return [format %.9g $value]
}

# Joined lines with their line numbers
proc reduce::lines {text} {
  set found {}
  set number 0
  foreach line [split $text \n] {
    incr number
    regsub {\s\$.*$} $line {} line
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
      continue
    }
    if {[string index $line 0] eq "+"} {
      if {![llength $found]} {
        error "line $number: a continuation with nothing to continue"
      }
      lset found end 1 "[lindex $found end 1] [string range $line 1 end]"
      continue
    }
    lappend found [list $number $line]
  }
  return $found
}

proc reduce::element {number words} {
  variable transistor
  set name [lindex $words 0]
  switch -- [string toupper [string index $name 0]] {
    C - R {
      if {[llength $words] != 4} {
        error "line $number: '$name' needs two nodes and a value"
      }
      lassign $words - a b value
      if {[catch {reduce::number $value} amount]} {
        error "line $number: $amount"
      }
      set kind [expr {[string toupper [string index $name 0]] eq "C" ? "capacitor" : "resistor"}]
      return [dict create kind $kind name $name nodes [list $a $b] value $amount]
    }
    X {
      set first [llength $words]
      while {$first > 1 && [string first = [lindex $words $first-1]] >= 0} {
        incr first -1
      }
      set nodes [lrange $words 1 $first-2]
      set model [lindex $words $first-1]
      if {[llength $nodes] < 2 || [string first = "$nodes $model"] >= 0} {
        error "line $number: '$name' has no nodes and model before its parameters"
      }
      set parameters {}
      foreach word [lrange $words $first end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
          error "line $number: '$word' is no parameter"
        }
        dict set parameters [string tolower $key] $value
      }
      set kind device
      if {[regexp $transistor $model]} {
        if {[llength $nodes] != 4} {
          error "line $number: the transistor '$name' has [llength $nodes] nodes"
        }
        foreach key {w l} {
          if {![dict exists $parameters $key] || [catch {reduce::number [dict get $parameters $key]}]} {
            error "line $number: the transistor '$name' has no $key"
          }
        }
        set kind transistor
      }
      return [dict create kind $kind name $name nodes $nodes model $model parameters $parameters]
    }
    default {
      error "line $number: '$name' is no element that an extraction writes"
    }
  }
}

# One flat .subckt
proc reduce::parse {text} {
  set name ""
  set ports {}
  set elements {}
  set state before
  foreach record [reduce::lines $text] {
    lassign $record number line
    set words [regexp -all -inline {\S+} $line]
    set card [string tolower [lindex $words 0]]
    if {$card eq ".subckt"} {
      if {$state ne "before"} {
        error "line $number: a second .subckt; the netlist must be flat"
      }
      if {[llength $words] < 2} {
        error "line $number: a .subckt with no name"
      }
      set name [lindex $words 1]
      set ports [lrange $words 2 end]
      set state inside
    } elseif {$card eq ".ends"} {
      if {$state ne "inside"} {
        error "line $number: .ends outside a .subckt"
      }
      set state after
    } elseif {$card eq ".end"} {
      continue
    } elseif {[string index $card 0] eq "."} {
      error "line $number: '[lindex $words 0]' is not read"
    } elseif {$state ne "inside"} {
      error "line $number: an element outside the .subckt"
    } else {
      lappend elements [reduce::element $number $words]
    }
  }
  if {$state ne "after"} {
    error "no complete .subckt"
  }
  return [dict create name $name ports $ports elements $elements]
}

# Parallel transistors, shorted devices, parallel capacitors
proc reduce::reduce {circuit {extra {}}} {
  variable swapped
  set transistors [dict create]
  set others {}
  set capacitors [dict create]
  set counts [dict create transistors 0 devices 0 capacitors 0]

  foreach element [dict get $circuit elements] {
    set nodes [dict get $element nodes]
    switch -- [dict get $element kind] {
      transistor {
        dict incr counts transistors
        set parameters [dict merge [dict get $element parameters] $extra]
        lassign $nodes drain gate source bulk
        # drain and source sorted
        if {[string compare $drain $source] > 0} {
          set turned [dict create]
          dict for {key value} $parameters {
            dict set turned [expr {[dict exists $swapped $key] ? [dict get $swapped $key] : $key}] $value
          }
          set parameters $turned
          lassign [list $source $drain] drain source
        }
        set multiplicity 1.0
        if {[dict exists $parameters m]} {
          set multiplicity [reduce::number [dict get $parameters m]]
          dict unset parameters m
        }
        # Identical devices are merged as one with m, not with W and ng summed, because the
        # kit's fringe capacitance is one finger's for the whole device.
        set key [list [dict get $element model] $drain $gate $source $bulk]
        foreach name [lsort [dict keys $parameters]] {
          lappend key $name [reduce::key_value [dict get $parameters $name]]
        }
        if {[dict exists $transistors $key]} {
          dict set transistors $key m [expr {[dict get $transistors $key m] + $multiplicity}]
        } else {
          dict set transistors $key [dict create name [dict get $element name] model [dict get $element model] \
              nodes [list $drain $gate $source $bulk] parameters $parameters m $multiplicity]
        }
      }
      device {
        # MIM units stay apart, since the kit draws one mismatch deviation per instance.
        dict incr counts devices
        if {[llength [lsort -unique $nodes]] > 1 || [llength $nodes] > 2} {
          lappend others $element
        }
      }
      resistor {
        lappend others $element
      }
      capacitor {
        dict incr counts capacitors
        lassign $nodes a b
        if {$a eq $b} {
          continue
        }
        set pair [lsort [list $a $b]]
        if {[dict exists $capacitors $pair]} {
          dict set capacitors $pair value [expr {[dict get $capacitors $pair value] + [dict get $element value]}]
        } else {
          dict set capacitors $pair [dict create name [dict get $element name] value [dict get $element value]]
        }
      }
    }
  }

  set elements {}
  dict for {key transistor} $transistors {
    set parameters [dict get $transistor parameters]
    set m [dict get $transistor m]
    if {$m != 1.0} {
      dict set parameters m [expr {$m == round($m) ? int(round($m)) : $m}]
    }
    lappend elements [dict create kind transistor name [dict get $transistor name] \
        model [dict get $transistor model] nodes [dict get $transistor nodes] parameters $parameters]
  }
  lappend elements {*}$others
  dict for {pair capacitor} $capacitors {
    if {[dict get $capacitor value] != 0.0} {
      lappend elements [dict create kind capacitor name [dict get $capacitor name] nodes $pair \
          value [dict get $capacitor value]]
    }
  }
  return [dict create name [dict get $circuit name] ports [dict get $circuit ports] elements $elements counts $counts]
}

# Plain node names
proc reduce::plain_nodes {circuit} {
  set ports [dict get $circuit ports]
  foreach port $ports {
    if {![regexp {^\w+$} $port]} {
      error "the port '$port' is no plain name"
    }
  }
  set names [dict create]
  set taken [dict create]
  foreach port $ports {
    dict set names $port $port
    dict set taken [string tolower $port] 1
  }
  set elements {}
  foreach element [dict get $circuit elements] {
    set nodes {}
    foreach node [dict get $element nodes] {
      if {![dict exists $names $node]} {
        regsub -all {[^A-Za-z0-9_]} $node _ plain
        # ngspice ignores case
        if {[dict exists $taken [string tolower $plain]]} {
          error "the nodes '$node' and another one both become '$plain'"
        }
        dict set taken [string tolower $plain] 1
        dict set names $node $plain
      }
      lappend nodes [dict get $names $node]
    }
    lappend elements [dict replace $element nodes $nodes]
  }
  return [dict replace $circuit elements $elements]
}

# Ports in the schematic's order
proc reduce::order_ports {circuit schematic} {
  set name [dict get $circuit name]
  set wanted {}
  foreach record [reduce::lines $schematic] {
    set words [regexp -all -inline {\S+} [lindex $record 1]]
    if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
      set wanted [lrange $words 2 end]
      break
    }
  }
  if {![llength $wanted]} {
    error "the schematic has no .subckt $name"
  }
  set have [dict get $circuit ports]
  set missing [lmap port $wanted {expr {$port in $have ? [continue] : $port}}]
  set extra [lmap port $have {expr {$port in $wanted ? [continue] : $port}}]
  if {[llength $missing] || [llength $extra]} {
    error "ports differ from the schematic's: missing {$missing}, extra {$extra}"
  }
  return [dict replace $circuit ports $wanted]
}

# One order and one set of names whatever order Magic wrote the devices in, which changes from
# build to build. The simulator's step sequence follows the element order, so an unsorted
# netlist made one CI run of adc_dc stop with "timestep too small" where another had passed.
proc reduce::fixed_order {circuit} {
  set rank [dict create transistor 0 device 1 resistor 2 capacitor 3]
  set prefix [dict create transistor XM device XD resistor R capacitor C]
  set keyed {}
  foreach element [dict get $circuit elements] {
    set kind [dict get $element kind]
    set key [list [dict get $rank $kind] [dict get $element nodes]]
    if {[dict exists $element model]} {
      lappend key [dict get $element model] [dict get $element parameters]
    } else {
      lappend key [format %.8g [dict get $element value]]
    }
    lappend keyed [list $key $element]
  }
  set elements {}
  set numbers [dict create]
  foreach pair [lsort -index 0 $keyed] {
    set element [lindex $pair 1]
    set kind [dict get $element kind]
    dict incr numbers $kind
    lappend elements [dict replace $element name "[dict get $prefix $kind][dict get $numbers $kind]"]
  }
  return [dict replace $circuit elements $elements]
}

proc reduce::text {circuit {title ""}} {
  set lines {}
  if {$title ne ""} {
    lappend lines "* $title"
  }
  set line ".subckt [dict get $circuit name]"
  foreach port [dict get $circuit ports] {
    if {[string length $line] + [string length $port] > 99} {
      lappend lines $line
      set line "+"
    }
    append line " " $port
  }
  lappend lines $line
  foreach element [dict get $circuit elements] {
    set nodes [join [dict get $element nodes]]
    switch -- [dict get $element kind] {
      capacitor - resistor {
        lappend lines "[dict get $element name] $nodes [format %.8g [dict get $element value]]"
      }
      default {
        set parameters [join [lmap {key value} [dict get $element parameters] {string cat $key = $value}]]
        lappend lines [string trimright "[dict get $element name] $nodes [dict get $element model] $parameters"]
      }
    }
  }
  lappend lines ".ends [dict get $circuit name]"
  return "[join $lines \n]\n"
}

proc reduce::count {circuit kind} {
  llength [lmap element [dict get $circuit elements] {
    expr {[dict get $element kind] eq $kind ? 1 : [continue]}
  }]
}

proc reduce::read_file {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

proc reduce::main {arguments} {
  set usage "usage: reduce_netlist.tcl IN OUT ?-ports SCHEMATIC? ?-mos KEY=VALUE ...?"
  if {[llength $arguments] < 2} {
    error $usage
  }
  lassign $arguments source target
  set schematic ""
  set extra {}
  foreach {option value} [lrange $arguments 2 end] {
    switch -- $option {
      -ports { set schematic $value }
      -mos {
        if {![regexp {^([^=]+)=(.+)$} $value -> key setting]} {
          error "-mos takes KEY=VALUE, not '$value'"
        }
        dict set extra [string tolower $key] $setting
      }
      default { error $usage }
    }
  }

  set circuit [reduce::parse [reduce::read_file $source]]
  set reduced [reduce::plain_nodes [reduce::reduce $circuit $extra]]
  if {$schematic ne ""} {
    set reduced [reduce::order_ports $reduced [reduce::read_file $schematic]]
  }
  set reduced [reduce::fixed_order $reduced]

  set counts [dict get $reduced counts]
  set summary [format "%d transistors to %d, %d other devices to %d, %d capacitors to %d" \
      [dict get $counts transistors] [reduce::count $reduced transistor] \
      [dict get $counts devices] [reduce::count $reduced device] \
      [dict get $counts capacitors] [reduce::count $reduced capacitor]]
  set handle [open $target w]
  puts -nonewline $handle [reduce::text $reduced "[dict get $reduced name] from $source, reduced: $summary"]
  close $handle
  puts "[dict get $reduced name]: $summary"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {reduce::main $argv} problem]} {
    puts stderr "reduce_netlist: $problem"
    exit 1
  }
}
