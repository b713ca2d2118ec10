# Fine (interpolating) array, drawn in Magic for IHP SG13G2. From the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fine_array.tcl

# Sizes, um. Device widths are the schematic's; each unit has its own sampling switches
# and link, one finger each, so a group's switches are its units' in parallel.
set unit_side 2.31
set plate 3.51
set pitch 4.6
set row_gap 1.2
set columns 18
set modules 7
set levels 5
set w_sampling 0.6
set w_link 0.15
set w_top_switch 2.0
set w_link_driver {0.3 0.6}
set w_small_driver {0.5 1.0}
set w_large_driver {1.0 1.0}
set fingers_large_driver {2 4}

# Each module is a row of units over a switch strip over a row of units; the rows of
# one top plate face each other across module boundaries. A run is {sub-array group
# first-column length}, and module 6 - m is the point mirror of module m with U and L
# swapped, so both sub-arrays share one centre.
set runs {
    0 {{U 16 0 16} {U 13 16 2}}
    1 {{L 6 0 2} {L 14 2 4} {L 9 6 2} {L 10 8 4} {L 8 12 2} {L 7 14 4}}
    2 {{L 15 0 8} {L 12 8 2} {L 11 10 8}}
    3 {{L 5 0 2} {U 2 2 2} {U 3 4 2} {L 4 6 2} {U 1 8 1} {L 1 9 1} {U 4 10 2} {L 3 12 2} {L 2 14 2} {U 5 16 2}}
    4 {{U 11 0 8} {U 12 8 2} {U 15 10 8}}
    5 {{U 7 0 4} {U 8 4 2} {U 10 6 4} {U 9 10 2} {U 14 12 4} {U 6 16 2}}
    6 {{L 13 0 2} {L 16 2 16}}
}

file mkdir build/layout
cd build/layout

# Painting in um on the 5 nm grid
proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc R {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {layer x y half_x {half_y ""}} {
    if {$half_y eq ""} { set half_y $half_x }
    R $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc via {cut lower upper x y} {
    centred $lower $x $y 0.2
    centred $upper $x $y 0.2
    centred $cut $x $y 0.1
}

set metals {- m1 m2 m3 m4 m5}
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level [lindex $::metals $level] [lindex $::metals [expr {$level + 1}]] $x $y
    }
}

proc top_via {x y} {
    centred m5 $x $y 0.5
    centred via5 $x $y 0.31
    centred m6 $x $y 0.85
}

proc pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

# Kit devices, with the contact columns and heights read back from their labels
proc make_device {name type parameters} {
    cellname create scratch_$name
    load scratch_$name
    box 0 0 0 0
    magic::gencell sg13g2::$type x {*}$parameters
    cellname rename [lindex [cellname list children scratch_$name] 0] $name
    load $name
    save $name
    cellname delete scratch_$name
    set file [open $name.mag]
    set text [read $file]
    close $file
    set contacts {}
    set gate 0
    set middle 0
    foreach {- kind x y} [regexp -all -inline {rlabel (\S+) (-?\d+) (-?\d+)} $text] {
        if {$kind eq "polycont"} {
            set gate [expr {$y * 0.005}]
        } else {
            lappend contacts [expr {$x * 0.005}]
            set middle [expr {$y * 0.005}]
        }
    }
    # The generator labels every contact but the last
    set contacts [lsort -real -unique $contacts]
    if {[dict exists $parameters nf]} {
        set step [expr {[lindex $contacts 1] - [lindex $contacts 0]}]
        set first [lindex $contacts 0]
        set contacts {}
        for {set index 0} {$index <= [dict get $parameters nf]} {incr index} {
            lappend contacts [expr {$first + $index * $step}]
        }
    }
    set width [expr {[dict exists $parameters w] ? [dict get $parameters w] : 0}]
    set ::device($name) [dict create contacts $contacts middle $middle gate $gate width $width reach [expr {$width / 2 - 0.07}]]
}

proc place {name x y} {
    getcell $name child 0 0 parent [snap $x]um [snap $y]um
}

# Active area centred on (x, y)
proc device_at {name x y} {
    place $name $x [expr {$y - [dict get $::device($name) middle]}]
    return [expr {$y - [dict get $::device($name) middle] + [dict get $::device($name) gate]}]
}

set mos {l 0.13 viasrc 0 viadrn 0 viagate 0}
make_device switch sg13_lv_pmos [list w $w_sampling nf 1 topc 1 botc 0 {*}$mos]
make_device link sg13_lv_pmos [list w $w_link nf 1 topc 1 botc 0 {*}$mos]
make_device top_switch sg13_lv_pmos [list w $w_top_switch nf 1 topc 1 botc 0 {*}$mos]
make_device link_n sg13_lv_nmos [list w [lindex $w_link_driver 0] nf 1 topc 0 botc 1 {*}$mos]
make_device link_p sg13_lv_pmos [list w [lindex $w_link_driver 1] nf 1 topc 1 botc 0 {*}$mos]
make_device small_n sg13_lv_nmos [list w [lindex $w_small_driver 0] nf 1 topc 0 botc 1 {*}$mos]
make_device small_p sg13_lv_pmos [list w [lindex $w_small_driver 1] nf 1 topc 1 botc 0 {*}$mos]
make_device large_n sg13_lv_nmos [list w [lindex $w_large_driver 0] nf [lindex $fingers_large_driver 0] topc 0 botc 1 conn_gates 1 {*}$mos]
make_device large_p sg13_lv_pmos [list w [lindex $w_large_driver 1] nf [lindex $fingers_large_driver 1] topc 1 botc 0 conn_gates 1 {*}$mos]
make_device unit cap_cmim [list w $unit_side l $unit_side]

cellname create fine_array
load fine_array
drc off

# Heights inside a strip, from its lower edge
set y_line(down) 1.63
set y_line(up) 2.33
set ra_half 0.1
set y_screen 3.1
set y_tap 1.65
set y_active 2.6
set y_sampling(U) 3.95
set y_sampling(L) 4.5
set y_rail 4.75
proc y_level {level} { return [expr {5.35 + 0.55 * $level}] }
set strip_height [expr {[y_level [expr {$levels - 1}]] + 1.7}]
# The strip's two edges mirror each other, because the upper rows split four to three
# between the top plates and must load them as the lower rows do.
set y_fence [list 1.22 [expr {$strip_height - 1.22}]]
set module_height [expr {2 * $plate + $strip_height + $row_gap}]
set half_plate [expr {$plate / 2}]
set array_right [expr {$columns * $pitch}]
proc column_x {column} { return [expr {($column + 0.5) * $::pitch}] }

# Across: top-plate spines in TopMetal1, then metal4 spines, then drivers. The metal4 spines
# and the block inverters stand more than 8 um (the extraction's halo) outside the top-plate
# spines, and the ra spines come first, so that the ra lines end before the other stacks.
# The ra spines stand 0.8 um apart with the vss spine next out, and vdda taps the rails
# beyond the drivers, so the ra lines see little of each other and none of vdda.
set spine_half 0.825
set x_top(n) -1.775
set x_top(p) [expr {$array_right + 1.775}]
set x_dummy(left) -5.3
set x_dummy(right) [expr {$array_right + 5.3}]
set x_ra(p) -12.3
set x_ra(n) -11.1
set x_su -14.5
set x_vss_left -13.85
set x_sl [expr {$array_right + 11.1}]
set x_vss_right [expr {$array_right + 11.9}]
set driver_pitch 2.4
set x_driver(left) -17.3
set x_driver(right) [expr {$array_right + 13.7}]
set x_far_left [expr {$x_driver(left) - $levels * $driver_pitch}]
set x_far_right [expr {$x_driver(right) + $levels * $driver_pitch}]
set x_vdda [expr {$x_far_left + 0.6}]

set outer_gap 1.2
set y_dummy_low [expr {-$outer_gap - $half_plate}]
set y_block [expr {$y_dummy_low - 4.5 - $strip_height}]
set y_dummy_high [expr {$modules * $module_height - $row_gap + $outer_gap + $half_plate}]

# Units. A dummy has both plates on vss (TopVia1 on an outward Metal5 tab), so LVS drops it.
proc unit_at {x y} { place unit $x $y }

proc dummy_at {x y dx dy} {
    unit_at $x $y
    set reach [expr {$::half_plate + 0.9}]
    set tab_x [expr {$x + $dx * $reach}]
    set tab_y [expr {$y + $dy * $reach}]
    if {$dx} {
        R m5 $x [expr {$y - 0.6}] [expr {$tab_x + $dx * 0.5}] [expr {$y + 0.6}]
        R m6 $x [expr {$y - 0.85}] $tab_x [expr {$y + 0.85}]
    } else {
        R m5 [expr {$x - 0.6}] $y [expr {$x + 0.6}] [expr {$tab_y + $dy * 0.5}]
        R m6 [expr {$x - 0.85}] $y [expr {$x + 0.85}] $tab_y
    }
    top_via $tab_x $tab_y
}

# TopMetal1 over a row of units, out to its own spine, no wider than a Vmim, so every
# unit sees the same TopMetal1 over its Metal5 whatever lies beside it
proc band {net y} {
    if {$net eq "n"} {
        R m6 [expr {$::x_top(n) - $::spine_half}] [expr {$y - 1.0}] [expr {[column_x [expr {$::columns - 1}]] + 1.1}] [expr {$y + 1.0}]
    } else {
        R m6 [expr {[column_x 0] - 1.1}] [expr {$y - 1.0}] [expr {$::x_top(p) + $::spine_half}] [expr {$y + 1.0}]
    }
}

# Inverter: p device on the strip's tap row, n device above it, output in metal2 up to y_out
proc inverter {n_device p_device x strip y_rail y_out input} {
    set p $::device($p_device)
    set n $::device($n_device)
    set y_p [expr {$strip + 2.3 + [dict get $p width] / 2}]
    set y_p_gate [device_at $p_device $x $y_p]
    set y_n_gate [expr {$y_p_gate + 0.5}]
    set y_n [expr {$y_n_gate - [dict get $n gate] + [dict get $n middle]}]
    device_at $n_device $x $y_n
    R m1 [expr {$x - 0.13}] [expr {$y_p_gate - 0.08}] [expr {$x + 0.13}] [expr {$y_n_gate + 0.08}]
    pin $input m1 $x [expr {($y_p_gate + $y_n_gate) / 2}]

    # Sources to the rails
    foreach {device y_from y_to} [list $p [expr {$strip + $::y_tap}] $y_p $n $y_n [expr {$strip + $y_rail}]] {
        set index 0
        foreach contact [dict get $device contacts] {
            if {$index % 2} { R m1 [expr {$x + $contact - 0.13}] $y_from [expr {$x + $contact + 0.13}] $y_to }
            incr index
        }
    }

    # Drains
    set contacts_p [dict get $p contacts]
    set contacts_n [dict get $n contacts]
    if {[llength $contacts_p] == 2} {
        set x_side [expr {$x + [lindex $contacts_p 0] - 0.55}]
        set reach_p [dict get $p reach]
        set reach_n [dict get $n reach]
        R m1 $x_side [expr {$y_p - $reach_p}] [expr {$x + [lindex $contacts_p 0]}] [expr {$y_p + $reach_p}]
        R m1 $x_side [expr {$y_n - $reach_n}] [expr {$x + [lindex $contacts_n 0]}] [expr {$y_n + $reach_n}]
        R m1 $x_side [expr {$y_p - $reach_p}] [expr {$x_side + 0.3}] [expr {$y_n + $reach_n}]
        set x_out [expr {$x_side + 0.15}]
        set y_via [expr {($y_p_gate + $y_n_gate) / 2}]
        centred via1 $x_out $y_via 0.1
        R m2 [expr {$x_out - 0.15}] [expr {$y_via - 0.15}] [expr {$x_out + 0.15}] [expr {$y_out + 0.2}]
    } else {
        foreach {contacts y} [list $contacts_p $y_p $contacts_n $y_n] {
            set index 0
            foreach contact $contacts {
                if {$index % 2 == 0} {
                    centred m1 [expr {$x + $contact}] $y 0.13 0.2
                    centred via1 [expr {$x + $contact}] $y 0.1
                }
                incr index
            }
            R m2 [expr {$x + [lindex $contacts_p 0] - 0.15}] [expr {$y - 0.15}] [expr {$x + [lindex $contacts end] + 0.15}] [expr {$y + 0.15}]
        }
        set x_out [expr {$x + [lindex $contacts_p 0]}]
        R m2 [expr {$x_out - 0.15}] [expr {$y_p - 0.15}] [expr {$x_out + 0.15}] [expr {$y_out + 0.2}]
    }
    centred via2 $x_out $y_out 0.1
    return $x_out
}

# Rows that a strip shares: wells, taps, rails
proc strip_rails {strip x_from x_to} {
    R nwell $x_from [expr {$strip + 1.1}] $x_to [expr {$strip + 3.3}]
    R nsd [expr {$x_from + 0.3}] [expr {$strip + $::y_tap - 0.15}] [expr {$x_to - 0.3}] [expr {$strip + $::y_tap + 0.15}]
    R m1 $x_from [expr {$strip + $::y_tap - 0.15}] $x_to [expr {$strip + $::y_tap + 0.15}]
    for {set x [expr {$x_from + 0.6}]} {$x < $x_to - 0.5} {set x [expr {$x + 0.6}]} {
        centred nsc $x [expr {$strip + $::y_tap}] 0.08
    }
    stack $::x_vdda [expr {$strip + $::y_tap}] 1 4
}

proc ground_rail {strip y_rail x_from x_to} {
    set y [expr {$strip + $y_rail}]
    R m1 $x_from [expr {$y - 0.15}] $x_to [expr {$y + 0.15}]
    R psd $x_from [expr {$y - 0.15}] $x_to [expr {$y + 0.15}]
    for {set x [expr {$x_from + 0.3}]} {$x < $x_to - 0.2} {set x [expr {$x + 0.6}]} {
        centred psc $x $y 0.08
    }
}

# Owner of every unit, and the link track of every run
foreach {module list} $runs {
    set next(left) 0
    set next(right) 0
    foreach run $list {
        lassign $run side group first length
        set last [expr {$first + $length - 1}]
        set way [expr {$first + $last < $columns - 1 ? "left" : "right"}]
        set track($module,$side$group) [list $way $next($way) $first $last]
        incr next($way)
        for {set column $first} {$column <= $last} {incr column} {
            set owner($module,$column) [list $side $group]
        }
    }
}

foreach side {U L} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    foreach key [array names owner] {
        lassign [split $key ,] module column
        if {[lindex $owner($key) 0] ne $side} continue
        set sum_x [expr {$sum_x + $column}]
        set sum_y [expr {$sum_y + $module}]
        incr count
    }
    puts [format "centroid of %s: %d units, column %.3f, module %.3f" $side $count [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Modules
for {set module 0} {$module < $modules} {incr module} {
    set base [expr {$module * $module_height}]
    set strip [expr {$base + $plate}]
    set y_row(down) [expr {$base + $half_plate}]
    set y_row(up) [expr {$strip + $strip_height + $half_plate}]
    if {$module % 2 == 0} {
        set net(down) n
        set net(up) p
    } else {
        set net(down) p
        set net(up) n
    }

    # Units, dummies and TopMetal1
    foreach way {down up} {
        for {set column 0} {$column < $columns} {incr column} {
            unit_at [column_x $column] $y_row($way)
        }
        dummy_at $x_dummy(left) $y_row($way) -1 0
        dummy_at $x_dummy(right) $y_row($way) 1 0
        band $net($way) $y_row($way)
    }

    # A run's bottom plates are one piece of Metal5
    for {set column 0} {$column < $columns - 1} {incr column} {
        if {$owner($module,$column) eq $owner($module,[expr {$column + 1}])} {
            foreach way {down up} {
                centred m5 [expr {($column + 1) * $pitch}] $y_row($way) 1.0 0.5
            }
        }
    }

    strip_rails $strip $x_far_left $x_far_right
    ground_rail $strip $y_rail $x_far_left [expr {$x_vss_left + 0.2}]
    ground_rail $strip $y_rail [expr {$x_vss_right - 0.2}] $x_far_right
    stack $x_vss_left [expr {$strip + $y_rail}] 1 4
    stack $x_vss_right [expr {$strip + $y_rail}] 1 4

    # Source lines and sampling gate lines
    foreach way {down up} {
        set y [expr {$strip + $y_line($way)}]
        R m3 [expr {$x_ra($net($way)) - 0.2}] [expr {$y - $ra_half}] [expr {$array_right - 0.2}] [expr {$y + $ra_half}]
        via via3 m3 m4 $x_ra($net($way)) $y
    }
    set y [expr {$strip + $y_sampling(U)}]
    R m3 [expr {$x_su - 0.2}] [expr {$y - 0.15}] [expr {$array_right - 0.2}] [expr {$y + 0.15}]
    via via3 m3 m4 $x_su $y
    set y [expr {$strip + $y_sampling(L)}]
    R m3 0.2 [expr {$y - 0.15}] [expr {$x_sl + 0.2}] [expr {$y + 0.15}]
    via via3 m3 m4 $x_sl $y

    # Each unit: sampling switch to the upper plate, link switch, sampling switch to the lower plate
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $pitch}]
        lassign $owner($module,$column) side group
        set y [expr {$strip + $y_active}]
        set x_up [expr {$x0 + 0.6}]
        set x_link [expr {$x0 + 2.04}]
        set x_down [expr {$x0 + 3.48}]
        set x_stack(up) [expr {$x0 + 1.305}]
        set x_stack(down) [expr {$x0 + 2.775}]
        device_at switch $x_up $y
        device_at link $x_link [expr {$y + 0.15}]
        device_at switch $x_down $y

        # Bottom-plate nodes
        R m1 [expr {$x_up + 0.125}] [expr {$y - 0.23}] [expr {$x_link - 0.155}] [expr {$y + 0.25}]
        R m1 [expr {$x_link + 0.155}] [expr {$y - 0.23}] [expr {$x_down - 0.125}] [expr {$y + 0.25}]
        # Bottom-plate lines stay under the vss Metal4 and step up to Metal5 just outside their
        # plate, so no band sees them. The upper one runs in Metal1 up the strip, where every
        # track crosses it, and a floating bottom plate passes a track's edge on to its top
        # plate. The lower plate gets an open Metal1 riser beside it, so each track sees both
        # plates of the column alike, and both lie under vss Metal2.
        # Via4 must keep 0.81 um from the MIM, so the stacks stand in the strip.
        set y_stack(up) [expr {$strip + $strip_height - 0.31}]
        set y_stack(down) [expr {$strip + 0.31}]
        set y_shield [expr {$strip + [lindex $y_fence end]}]
        foreach way {up down} {
            R m1 [expr {$x_stack($way) - 0.15}] [expr {$y + 0.05}] [expr {$x_stack($way) + 0.15}] [expr {$y_shield + 0.1}]
            R m2 [expr {$x_stack($way) - 0.25}] [expr {$strip + 3.07}] [expr {$x_stack($way) + 0.25}] [expr {$y_shield + 0.1}]
            centred via2 $x_stack($way) $y_shield 0.1
        }
        R m1 [expr {$x_stack(up) - 0.15}] $y_shield [expr {$x_stack(up) + 0.15}] $y_stack(up)
        stack $x_stack(up) $y_stack(up) 1 5
        via via1 m1 m2 $x_stack(down) [expr {$y + 0.05}]
        R m2 [expr {$x_stack(down) - 0.15}] $y_stack(down) [expr {$x_stack(down) + 0.15}] [expr {$y + 0.05}]
        stack $x_stack(down) $y_stack(down) 2 5
        R m5 [expr {$x_stack(up) - 0.3}] $y_stack(up) [expr {$x_stack(up) + 0.3}] [expr {$y_row(up) - 1.0}]
        R m5 [expr {$x_stack(down) - 0.3}] [expr {$y_row(down) + 1.0}] [expr {$x_stack(down) + 0.3}] $y_stack(down)

        # Sources
        foreach {x way} [list [expr {$x_up - 0.255}] up [expr {$x_down + 0.255}] down] {
            R m1 [expr {$x - 0.13}] [expr {$strip + 2.0}] [expr {$x + 0.13}] [expr {$y - 0.1}]
            centred via1 $x [expr {$strip + 2.15}] 0.1
            set y_line_here [expr {$strip + $y_line($way)}]
            R m2 [expr {$x - 0.15}] [expr {min($strip + 1.95, $y_line_here - 0.2)}] [expr {$x + 0.15}] [expr {max($strip + 2.3, $y_line_here + 0.2)}]
            centred via2 $x $y_line_here 0.1
        }

        # Gates
        set level [lindex $track($module,$side$group) 1]
        foreach {x y_target} [list $x_up $y_sampling($side) $x_down $y_sampling($side) $x_link [y_level $level]] {
            set y_target [expr {$strip + $y_target}]
            R m1 [expr {$x - 0.15}] [expr {$strip + 3.04}] [expr {$x + 0.15}] [expr {$strip + 3.65}]
            centred via1 $x [expr {$strip + 3.5}] 0.1
            R m2 [expr {$x - 0.15}] [expr {$strip + 3.35}] [expr {$x + 0.15}] [expr {$y_target + 0.2}]
            centred via2 $x $y_target 0.1
        }
    }

    # Link tracks, each from its run to its driver at the nearer edge
    foreach key [array names track $module,*] {
        lassign $track($key) way level first last
        set name [lindex [split $key ,] 1]
        set side [string index $name 0]
        set group [string range $name 1 end]
        set y [expr {$strip + [y_level $level]}]
        if {$way eq "left"} {
            set x [expr {$x_driver(left) - $level * $driver_pitch}]
            R m3 [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$last * $pitch + 2.04 + 0.2}] [expr {$y + 0.15}]
        } else {
            set x [expr {$x_driver(right) + $level * $driver_pitch}]
            R m3 [expr {$first * $pitch + 2.04 - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        }
        inverter link_n link_p $x $strip $y_rail $y [expr {$side eq "U" ? "cu$group" : "cl$group"}]
    }
}

# Metal4 on vss over each strip, tied to the dummy columns, and two Metal3 fences under it.
# The upper fence keeps the link tracks from the units above, the lower one keeps the ra
# lines from the units below. Metal4 alone leaves both coupled to the MIM plates.
set x_shield(left) [expr {max($x_ra(p), $x_ra(n)) + 0.5}]
set x_shield(right) [expr {$x_sl - 0.5}]
for {set module 0} {$module < $modules} {incr module} {
    set strip [expr {$module * $module_height + $plate}]
    R m4 $x_shield(left) [expr {$strip + [lindex $y_fence 0] - 0.1}] $x_shield(right) [expr {$strip + [lindex $y_fence end] + 0.1}]
    foreach x [list $x_dummy(left) $x_dummy(right)] {
        centred via4 $x [expr {$strip + $strip_height / 2}] 0.1
    }
    foreach y $y_fence {
        R m3 $x_shield(left) [expr {$strip + $y - 0.1}] $x_shield(right) [expr {$strip + $y + 0.1}]
        for {set column 0} {$column <= $columns} {incr column 3} {
            centred via3 [expr {$column * $pitch}] [expr {$strip + $y}] 0.1
        }
    }

    # The su_b line fringes onto the ra line below it, which is rap in four strips and ran in
    # three, so without this screen every su edge kicked the residues apart as CDAC_U sampled.
    set y [expr {$strip + $y_screen}]
    R m3 [expr {min($x_ra(p), $x_ra(n)) - 0.6}] [expr {$y - 0.1}] $x_shield(right) [expr {$y + 0.1}]
    for {set column 0} {$column <= $columns} {incr column 3} {
        centred via3 [expr {$column * $pitch}] $y 0.1
    }
}

# Metal5 on vss between each spine and the edge units of the other top plate
for {set module 0} {$module < $modules} {incr module} {
    set base [expr {$module * $module_height}]
    set y_side(p) [expr {$base + $half_plate + ($module % 2 ? 0 : $plate + $strip_height)}]
    set y_side(n) [expr {$base + $half_plate + ($module % 2 ? $plate + $strip_height : 0)}]
    foreach side {p n} x [list [expr {[column_x 0] - $half_plate - 0.7}] [expr {[column_x [expr {$columns - 1}]] + $half_plate + 0.7}]] {
        centred m5 $x $y_side($side) 0.4 [expr {$half_plate + 0.3}]
        centred via4 $x $y_side($side) 0.1
    }
}

# Metal5 on vss between every CDAC_U bottom plate and a CDAC_L one. CDAC_U holds while CDAC_L
# samples, so a CDAC_L plate beside a CDAC_U one kicks it by a part of Vl - Vu, and the step-1
# decision moves with the residues. A row gap that needs it is screened across the whole row,
# and a column gap runs from the row gap below its module to the row gap above.
proc sub_array {module column} { return [lindex $::owner($module,$column) 0] }
proc gap_y {gap} { return [expr {$gap * $::module_height - $::row_gap / 2}] }
set x_guard(left) [expr {[column_x 0] - $half_plate - 0.7}]
set x_guard(right) [expr {[column_x [expr {$columns - 1}]] + $half_plate + 0.7}]
set column_gaps {}
for {set module 0} {$module < $modules} {incr module} {
    for {set column 0} {$column < $columns - 1} {incr column} {
        if {[sub_array $module $column] ne [sub_array $module [expr {$column + 1}]]} {
            lappend column_gaps $module [expr {($column + 1) * $pitch}]
            set screened($module) 1
            set screened([expr {$module + 1}]) 1
        }
    }
}
for {set gap 1} {$gap < $modules} {incr gap} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[sub_array [expr {$gap - 1}] $column] ne [sub_array $gap $column]} { set screened($gap) 1 }
    }
}
foreach gap [array names screened] {
    set y [gap_y $gap]
    R m5 $x_guard(left) [expr {$y - 0.1}] $x_guard(right) [expr {$y + 0.1}]
    foreach side {left right} {
        centred m5 $x_guard($side) $y 0.4 [expr {$row_gap / 2 + 0.3}]
        centred via4 $x_guard($side) $y 0.1
    }
}
foreach {module x} $column_gaps {
    set base [expr {$module * $module_height}]
    R m5 [expr {$x - 0.1}] [gap_y $module] [expr {$x + 0.1}] [expr {$base + $plate + 0.3}]
    R m5 [expr {$x - 0.1}] [expr {$base + $plate + $strip_height - 0.3}] [expr {$x + 0.1}] [gap_y [expr {$module + 1}]]
}

# Dummy rows above and below, and the Metal5 that ties every dummy to vss
for {set column 0} {$column < $columns} {incr column} {
    dummy_at [column_x $column] $y_dummy_low 0 -1
    dummy_at [column_x $column] $y_dummy_high 0 1
}
foreach y [list $y_dummy_low $y_dummy_high] dy {-1 1} {
    dummy_at $x_dummy(left) $y 0 $dy
    dummy_at $x_dummy(right) $y 0 $dy
    R m5 [expr {$x_vss_left - 0.3}] [expr {$y - 0.3}] $x_dummy(right) [expr {$y + 0.3}]
    centred via4 $x_vss_left $y 0.1
}
foreach x [list $x_dummy(left) $x_dummy(right)] {
    R m5 [expr {$x - 0.6}] $y_dummy_low [expr {$x + 0.6}] $y_dummy_high
}

# Bottom block: vcm switches, equaliser and the shared drivers
set strip $y_block
set y_block_rail 5.75
strip_rails $strip $x_far_left $x_far_right
ground_rail $strip $y_block_rail $x_far_left $x_far_right
stack $x_vss_left [expr {$strip + $y_block_rail}] 1 4
stack $x_vss_right [expr {$strip + $y_block_rail}] 1 4

set y_out(su) [expr {$strip + 6.55}]
set y_out(vsw) [expr {$strip + 7.1}]
set y_out(eq) [expr {$strip + 7.65}]
set y_out(vcm) [expr {$strip + 8.2}]
set y_out(sl) $y_out(su)
set x_out(su) [inverter large_n large_p -17.5 $strip $y_block_rail $y_out(su) su]
set x_out(vsw) [inverter small_n small_p -21.5 $strip $y_block_rail $y_out(vsw) vsw]
set x_out(eq) [inverter small_n small_p -24.3 $strip $y_block_rail $y_out(eq) eq]
set x_out(sl) [inverter large_n large_p [expr {$x_sl + 4.2}] $strip $y_block_rail $y_out(sl) sl]
R m3 [expr {$x_out(su) - 0.2}] [expr {$y_out(su) - 0.15}] [expr {$x_su + 0.2}] [expr {$y_out(su) + 0.15}]
centred via3 $x_su $y_out(su) 0.1
R m3 [expr {$x_sl - 0.2}] [expr {$y_out(sl) - 0.15}] [expr {$x_out(sl) + 0.2}] [expr {$y_out(sl) + 0.15}]
centred via3 $x_sl $y_out(sl) 0.1

# Top-plate switches: {x left-net right-net gate}
set x_middle [expr {$array_right / 2}]
set top_switches [list 6.0 topn vcm vsw $x_middle topn topp eq [expr {$array_right - 6.0}] vcm topp vsw]
set y [expr {$strip + 3.3}]
set reach(vcm) {}
foreach {x left right gate} $top_switches {
    set y_gate [device_at top_switch $x $y]
    R m1 [expr {$x - 0.15}] [expr {$y_gate - 0.08}] [expr {$x + 0.15}] [expr {$y_gate + 0.45}]
    centred via1 $x [expr {$y_gate + 0.3}] 0.1
    R m2 [expr {$x - 0.15}] [expr {$y_gate + 0.15}] [expr {$x + 0.15}] [expr {$y_out($gate) + 0.2}]
    centred via2 $x $y_out($gate) 0.1
    lappend reach($gate) $x
    foreach node [list $left $right] side {-1 1} {
        set x_contact [expr {$x + $side * 0.255}]
        set x_node [expr {$x + $side * 0.95}]
        R m1 $x_contact [expr {$y - 0.2}] $x_node [expr {$y + 0.2}]
        if {$node eq "vcm"} {
            via via1 m1 m2 $x_node $y
            R m2 [expr {$x_node - 0.15}] $y [expr {$x_node + 0.15}] [expr {$y_out(vcm) + 0.2}]
            centred via2 $x_node $y_out(vcm) 0.1
            lappend reach(vcm) $x_node
        } else {
            stack $x_node $y 1 5
            set x_via [expr {$x + $side * 2.6}]
            R m5 $x_node [expr {$y - 0.5}] $x_via [expr {$y + 0.5}]
            top_via $x_via $y
        }
    }
}
# The vsw and eq lines reach as far right of the array as left, so both spines and both
# TopMetal1 runs see the same length of each.
foreach gate {vsw eq} {
    R m3 [expr {$x_out($gate) - 0.2}] [expr {$y_out($gate) - 0.15}] [expr {$array_right - $x_out($gate) + 0.2}] [expr {$y_out($gate) + 0.15}]
}
R m3 [expr {[lindex $reach(vcm) 0] - 0.2}] [expr {$y_out(vcm) - 0.15}] [expr {[lindex $reach(vcm) end] + 0.2}] [expr {$y_out(vcm) + 0.15}]

# Metal4 on vss over the block's control lines and under both spines. Its mirror above the
# upper dummy row gives the top row (topp) what the block shield gives the bottom row (topn).
set y_shield_low [expr {$y_out(su) - 0.35}]
R m4 $x_shield(left) $y_shield_low $x_shield(right) [expr {$y_dummy_low - 0.2}]
R m4 $x_shield(left) [expr {$y_dummy_high + 0.2}] $x_shield(right) [expr {$y_dummy_high + $y_dummy_low - $y_shield_low}]
R m4 [expr {$x_top(n) - $spine_half - 0.7}] [expr {$y_out(su) - 0.35}] [expr {[column_x 0] - $half_plate}] [expr {$y_dummy_high + 0.3}]
R m4 [expr {[column_x [expr {$columns - 1}]] + $half_plate}] [expr {$y_out(su) - 0.35}] [expr {$x_top(p) + $spine_half + 0.7}] [expr {$y_dummy_high + 0.3}]

# TopMetal1 from each spine along the block to its switches
R m6 [expr {$x_top(n) - $spine_half}] [expr {$y - 0.85}] [expr {$x_middle - 2.6 + 0.85}] [expr {$y + 0.85}]
R m6 [expr {$x_middle + 2.6 - 0.85}] [expr {$y - 0.85}] [expr {$x_top(p) + $spine_half}] [expr {$y + 0.85}]

# Spines
foreach side {n p} {
    R m6 [expr {$x_top($side) - $spine_half}] [expr {$y - 0.85}] [expr {$x_top($side) + $spine_half}] [expr {$y_dummy_high - $plate - $outer_gap + 1.0}]
}
set y_spine_top [expr {$y_dummy_high + 0.5}]
foreach x [list $x_vdda $x_ra(p) $x_ra(n) $x_su $x_vss_left $x_sl $x_vss_right] {
    R m4 [expr {$x - 0.2}] [expr {$strip + 1.0}] [expr {$x + 0.2}] $y_spine_top
}

# Ports on metal
pin topp m6 $x_top(p) [expr {$y_dummy_high - $plate - 2.0}]
pin topn m6 $x_top(n) [expr {$y_dummy_high - $plate - 2.0}]
pin rap m4 $x_ra(p) [expr {$y_spine_top - 1.0}]
pin ran m4 $x_ra(n) [expr {$y_spine_top - 1.0}]
pin vdda m4 $x_vdda [expr {$y_spine_top - 1.0}]
pin vss m4 $x_vss_left [expr {$y_spine_top - 1.0}]
pin vcm m3 [expr {[lindex $reach(vcm) 0] + 1.0}] $y_out(vcm)

select top cell
puts "fine_array: [box values] um"
save fine_array
gds write fine_array.gds
quit -noprompt
