# Trim DAC layout

# Read the unit counts from the netlist's generator
set handle [open tools/gen_trim_dac.py]
set generator [read $handle]
close $handle
regexp -line {^DIODE_UNITS = (\d+)} $generator -> diode_units
regexp -line {^BASE_UNITS = (\d+)} $generator -> base_units
regexp -line {^BITS = (\d+)} $generator -> bits

# Set the pitches, in um. The dummy columns sit 0.6 um further out, which leaves room for the VA
# and VD2 columns beside the array.
set pitch_x 5.0
set pitch_dummy 5.6
set track_pitch 0.63

# Guess the row pitch to size the array; the leg tracks set the real one
set pitch_guess 3.0

# Make a kit device and return its cell
proc device {device args} {
    box values 0 0 0 0
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    units microns
    return $cell
}

# Place a cell with its origin at x y
proc place {cell name orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
    select clear
}

# Paint one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a via with the kit's enclosures, centred at x y
proc via {type x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    units internal
    sky130::${type}_draw
    units microns
}

# Draw a substrate tap strip with metal1 over it; the box is the contact row
proc tap {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    units internal
    sky130::subconn_draw
    units microns
    box values $x1 $y1 $x2 $y2
    paint mcon
    box values [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    paint m1
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Start the top cell
cellname rename (UNNAMED) trim_dac
load trim_dac
units microns
snap internal

# Size the active array: the fewest cells, an even number of spares, nearest to square
set legs [expr {(1 << $bits) - 1}]
set active [expr {$diode_units + $base_units + $legs}]
set best {}
for {set columns 5} {$columns <= 21} {incr columns} {
    set rows [expr {($active + $columns - 1) / $columns}]
    for {} {$rows <= $active} {incr rows} {
        set spares [expr {$rows * $columns - $active}]
        if {$spares % 2 == 0 && $spares / 2 < $columns} break
    }
    set cost [list [expr {$rows * $columns}] [expr {abs($columns * $pitch_x - $rows * $pitch_guess)}]]
    if {$best eq {} || [lindex $cost 0] < [lindex $best 0]
            || ([lindex $cost 0] == [lindex $best 0] && [lindex $cost 1] < [lindex $best 1])} {
        set best [concat $cost $rows $columns]
    }
}
lassign $best - - rows columns
set spares [expr {$rows * $columns - $active}]
puts "trim_dac: $diode_units diode, $base_units base and $legs leg units in $rows rows of $columns, $spares spares"

# List the groups with their unit counts
set counts [list diode $diode_units base $base_units]
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend counts leg$bit [expr {1 << $bit}]
}

# Put the spares at the ends of the outer rows, point-symmetric about the centre
proc mirror {row column} {
    global rows columns
    return [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
}
array set group {}
for {set index 0} {$index < $spares / 2} {incr index} {
    set group(0,$index) spare
    lassign [mirror 0 $index] row column
    set group($row,$column) spare
}

# Put the odd units at the centre and on the mirrored pairs nearest it
set singles {}
foreach {name count} $counts {
    if {$count % 2} {lappend singles $name}
}
set free {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[info exists group($row,$column)]} continue
        lassign [mirror $row $column] mrow mcolumn
        set here [expr {$row * $columns + $column}]
        set there [expr {$mrow * $columns + $mcolumn}]
        if {$here <= $there} {
            set distance [expr {hypot(($column - ($columns - 1) / 2.0) * $pitch_x, ($row - ($rows - 1) / 2.0) * $pitch_guess)}]
            lappend free [list $distance $here $row $column]
        }
    }
}
set free [lsort -real -index 0 [lsort -integer -index 1 $free]]
while {[llength $singles]} {
    lassign [lindex $free 0] - - row column
    set free [lrange $free 1 end]
    lassign [mirror $row $column] mrow mcolumn
    set group($row,$column) [lindex $singles 0]
    if {$mrow != $row || $mcolumn != $column} {
        set group($mrow,$mcolumn) [lindex $singles 1]
        set singles [lrange $singles 1 end]
    }
    set singles [lrange $singles 1 end]
}

# Interleave the pairs: each group's pairs spread evenly along the lower half, row by row
set sequence {}
foreach {name count} $counts {
    set pairs [expr {$count / 2}]
    for {set index 0} {$index < $pairs} {incr index} {
        lappend sequence [list [expr {($index + 0.5) / $pairs}] $name]
    }
}
set sequence [lsort -real -index 0 $sequence]
set free [lsort -integer -index 1 $free]
if {[llength $free] != [llength $sequence]} {
    error "trim_dac: [llength $free] pair places for [llength $sequence] pairs"
}
foreach place $free item $sequence {
    lassign $place - - row column
    lassign [mirror $row $column] mrow mcolumn
    set group($row,$column) [lindex $item 1]
    set group($mrow,$mcolumn) [lindex $item 1]
}

# Give each row a track for each leg in it, and space the rows for the most tracks
set most 1
for {set row 0} {$row < $rows} {incr row} {
    set slots($row) {}
    for {set column 0} {$column < $columns} {incr column} {
        if {[string match leg* $group($row,$column)] && [lsearch $slots($row) $group($row,$column)] < 0} {
            lappend slots($row) $group($row,$column)
        }
    }
    set slots($row) [lsort $slots($row)]
    set most [expr {max($most, [llength $slots($row)])}]
}
set pitch_y [expr {max(2.4, ceil((1.06 + ($most - 1) * $track_pitch) / 0.05) * 0.05)}]

# Print the array, top row first, and each group's centroid
set centre_x [expr {($columns - 1) / 2.0 * $pitch_x}]
set centre_y [expr {($rows - 1) / 2.0 * $pitch_y}]
array set sum_x {}
array set sum_y {}
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set line {}
    for {set column 0} {$column < $columns} {incr column} {
        set name $group($row,$column)
        lappend line [format %-5s $name]
        if {![info exists sum_x($name)]} {
            set sum_x($name) 0.0
            set sum_y($name) 0.0
        }
        set sum_x($name) [expr {$sum_x($name) + $column * $pitch_x - $centre_x}]
        set sum_y($name) [expr {$sum_y($name) + $row * $pitch_y - $centre_y}]
    }
    puts "  [join $line]"
}
foreach {name count} $counts {
    set offset_x [expr {round(1000 * $sum_x($name) / $count) / 1000.0 + 0.0}]
    set offset_y [expr {round(1000 * $sum_y($name) / $count) / 1000.0 + 0.0}]
    puts "trim_dac: $name centroid off the centre by $offset_x, $offset_y um"
}

# Find a unit's centre; the dummy ring is row and column -1 and the count
proc unit_x {column} {
    global pitch_x pitch_dummy columns
    if {$column < 0} {return 0.0}
    if {$column >= $columns} {return [expr {2 * $pitch_dummy + ($columns - 1) * $pitch_x}]}
    return [expr {$pitch_dummy + $column * $pitch_x}]
}
proc unit_y {row} {
    global pitch_y
    return [expr {($row + 1) * $pitch_y}]
}

# Set the net columns: VA left of the array, VD2 right of it, the leg trunks beyond the tap ring
set va_x [expr {[unit_x 0] - 2.8}]
set vd2_x [expr {[unit_x [expr {$columns - 1}]] + 2.8}]
set ring_left [expr {[unit_x -1] - 2.96}]
set ring_right [expr {[unit_x $columns] + 2.96}]
set ring_bottom [expr {[unit_y -1] - 1.1}]
set ring_top [expr {[unit_y $rows] + 1.3}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set trunk_x($bit) [expr {$ring_right + 1.2 + $bit * 0.6}]
}

# Place the units, each with its drain on the left and its gate contact on top
set unit [device nfet_01v8 w 1 l 4 nf 1 guard 0 topc 1 botc 0]
set count 0
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            set name dummy
        } else {
            set name $group($row,$column)
        }
        place $unit u[incr count] 0 $x $y
        switch -glob $name {
            dummy - spare {
                # Tie gate, drain and source to the row's tap
                rect m1 [expr {$x - 2.26}] [expr {$y + 0.3}] [expr {$x - 1.9}] [expr {$y + 0.735}]
                rect m1 [expr {$x - 2.26}] [expr {$y - 0.95}] [expr {$x - 2.03}] [expr {$y + 0.3}]
                rect m1 [expr {$x + 2.03}] [expr {$y - 0.95}] [expr {$x + 2.26}] [expr {$y - 0.6}]
            }
            diode {
                rect m1 [expr {$x - 2.26}] [expr {$y + 0.3}] [expr {$x - 2.03}] [expr {$y + 0.6}]
                rect m1 [expr {$x + 2.03}] [expr {$y - 0.95}] [expr {$x + 2.26}] [expr {$y - 0.6}]
            }
            base {
                via via1 [expr {$x - 2.145}] [expr {$y + 0.1}]
                rect m1 [expr {$x + 2.03}] [expr {$y - 0.95}] [expr {$x + 2.26}] [expr {$y - 0.6}]
            }
            leg* {
                # Take the source down to its leg's track
                via via1 [expr {$x - 2.145}] [expr {$y + 0.1}]
                set track [expr {$y - 0.45 - [lsearch $slots($row) $name] * $track_pitch}]
                via via1 [expr {$x + 2.145}] [expr {$y - 0.45}]
                rect m2 [expr {$x + 2.015}] [expr {$track}] [expr {$x + 2.275}] [expr {$y - 0.45}]
                via via2 [expr {$x + 2.145}] $track
            }
        }
    }
}

# Draw a tap under every row, and the ring that joins them
for {set row -1} {$row <= $rows} {incr row} {
    set y [unit_y $row]
    tap $ring_left [expr {$y - 1.1}] $ring_right [expr {$y - 0.93}]
}
tap $ring_left $ring_bottom [expr {$ring_left + 0.17}] $ring_top
tap [expr {$ring_right - 0.17}] $ring_bottom $ring_right $ring_top
tap $ring_left [expr {$ring_top - 0.17}] $ring_right $ring_top

# Wire each row: gate bus (VD2), drain line (VA) and leg tracks
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    set first {}
    set last {}
    set last_va {}
    for {set column 0} {$column < $columns} {incr column} {
        set name $group($row,$column)
        if {$name eq "spare"} continue
        if {$first eq {}} {set first $column}
        set last $column
        if {$name ne "diode"} {set last_va $column}
        if {[string match leg* $name] && ![info exists start($row,$name)]} {
            set start($row,$name) $column
        }
    }
    set bus_left [expr {[unit_x $first] - 2.26}]
    if {$last == $columns - 1} {
        rect m1 $bus_left [expr {$y + 0.505}] [expr {$vd2_x + 0.18}] [expr {$y + 0.735}]
        via via1 $vd2_x [expr {$y + 0.62}]
    } else {
        # Step over the spares in metal2
        set end [expr {[unit_x $last] + 1.7}]
        rect m1 $bus_left [expr {$y + 0.505}] [expr {$end + 0.18}] [expr {$y + 0.735}]
        via via1 $end [expr {$y + 0.62}]
        rect m2 [expr {$end - 0.13}] [expr {$y + 0.44}] [expr {$vd2_x + 0.2}] [expr {$y + 0.8}]
    }
    if {$last_va ne {}} {
        rect m2 [expr {$va_x - 0.2}] [expr {$y - 0.08}] [expr {[unit_x $last_va] - 2.015}] [expr {$y + 0.28}]
    }
    foreach name $slots($row) {
        set track [expr {$y - 0.45 - [lsearch $slots($row) $name] * $track_pitch}]
        set bit [string range $name 3 end]
        set x1 [expr {[unit_x $start($row,$name)] + 1.955}]
        rect m3 $x1 [expr {$track - 0.165}] [expr {$trunk_x($bit) + 0.19}] [expr {$track + 0.165}]
        via via2 $trunk_x($bit) $track
        lappend track_ys($bit) $track
    }
}

# Run the VA and VD2 columns out through the top of the ring
set top_out [expr {$ring_top + 1.0}]
rect m2 [expr {$va_x - 0.2}] [expr {[unit_y 0] - 0.08}] [expr {$va_x + 0.2}] $top_out
rect m2 [expr {$vd2_x - 0.2}] [expr {[unit_y 0] + 0.44}] [expr {$vd2_x + 0.2}] $top_out

# Place the switches and bit inverters beside the trunks, one bit to a 6.2 um slice
set switch [device nfet_01v8 w 2 l 0.5 nf 1 botc 0 viagr 100]
set inverter_n [device nfet_01v8 w 0.42 l 0.15 nf 1 botc 0 viagr 100]
set inverter_p [device pfet_01v8 w 0.42 l 0.15 nf 1 topc 0 viagr 100]
set switch_x [expr {$ring_right + 6.0}]
set inverter_x [expr {$switch_x + 2.6}]
set vdd_x [expr {$inverter_x + 1.6}]
set edge_x [expr {$vdd_x + 1.0}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set base_y [expr {$ring_bottom + $bit * 6.2}]
    set switch_y [expr {$base_y + 2.8}]
    set n_y [expr {$base_y + 1.3}]
    set p_y [expr {$base_y + 4.3}]
    place $switch sw$bit 0 $switch_x $switch_y
    place $inverter_n invn$bit 0 $inverter_x $n_y
    place $inverter_p invp$bit 0 $inverter_x $p_y

    # Join the leg's trunk to the switch's drain
    set switch_terminal_y [expr {$switch_y - 0.155}]
    set low [expr {min($switch_terminal_y, [tcl::mathfunc::min {*}$track_ys($bit)])}]
    set high [expr {max($switch_terminal_y, [tcl::mathfunc::max {*}$track_ys($bit)])}]
    rect m2 [expr {$trunk_x($bit) - 0.15}] [expr {$low - 0.19}] [expr {$trunk_x($bit) + 0.15}] [expr {$high + 0.19}]
    via via1 $trunk_x($bit) $switch_terminal_y
    rect m1 [expr {$trunk_x($bit) - 0.18}] [expr {$switch_terminal_y - 0.13}] [expr {$switch_x - 0.28}] [expr {$switch_terminal_y + 0.13}]

    # Tie the sources to their rings
    set n_terminal_y [expr {$n_y - 0.155}]
    set p_terminal_y [expr {$p_y + 0.18}]
    rect m1 [expr {$switch_x + 0.28}] [expr {$switch_terminal_y - 0.1}] [expr {$switch_x + 1.08}] [expr {$switch_terminal_y + 0.1}]
    rect m1 [expr {$inverter_x + 0.105}] [expr {$n_terminal_y - 0.1}] [expr {$inverter_x + 0.905}] [expr {$n_terminal_y + 0.1}]
    rect m1 [expr {$inverter_x + 0.105}] [expr {$p_terminal_y - 0.1}] [expr {$inverter_x + 0.905}] [expr {$p_terminal_y + 0.1}]

    # Wire the inverter's output to the switch's gate
    via via1 [expr {$inverter_x - 0.22}] $n_terminal_y
    via via1 [expr {$inverter_x - 0.22}] $p_terminal_y
    rect m2 [expr {$inverter_x - 0.75}] [expr {$n_terminal_y - 0.18}] [expr {$inverter_x - 0.09}] [expr {$n_terminal_y + 0.18}]
    rect m2 [expr {$inverter_x - 0.75}] [expr {$p_terminal_y - 0.18}] [expr {$inverter_x - 0.09}] [expr {$p_terminal_y + 0.18}]
    rect m2 [expr {$inverter_x - 0.75}] [expr {$n_terminal_y - 0.18}] [expr {$inverter_x - 0.49}] [expr {$p_terminal_y + 0.18}]
    set gate_y [expr {$switch_y + 1.12}]
    via via1 $switch_x $gate_y
    rect m2 [expr {$switch_x - 0.13}] [expr {$gate_y - 0.18}] [expr {$inverter_x - 0.49}] [expr {$gate_y + 0.18}]

    # Bring the inverter's input out to the edge (TRIMn)
    set trim_y [expr {$base_y + 2.69}]
    rect m1 [expr {$inverter_x - 0.145}] [expr {$n_y + 0.215}] [expr {$inverter_x + 0.145}] [expr {$p_y - 0.235}]
    via via1 $inverter_x $trim_y
    rect m2 [expr {$inverter_x - 0.13}] [expr {$trim_y - 0.18}] $edge_x [expr {$trim_y + 0.18}]
    pin TRIM$bit metal2 [expr {$edge_x - 0.36}] [expr {$trim_y - 0.18}] $edge_x [expr {$trim_y + 0.18}]

    # Tie the well ring to VDD, and the substrate rings to the next bit's and the array's (VSS)
    rect m1 [expr {$inverter_x + 0.675}] [expr {$p_terminal_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$p_terminal_y + 0.2}]
    rect li [expr {$switch_x + 0.88}] [expr {$n_y - 0.1}] [expr {$inverter_x - 0.705}] [expr {$n_y + 0.1}]
    if {$bit > 0} {
        rect li [expr {$switch_x - 0.7}] [expr {$switch_y - 6.2 + 1.6}] [expr {$switch_x - 0.4}] [expr {$switch_y - 1.6}]
    }
}
rect li [expr {$ring_right - 0.17}] [expr {[unit_y 0] - 1.1}] [expr {$switch_x - 0.88}] [expr {[unit_y 0] - 0.93}]
rect m1 [expr {$vdd_x - 0.2}] $ring_bottom [expr {$vdd_x + 0.2}] $ring_top

# Label the ports
pin VA metal2 [expr {$va_x - 0.2}] [expr {$top_out - 0.4}] [expr {$va_x + 0.2}] $top_out
pin VD2 metal2 [expr {$vd2_x - 0.2}] [expr {$top_out - 0.4}] [expr {$vd2_x + 0.2}] $top_out
pin VDD metal1 [expr {$vdd_x - 0.2}] [expr {$ring_top - 0.4}] [expr {$vdd_x + 0.2}] $ring_top
pin VSS metal1 $ring_left [expr {$ring_bottom - 0.06}] $ring_right [expr {$ring_bottom + 0.23}]

# Check the rules and write the GDS
select top cell
drc check
drc catchup
puts "trim_dac: [drc listall count total] Magic DRC errors"
foreach {rule boxes} [drc listall why] {
    puts "  $rule: [lrange $boxes 0 2]"
}
file mkdir build/gds
gds write build/gds/trim_dac.gds
puts "trim_dac: wrote build/gds/trim_dac.gds"
quit -noprompt
