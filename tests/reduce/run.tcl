# Tests of the netlist reduction: small netlists with known answers, and bad input.
source [file join [file dirname [info script]] .. .. scripts reduce_netlist.tcl]

source [file join [file dirname [info script]] .. harness.tcl]

proc reduced {text {extra {}}} {
  reduce::plain_nodes [reduce::reduce [reduce::parse $text] $extra]
}

proc named {circuit name} {
  foreach element [dict get $circuit elements] {
    if {[dict get $element name] eq $name} {
      return $element
    }
  }
  return {}
}

proc parameter {element key} {
  if {![dict exists $element parameters $key]} {
    return ""
  }
  dict get $element parameters $key
}

# parallel, series and one-terminal-off transistors
set small {
* known answer
.subckt cell a b c g vdd vss
X0 a g b vdd sg13_lv_pmos ad=0.2p pd=1.9u as=0.1p ps=1.3u w=0.6u l=0.13u
X1 b g a vdd sg13_lv_pmos ad=0.1p pd=1.3u as=0.2p ps=1.9u w=0.6u l=0.13u
X2 a g b vdd sg13_lv_pmos ad=0.2p pd=1.9u as=0.1p ps=1.3u
+ w=0.6u l=0.13u m=2
X3 b g c vdd sg13_lv_pmos ad=0.2p pd=1.9u as=0.1p ps=1.3u w=0.6u l=0.13u
X4 a g b vss sg13_lv_pmos ad=0.2p pd=1.9u as=0.1p ps=1.3u w=0.6u l=0.13u
X5 a c b vdd sg13_lv_pmos ad=0.2p pd=1.9u as=0.1p ps=1.3u w=0.6u l=0.13u
X6 a g b vdd sg13_lv_pmos ad=0.2p pd=1.9u as=0.1p ps=1.3u w=0.6u l=0.26u
X7 a g b vdd sg13_lv_pmos ad=0.2p pd=1.9u as=0.1p ps=1.3u w=0.3u l=0.13u
.ends cell
}
set circuit [reduced $small]
set first [named $circuit X0]
check [expr {[parameter $first m] == 4}] "two parallel devices, one turned and one of m=2, merge into m=4 ([parameter $first m])"
check [expr {[dict get $first nodes] eq {a g b vdd} && [parameter $first ad] eq "0.2p"}] "the merged device keeps its drain's area"
check [expr {[reduce::count $circuit transistor] == 6}] "series, off-terminal, other L and other W stay ([reduce::count $circuit transistor] transistors)"
check [expr {[dict get [named $circuit X3] nodes] eq {b g c vdd}}] "a series device keeps its nodes"
check [expr {[parameter [named $circuit X4] m] eq ""}] "a device on another bulk is not merged"
check [expr {[parameter [named $circuit X5] m] eq ""}] "a device on another gate is not merged"

# drain and source sorted, with their areas
set turned [reduced {
.subckt cell a b g vdd
X0 b g a vdd sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=0.13u
.ends cell
}]
set device [named $turned X0]
check [expr {[dict get $device nodes] eq {a g b vdd} && [parameter $device ad] eq "0.1p" && [parameter $device ps] eq "2u"}] \
    "a turned device swaps its areas with its nodes ([dict get $device parameters])"

# the extra parameter joins the merge key
set extra [reduced {
.subckt cell a b g vdd
X0 a g b vdd sg13_lv_pmos w=0.6u l=0.13u pre_layout=1
X1 a g b vdd sg13_lv_pmos w=0.6u l=0.13u
.ends cell
} {pre_layout 0}]
check [expr {[reduce::count $extra transistor] == 1 && [parameter [named $extra X0] pre_layout] eq "0"}] "an extra parameter is set on every transistor"

# capacitors
set wiring [reduced {
.subckt cell a b vss
C0 a a 1f
C1 a b 1f
C2 b a 2.5e-15
C3 a vss 4f $ **FLOATING
C4 b vss 0
X0 a a cap_cmim l=2.31u w=2.31u
X1 a b cap_cmim l=2.31u w=2.31u
X2 a b cap_cmim l=2.31u w=2.31u
.ends cell
}]
check [expr {[named $wiring C0] eq ""}] "a shorted capacitor drops"
check [expr {abs([dict get [named $wiring C1] value] - 3.5e-15) < 1e-24}] "parallel capacitors sum in either order"
check [expr {abs([dict get [named $wiring C3] value] - 4e-15) < 1e-24}] "a grounded capacitor stays"
check [expr {[named $wiring C4] eq ""}] "an empty capacitor drops"
check [expr {[named $wiring X0] eq "" && [reduce::count $wiring device] == 2}] "a shorted MIM drops and parallel MIM units stay"
check [expr {[dict get [dict get $wiring counts] capacitors] == 5}] "capacitors counted before reduction"

# names and ports
set named_nodes [reduced {
.subckt cell a b
X0 a link_1.S a_10_20# b sg13_lv_pmos w=1u l=0.13u
.ends cell
}]
check [expr {[dict get [named $named_nodes X0] nodes] eq {a link_1_S a_10_20_ b}}] "Magic's node names become plain"
set ordered [reduce::order_ports [reduce::parse ".subckt cell b a\nC0 a b 1f\n.ends"] ".subckt cell a\n+ b\nR1 a b 1k\n.ends"]
check [expr {[dict get $ordered ports] eq {a b}}] "ports follow the schematic's order"
fails {reduce::order_ports [reduce::parse ".subckt cell b\nC0 a b 1f\n.ends"] ".subckt cell a b\n.ends"} "a port missing from the extraction"
fails {reduce::order_ports [reduce::parse ".subckt cell a b\nC0 a b 1f\n.ends"] ".subckt other a b\n.ends"} "a schematic of another cell"
fails {reduced ".subckt cell a\nC0 a x.y 1f\nC1 a x_y 1f\n.ends"} "two nodes that become one name"
fails {reduced ".subckt cell a\nC0 a x.y 1f\nC1 a X_Y 1f\n.ends"} "two nodes that differ only in case once plain"

# the same devices in another order give the same netlist
set forward ".subckt cell a b vss\nX0 a g b vss sg13_lv_nmos w=1u l=0.13u\nX1 a b cap_cmim l=2.31u w=2.31u\nX2 b a cap_cmim l=2.31u w=2.31u\nC0 a vss 1f\nC1 b vss 2f\n.ends cell"
set backward ".subckt cell a b vss\nC7 b vss 2f\nC3 a vss 1f\nX5 b a cap_cmim l=2.31u w=2.31u\nX9 a b cap_cmim l=2.31u w=2.31u\nX4 a g b vss sg13_lv_nmos w=1u l=0.13u\n.ends cell"
set first_text [reduce::text [reduce::fixed_order [reduced $forward]]]
set second_text [reduce::text [reduce::fixed_order [reduced $backward]]]
check [expr {$first_text eq $second_text}] "devices in any order give one netlist"
check [expr {[string first "XM1 a g b vss" $first_text] >= 0 && [string first "C2 b vss 2e-15" $first_text] >= 0}] "names follow the fixed order"

# the text written reads back as the same circuit
set again [reduce::parse [reduce::text $circuit "title"]]
check [expr {[llength [dict get $again elements]] == [llength [dict get $circuit elements]]}] "the written netlist reads back"

# garbled input
fails {reduce::parse ".subckt cell a b\nC0 a b x\n.ends"} "a capacitor of no value"
fails {reduce::parse ".subckt cell a b\nC0 a b\n.ends"} "a capacitor with one node"
fails {reduce::parse ".subckt cell a b\nX0 a b sg13_lv_pmos w=1u l=0.13u\n.ends"} "a transistor with two nodes"
fails {reduce::parse ".subckt cell a b\nX0 a b a b sg13_lv_nmos l=0.13u\n.ends"} "a transistor with no width"
fails {reduce::parse ".subckt cell a b\nX0 a b a b sg13_lv_nmos w=1u l=0.13u garbage\n.ends"} "a word after the parameters"
fails {reduce::parse ".subckt cell a b\nQ0 a b a npn13g2\n.ends"} "an element no extraction writes"
fails {reduce::parse "+ w=1u\n.subckt cell a b\n.ends"} "a continuation first"
fails {reduce::parse ".subckt cell a b\nC0 a b 1f"} "a .subckt with no .ends"
fails {reduce::parse "C0 a b 1f\n.subckt cell a b\n.ends"} "an element outside the .subckt"
fails {reduce::parse ".subckt cell a\n.subckt inner a\n.ends\n.ends"} "a nested .subckt"

finish reduce
