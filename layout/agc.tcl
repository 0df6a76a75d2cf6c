# Regulator layout

# Device sizes and counts of netlist/agc.spice, in um
set sensor_w 8
set sensor_l 1
set sensor_units 4
set degen_w 2
set degen_l 2
set degen_units 24
set diode_units 4
set trickle_w 2
set trickle_l 8
set r1_w 72
set r1_l 0.5
set r1_fingers 8
set well_path_w 0.42
set well_path_l 2
set replica_w 4
set replica_l 0.5
set startup_w 2
set startup_l 0.5
set unit_w 1
set unit_l 4
set mirror_units 15
set output_fingers 120

# MIM capacitors, w by l as in the netlist
set cin_size {22.2 22.2}
set ca_size {11.5 11.5}
set cb_size {10 10}
set cg_size {22.2 22.2}
set cf_size {61.67 22.2}
set c3_size {135.27 22.2}
set cpo_size {112.61 22.2}

# Set the floorplan: the output row along the bottom, a channel of metal2 tracks above it, and
# the capacitors and the other devices in one strip above the channel
set row_first 1.5
set track_base 1.7
set track_pitch 0.8
set cap_bottom 9.5
set cap_gap 1.5
array set track {VDD 0 VA 1 t1g 2 VSS 2 m1 3 VD2 3 g1 4 vs2 5 grf 5 IAGC 6 ngd 7 VNG 7}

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

# Draw a tap strip on its contact row, with local interconnect only or with metal1 over it
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    box values $x1 $y1 $x2 $y2
    set contact [dict get {p psc n nsc} $kind]
    set implant [dict get {p psd n nsd} $kind]
    paint $contact
    if {$x2 - $x1 > $y2 - $y1} {
        set ends {e w}
    } else {
        set ends {n s}
    }
    foreach side $ends {box grow $side 0.08um}
    paint li
    foreach side $ends {box grow $side 0.04um}
    paint $implant
    if {$metal} {
        box values $x1 $y1 $x2 $y2
        paint mcon
        box values [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        paint m1
    }
}

# Join a tap's local interconnect to metal1 above it at x
proc tap_contact {x y} {
    box values [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint mcon
    box grow c 0.06um
    paint m1
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Find a channel track's centre
proc track_y {net} {
    global track track_base track_pitch
    return [expr {$track_base + $track($net) * $track_pitch}]
}

# Take a metal1 line down from y_top to the net's track, with a via at the track
proc drop {net x y_top} {
    global reach
    set y [track_y $net]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y_top
    via via1 $x $y
    lappend reach($net) $x
}

# Take a metal4 line down from a capacitor plate to the net's track, through a via stack
proc stack {net x y_top} {
    global reach
    set y [track_y $net]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $y_top
    via via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via2 $x $y
    lappend reach($net) $x
}

# Place a MIM capacitor and return its capacitor box, top plate and bottom plate strip. Flipped,
# the bottom plate's contact strip is on the left.
proc capacitor {name size x_left y_centre flip} {
    lassign $size w l
    set cell [device cap_mim_m3_1 w $w l $l]
    set x [expr {$x_left + 0.93 + $w / 2.0}]
    set shift [expr {$flip ? 0.73 : -0.73}]
    place $cell $name [expr {$flip ? "h" : "0"}] $x $y_centre
    set mim [list [expr {$x - $w / 2.0 + $shift}] [expr {$y_centre - $l / 2.0}] \
        [expr {$x + $w / 2.0 + $shift}] [expr {$y_centre + $l / 2.0}]]
    lassign $mim x1 y1 x2 y2
    set top [list [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]]
    if {$flip} {
        set strip_x [expr {$x - $w / 2.0 - 0.67}]
    } else {
        set strip_x [expr {$x + $w / 2.0 + 0.67}]
    }
    set bottom [list $strip_x [expr {$y1 - 0.14}] [expr {$y2 + 0.14}]]
    return [list $mim $top $bottom [expr {$x_left + $w + 1.86}]]
}

# Start the top cell
cellname rename (UNNAMED) agc
load agc
units microns
snap internal
array set reach {}

# Output row: the output device's fingers in two halves, with its diode between them
set pitch [expr {$unit_l + 0.29}]
set half [expr {$output_fingers / 2}]
if {$output_fingers % 2} {error "agc: the output row needs an even finger count"}
set half_cell [device pfet_01v8 w $unit_w l $unit_l nf $half guard 0 topc 1 botc 0 viasrc 0]
set diode_cell [device pfet_01v8 w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0]
set left_x [expr {$row_first + $half * $pitch / 2.0}]
set diode_drain [expr {$row_first + $half * $pitch + 1.0}]
set diode_source [expr {$diode_drain + $pitch}]
set right_first [expr {$diode_source + 1.0}]
set right_x [expr {$right_first + $half * $pitch / 2.0}]
set row_last [expr {$right_first + $half * $pitch}]
place $half_cell xout_left 0 $left_x 0
place $diode_cell xpo 0 [expr {$diode_drain + $pitch / 2.0}] 0
place $half_cell xout_right 0 $right_x 0

# Wire the even strips to VDD below and the odd ones to XD. XD's strips keep local interconnect
# only and meet metal1 below the diffusion, which takes 9 fF of coupling to po off the gates.
set strip_bottom [expr {-$unit_w / 2.0 - 0.18}]
set strip_top [expr {$unit_w / 2.0 - 0.18}]
set xd_via [expr {$strip_bottom - 0.25}]
foreach first [list $row_first $right_first] {
    for {set index 0} {$index <= $half} {incr index} {
        set x [expr {$first + $index * $pitch}]
        if {$index % 2 == 0} {
            rect m1 [expr {$x - 0.115}] -1.7 [expr {$x + 0.115}] [expr {$strip_bottom + 0.08}]
        } else {
            rect li [expr {$x - 0.085}] [expr {$xd_via - 0.085}] [expr {$x + 0.085}] [expr {$strip_bottom + 0.1}]
            tap_contact $x $xd_via
            via via1 $x $xd_via
            rect m2 [expr {$x - 0.13}] -2.8 [expr {$x + 0.13}] $xd_via
        }
    }
}
rect m1 [expr {$diode_source - 0.115}] -1.7 [expr {$diode_source + 0.115}] [expr {$strip_bottom + 0.08}]

# Join the gates and the diode's drain in one bus (po)
rect m1 [expr {$row_first + 0.165}] 0.5 [expr {$row_last - 0.165}] 0.8
rect m1 [expr {$diode_drain - 0.115}] [expr {$strip_top - 0.08}] [expr {$diode_drain + 0.115}] 0.8

# Draw the well, its tap and the VDD and XD rails, and take VDD up to its track at both ends
rect nwell [expr {$row_first - 1.6}] -2.3 [expr {$row_last + 1.6}] [expr {$unit_w / 2.0 + 0.32}]
tap n [expr {$row_first - 1.2}] -1.85 [expr {$row_last + 1.2}] -1.68
rect m2 [expr {$row_first - 0.3}] -2.8 [expr {$row_last + 0.3}] -2.2
foreach x [list [expr {$row_first - 1.0}] [expr {$row_last + 1.0}]] {
    rect m1 [expr {$x - 0.115}] -1.8 [expr {$x + 0.115}] [track_y VDD]
    via via1 $x [track_y VDD]
    lappend reach(VDD) $x
}
set cell_right [expr {$row_last + 1.6}]

# Left capacitors: Cin at the cell's edge, the well divider, then Cg
set centre [expr {$cap_bottom + [lindex $cin_size 1] / 2.0}]
lassign [capacitor xcin $cin_size 0 $centre 1] cin_mim cin_top cin_bottom next
set x [expr {$next + $cap_gap}]
set cb_centre [expr {$cap_bottom + [lindex $cb_size 1] / 2.0}]
set ca_centre [expr {$cap_bottom + [lindex $cb_size 1] + 1.8 + [lindex $ca_size 1] / 2.0}]
lassign [capacitor xcb $cb_size $x $cb_centre 1] cb_mim cb_top cb_bottom next_b
lassign [capacitor xca $ca_size $x $ca_centre 1] ca_mim ca_top ca_bottom next_a
set x [expr {max($next_a, $next_b) + $cap_gap}]
lassign [capacitor xcg $cg_size $x $centre 1] cg_mim cg_top cg_bottom next
set devices_left [expr {$next + 2.0}]

# Right capacitors, from the cell's right edge: Cpo, C3, then Cf
set width [expr {[lindex $cpo_size 0] + [lindex $c3_size 0] + [lindex $cf_size 0] + 3 * 1.86 + 2 * $cap_gap}]
set x [expr {$cell_right - $width}]
set devices_right [expr {$x - 2.0}]
lassign [capacitor xcf $cf_size $x $centre 0] cf_mim cf_top cf_bottom next
lassign [capacitor xc3 $c3_size [expr {$next + $cap_gap}] $centre 0] c3_mim c3_top c3_bottom next
lassign [capacitor xcpo $cpo_size [expr {$next + $cap_gap}] $centre 0] cpo_mim cpo_top cpo_bottom next
puts "agc: devices between x = $devices_left and $devices_right um"

# Join Cin's top plate to Ca's bottom plate (t1g), and Ca's and Cb's top plates to Cg's bottom
# plate (m1)
lassign $ca_bottom strip_x y1 y2
rect m4 [expr {[lindex $cin_top 2] - 0.6}] [expr {$y1 + 0.5}] [expr {$strip_x + 0.24}] [expr {$y2 - 0.5}]
rect m4 [expr {[lindex $cb_top 2] - 1.5}] [expr {[lindex $cb_top 3] - 0.5}] [expr {[lindex $cb_top 2] - 0.3}] [expr {[lindex $ca_top 1] + 0.5}]
lassign $cg_bottom strip_x y1 y2
rect m4 [expr {[lindex $ca_top 2] - 0.6}] [expr {[lindex $ca_top 1] + 0.5}] [expr {$strip_x + 0.24}] [expr {[lindex $ca_top 3] - 0.5}]

# Take the plates down to their tracks
stack t1g [expr {[lindex $cin_top 2] - 2.0}] [expr {[lindex $cin_top 1] + 0.3}]
stack VA [lindex $cb_bottom 0] [expr {[lindex $cb_bottom 1] + 0.3}]
stack m1 [lindex $cg_bottom 0] [expr {[lindex $cg_bottom 1] + 0.3}]
stack g1 [expr {[lindex $cg_top 2] - 2.0}] [expr {[lindex $cg_top 1] + 0.3}]
stack VNG [expr {[lindex $cf_top 0] + 2.0}] [expr {[lindex $cf_top 1] + 0.3}]
stack VSS [lindex $cf_bottom 0] [expr {[lindex $cf_bottom 1] + 0.3}]
stack VA [expr {[lindex $c3_top 0] + 2.0}] [expr {[lindex $c3_top 1] + 0.3}]
stack VDD [lindex $c3_bottom 0] [expr {[lindex $c3_bottom 1] + 0.3}]
stack VDD [lindex $cpo_bottom 0] [expr {[lindex $cpo_bottom 1] + 0.3}]

# Take Cpo's top plate down to the gate bus (po)
set x [expr {[lindex $cpo_top 0] + 2.0}]
rect m4 [expr {$x - 0.3}] 0.35 [expr {$x + 0.3}] [expr {[lindex $cpo_top 1] + 0.3}]
via via3 $x 0.65
rect m3 [expr {$x - 0.3}] 0.35 [expr {$x + 0.3}] 0.95
via via2 $x 0.65
via via1 $x 0.65

# R1 and its well path in their own well (m1), with the well tap on the left
set finger_w [expr {double($r1_w) / $r1_fingers}]
set strip_pitch [expr {$r1_l + 0.29}]
set r1_y [expr {10.0 + $finger_w / 2.0 + 0.18}]
set r1_x [expr {$devices_left + 1.0 + $r1_fingers * $strip_pitch / 2.0}]
set r1_first [expr {$r1_x - $r1_fingers * $strip_pitch / 2.0}]
set r1_last [expr {$r1_x + $r1_fingers * $strip_pitch / 2.0}]
set pad_y [expr {$r1_y + $finger_w / 2.0 + 0.14}]
place [device pfet_01v8 w $finger_w l $r1_l nf $r1_fingers guard 0 topc 1 botc 0] xr1 0 $r1_x $r1_y
set well_x [expr {$r1_last + 1.9}]
set well_y [expr {$pad_y - $well_path_w / 2.0 - 0.115}]
place [device pfet_01v8 w $well_path_w l $well_path_l nf 1 guard 0 topc 1 botc 0] xpm 0 $well_x $well_y
set m1_tap [expr {$r1_first - 0.64}]
tap n [expr {$m1_tap - 0.085}] 10.2 [expr {$m1_tap + 0.085}] [expr {$pad_y - 0.5}]
set m1_well_right [expr {$well_x + $well_path_l / 2.0 + 0.47}]
rect nwell [expr {$m1_tap - 0.385}] 9.82 $m1_well_right [expr {$pad_y + 0.21}]

# xr1's inner strips carry t1g, the others VA
for {set index 0} {$index <= $r1_fingers} {incr index} {
    set x [expr {$r1_first + $index * $strip_pitch}]
    drop [expr {$index % 2 ? "t1g" : "VA"}] $x 10.1
}
drop m1 $m1_tap 10.2
drop m1 [expr {$well_x - $well_path_l / 2.0 - 0.145}] [expr {$well_y - 0.3}]
drop VA [expr {$well_x + $well_path_l / 2.0 + 0.145}] [expr {$well_y - 0.3}]

# R1's gate replica in its own well on VA, with its pad on the gate bus (g1)
set replica_x [expr {$m1_well_right + 1.27 + $replica_l / 2.0 + 0.47}]
set replica_y [expr {$pad_y - $replica_w / 2.0 - 0.14}]
set replica_bottom [expr {$replica_y - $replica_w / 2.0 - 0.18}]
place [device pfet_01v8 w $replica_w l $replica_l nf 1 guard 0 topc 1 botc 0] xrep1 0 $replica_x $replica_y
set drain_x [expr {$replica_x - $replica_l / 2.0 - 0.145}]
set source_x [expr {$replica_x + $replica_l / 2.0 + 0.145}]
rect m1 [expr {$drain_x - 0.115}] [expr {$pad_y - 0.4}] $replica_x [expr {$pad_y + 0.14}]
set va_tap [expr {$source_x + 0.64}]
tap n [expr {$va_tap - 0.085}] [expr {$replica_bottom + 0.2}] [expr {$va_tap + 0.085}] [expr {$pad_y - 0.5}]
rect m1 [expr {$source_x - 0.115}] [expr {$replica_bottom - 0.5}] [expr {$va_tap + 0.145}] [expr {$replica_bottom - 0.2}]
rect m1 [expr {$va_tap - 0.145}] [expr {$replica_bottom - 0.5}] [expr {$va_tap + 0.145}] [expr {$replica_bottom + 0.3}]
set va_well_right [expr {$va_tap + 0.385}]
rect nwell [expr {$replica_x - $replica_l / 2.0 - 0.47}] [expr {$replica_bottom - 0.18}] $va_well_right [expr {$pad_y + 0.21}]
drop g1 $drain_x [expr {$replica_bottom + 0.1}]
drop VA $source_x [expr {$replica_bottom + 0.1}]
rect m1 [expr {$r1_first + 0.165}] [expr {$pad_y - 0.14}] [expr {$replica_x + 0.23}] [expr {$pad_y + 0.14}]

# Sensor pair: T1 (A) and T2 (B) interdigitated about the centre, with a dummy at each end
if {$sensor_units % 2} {error "agc: the sensor pair needs an even unit count"}
set pattern D
for {set index 0} {$index < $sensor_units / 2} {incr index} {
    lappend pattern A B B A
}
lappend pattern D
set sensor_cell [device pfet_01v8 w $sensor_w l $sensor_l nf 1 guard 0 topc 1 botc 0]
set sensor_pitch [expr {$sensor_l + 1.2}]
set strip_dx [expr {$sensor_l / 2.0 + 0.145}]
set pad_half [expr {$sensor_l / 2.0 - 0.02}]
set sensor_y [expr {10.0 + $sensor_w / 2.0 + 0.18}]
set sensor_pad [expr {$sensor_y + $sensor_w / 2.0 + 0.14}]
set va_gate_y [expr {$sensor_pad + 0.7}]
set sensor_first [expr {$va_well_right + 1.57 + $sensor_l / 2.0 + 0.47}]
set index 0
foreach role $pattern {
    set x [expr {$sensor_first + $index * $sensor_pitch}]
    place $sensor_cell sensor$index 0 $x $sensor_y
    set drain [expr {$x - $strip_dx}]
    set source [expr {$x + $strip_dx}]
    switch $role {
        D {
            rect m1 [expr {$x + $pad_half - 0.08}] [expr {$sensor_pad - 0.4}] [expr {$source + 0.115}] [expr {$sensor_pad + 0.115}]
            drop VDD $drain 10.1
            drop VDD $source 10.1
            lappend vdd_taps $drain $source
        }
        A {
            via via1 $x $sensor_pad
            drop VA $drain 10.1
            drop VDD $source 10.1
            lappend vdd_taps $source
        }
        B {
            rect m1 [expr {$x - 0.15}] $sensor_pad [expr {$x + 0.15}] [expr {$va_gate_y + 0.15}]
            if {![info exists va_gate_first]} {set va_gate_first $x}
            drop VD2 $drain 10.1
            drop vs2 $source 10.1
        }
    }
    incr index
}
set sensor_last [expr {$x + $strip_dx}]

# Tap the sensor's well under the units, joined to the VDD lines above it
tap n [expr {$sensor_first - $strip_dx - 0.1}] 9.38 [expr {$sensor_last - 0.1}] 9.55 0
foreach x $vdd_taps {
    tap_contact $x 9.465
}

# Start-up pull, turned over so that its gate drops straight to the gate bus (po)
set startup_x [expr {$sensor_last + 0.415 + $startup_l / 2.0 + 0.29 + 0.35}]
set startup_y [expr {9.43 + $startup_w / 2.0 + 0.025}]
place [device pfet_01v8 w $startup_w l $startup_l nf 1 guard 0 topc 1 botc 0] xsu v $startup_x $startup_y
rect m1 [expr {$startup_x - 0.15}] 0.6 [expr {$startup_x + 0.15}] 9.35
set via_y [expr {$startup_y + $startup_w / 2.0 - 0.02}]
set startup_drain [expr {$startup_x - $startup_l / 2.0 - 0.145}]
set startup_source [expr {$startup_x + $startup_l / 2.0 + 0.145}]
via via1 $startup_drain $via_y
via via1 $startup_source $via_y
rect m2 [expr {$startup_drain - 0.13}] $via_y [expr {$startup_drain + 0.13}] [expr {$sensor_pad + 0.17}]
rect m2 [expr {$startup_source - 0.13}] $via_y [expr {$startup_source + 0.13}] [expr {$va_gate_y + 0.18}]
via via1 $startup_source $va_gate_y

# Join T1's gates (t1g) in metal2 and T2's gates (VA) in metal1, and take both down
set t1g_x [expr {$sensor_first - $strip_dx - 0.95}]
via via1 $t1g_x $sensor_pad
rect m2 [expr {$t1g_x - 0.13}] [expr {$sensor_pad - 0.17}] [expr {$startup_drain + 0.13}] [expr {$sensor_pad + 0.17}]
drop t1g $t1g_x $sensor_pad
set va_x [expr {$startup_source + 0.8}]
rect m1 [expr {$va_gate_first - 0.15}] [expr {$va_gate_y - 0.15}] [expr {$va_x + 0.115}] [expr {$va_gate_y + 0.15}]
drop VA $va_x $va_gate_y

# Degeneration array: the IAGC diode units among the degeneration units, a dummy at each row's
# ends, and the two trickle copies in a row above
set degen_columns 7
set degen_rows [expr {($degen_units + $diode_units + $degen_columns - 1) / $degen_columns}]
if {$diode_units % 2 || $degen_rows % 2} {error "agc: the degeneration array needs even diode and row counts"}
set spares [expr {$degen_rows * $degen_columns - $degen_units - $diode_units}]
for {set row 0} {$row < $degen_rows} {incr row} {
    for {set column 0} {$column < $degen_columns} {incr column} {
        set degen_role($row,$column) degen
    }
}
for {set index 0} {$index < $spares / 2} {incr index} {
    set degen_role(0,$index) dummy
    set degen_role([expr {$degen_rows - 1}],[expr {$degen_columns - 1 - $index}]) dummy
}
for {set index 0} {$index < $diode_units / 2} {incr index} {
    set row [expr {$index % ($degen_rows / 2)}]
    set column [expr {$index % 2 ? $degen_columns - 2 : 1}]
    set degen_role($row,$column) diode
    set degen_role([expr {$degen_rows - 1 - $row}],[expr {$degen_columns - 1 - $column}]) diode
}
set count 0
foreach key [array names degen_role] {
    if {$degen_role($key) eq "degen"} {incr count}
}
if {$count != $degen_units} {error "agc: $count degeneration units drawn for $degen_units"}

set degen_cell [device pfet_01v8 w $degen_w l $degen_l nf 1 guard 0 topc 1 botc 0]
set degen_pitch [expr {$degen_l + 1.0}]
set degen_row_pitch 3.4
set strip_dx [expr {$degen_l / 2.0 + 0.145}]
set pad_half [expr {$degen_l / 2.0 - 0.02}]
set degen_x0 [expr {$va_x + 3.1}]
set degen_y0 [expr {10.0 + $degen_w / 2.0 + 0.18}]
set degen_right [expr {$degen_x0 + ($degen_columns + 1) * $degen_pitch}]
set vdd_x [expr {$degen_x0 - 1.7}]
set vs2_x [expr {$degen_x0 - 2.3}]
set iagc_x [expr {$degen_right + 1.9}]
set grf_x [expr {$degen_right + 2.5}]
set ngd_x [expr {$degen_right + 3.1}]
for {set row 0} {$row < $degen_rows} {incr row} {
    set y [expr {$degen_y0 + $row * $degen_row_pitch}]
    set vdd_y [expr {$y - $degen_w / 2.0 + 0.15}]
    set vs2_y [expr {$y - $degen_w / 2.0 + 0.85}]
    set pad [expr {$y + $degen_w / 2.0 + 0.14}]
    set vs2_end {}
    for {set column -1} {$column <= $degen_columns} {incr column} {
        set x [expr {$degen_x0 + ($column + 1) * $degen_pitch}]
        place $degen_cell degen$row.$column 0 $x $y
        set name dummy
        if {$column >= 0 && $column < $degen_columns} {set name $degen_role($row,$column)}
        set drain [expr {$x - $strip_dx}]
        set source [expr {$x + $strip_dx}]
        switch $name {
            dummy {
                rect m1 [expr {$x + $pad_half - 0.08}] [expr {$pad - 0.4}] [expr {$source + 0.115}] [expr {$pad + 0.115}]
                via via1 $drain $vdd_y
            }
            degen {
                via via1 $drain $vs2_y
                via via1 $x $pad
                set vs2_end $drain
            }
            diode {
                rect m1 [expr {$drain - 0.115}] [expr {$pad - 0.4}] [expr {$x - $pad_half + 0.08}] [expr {$pad + 0.115}]
                via via1 $x $pad
            }
        }
        via via1 $source $vdd_y
    }
    rect m2 [expr {$vdd_x - 0.13}] [expr {$vdd_y - 0.15}] [expr {$source + 0.13}] [expr {$vdd_y + 0.15}]
    rect m2 [expr {$vs2_x - 0.13}] [expr {$vs2_y - 0.15}] [expr {$vs2_end + 0.13}] [expr {$vs2_y + 0.15}]
    rect m2 [expr {$degen_x0 + $degen_pitch - 0.13}] [expr {$pad - 0.17}] [expr {$iagc_x + 0.13}] [expr {$pad + 0.17}]
    via via1 $vdd_x $vdd_y
    via via1 $vs2_x $vs2_y
    via via1 $iagc_x $pad
}
set top_vs2_y $vs2_y

# Trickle row: xtrk (grf) and xtg (ngd)
set y [expr {$degen_y0 + $degen_rows * $degen_row_pitch}]
set vdd_y [expr {$y - $trickle_w / 2.0 + 0.15}]
set grf_y [expr {$y - $trickle_w / 2.0 + 0.85}]
set ngd_y [expr {$y + $trickle_w / 2.0 - 0.5}]
set pad [expr {$y + $trickle_w / 2.0 + 0.14}]
set trickle_cell [device pfet_01v8 w $trickle_w l $trickle_l nf 1 guard 0 topc 1 botc 0]
set strip_dx [expr {$trickle_l / 2.0 + 0.145}]
set trk_x [expr {$degen_x0 - $degen_l / 2.0 - 0.29 + $trickle_l / 2.0 + 0.29}]
set tg_x [expr {$trk_x + $trickle_l + 1.2}]
place $trickle_cell xtrk 0 $trk_x $y
place $trickle_cell xtg 0 $tg_x $y
foreach x [list $trk_x $tg_x] {
    via via1 $x $pad
    via via1 [expr {$x + $strip_dx}] $vdd_y
}
via via1 [expr {$trk_x - $strip_dx}] $grf_y
via via1 [expr {$tg_x - $strip_dx}] $ngd_y
rect m2 [expr {$vdd_x - 0.13}] [expr {$vdd_y - 0.15}] [expr {$tg_x + $strip_dx + 0.13}] [expr {$vdd_y + 0.15}]
rect m2 [expr {$trk_x - $strip_dx - 0.13}] [expr {$grf_y - 0.15}] [expr {$grf_x + 0.13}] [expr {$grf_y + 0.15}]
rect m2 [expr {$tg_x - $strip_dx - 0.13}] [expr {$ngd_y - 0.15}] [expr {$ngd_x + 0.13}] [expr {$ngd_y + 0.15}]
rect m2 [expr {$trk_x - 0.13}] [expr {$pad - 0.17}] [expr {$iagc_x + 0.13}] [expr {$pad + 0.17}]
foreach {x y_via} [list $vdd_x $vdd_y $iagc_x $pad $grf_x $grf_y $ngd_x $ngd_y] {
    via via1 $x $y_via
}
drop VDD $vdd_x $vdd_y
drop vs2 $vs2_x $top_vs2_y
drop IAGC $iagc_x $pad
drop grf $grf_x $grf_y
drop ngd $ngd_x $ngd_y

# Tap the well under the array and above it, and join both taps to the VDD line
set top_tap [expr {$pad + 0.6}]
tap n [expr {$vdd_x - 0.2}] 9.38 [expr {$degen_right + $degen_l / 2.0}] 9.55 0
tap n [expr {$vdd_x - 0.2}] $top_tap [expr {$degen_right + $degen_l / 2.0}] [expr {$top_tap + 0.17}] 0
tap_contact $vdd_x 9.465
tap_contact $vdd_x [expr {$top_tap + 0.085}]
rect m1 [expr {$vdd_x - 0.115}] $vdd_y [expr {$vdd_x + 0.115}] [expr {$top_tap + 0.1}]
set degen_top [expr {$top_tap + 0.5}]
rect nwell [expr {$sensor_first - $sensor_l / 2.0 - 0.6}] 9.08 [expr {$degen_right + $degen_l / 2.0 + 0.47}] $degen_top

# Output mirror's nMOS units in rows of five between dummies, each row over its own VSS tap, and
# a last row with the filter pair, R1's gate sink and its diode
set mirror_columns 5
set mirror_rows [expr {($mirror_units + $mirror_columns - 1) / $mirror_columns}]
set unit_cell [device nfet_01v8 w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0]
set unit_pitch [expr {$unit_l + 1.0}]
set strip_dx [expr {$unit_l / 2.0 + 0.145}]
set pad_half [expr {$unit_l / 2.0 - 0.02}]
set unit_row_pitch 2.8
set nmos_x0 [expr {$ngd_x + 6.0}]
set ring_x [expr {$nmos_x0 - $strip_dx - 0.815}]
set nmos_y0 [expr {10.7 + $unit_w / 2.0}]
set nmos_right [expr {$nmos_x0 + ($mirror_columns + 1) * $unit_pitch}]
set po_x [expr {$nmos_right + $strip_dx + 1.0}]
set vng_x [expr {$po_x + 0.6}]
set g1_x [expr {$ring_x - 0.6}]
set vd2_x [expr {$ring_x - 1.2}]
set ngd_left_x [expr {$ring_x - 1.8}]
set grf_left_x [expr {$ring_x - 2.4}]

# Tie a dummy's gate, drain and source to its row's tap
proc dummy_ties {x y} {
    global strip_dx pad_half unit_w
    set pad [expr {$y + $unit_w / 2.0 + 0.12}]
    rect m1 [expr {$x - $strip_dx - 0.115}] [expr {$y - 0.2}] [expr {$x - $pad_half + 0.08}] [expr {$pad + 0.115}]
    rect m1 [expr {$x - $strip_dx - 0.115}] [expr {$y - 0.95}] [expr {$x - $strip_dx + 0.115}] [expr {$y - 0.2}]
    rect m1 [expr {$x + $strip_dx - 0.115}] [expr {$y - 0.95}] [expr {$x + $strip_dx + 0.115}] [expr {$y - 0.6}]
}

set placed 0
for {set row 0} {$row <= $mirror_rows} {incr row} {
    set y [expr {$nmos_y0 + $row * $unit_row_pitch}]
    set pad [expr {$y + $unit_w / 2.0 + 0.12}]
    tap p $ring_x [expr {$y - 1.1}] [expr {$nmos_right + $strip_dx + 0.4}] [expr {$y - 0.93}]
    if {$row == $mirror_rows} break
    for {set column 0} {$column <= $mirror_columns + 1} {incr column} {
        set x [expr {$nmos_x0 + $column * $unit_pitch}]
        place $unit_cell mirror$row.$column 0 $x $y
        if {$column == 0 || $column > $mirror_columns || $placed == $mirror_units} {
            dummy_ties $x $y
            continue
        }
        rect m1 [expr {$x + $strip_dx - 0.115}] [expr {$y - 0.95}] [expr {$x + $strip_dx + 0.115}] [expr {$y - 0.6}]
        via via1 [expr {$x - $strip_dx}] [expr {$y - 0.15}]
        via via1 $x $pad
        incr placed
    }
    rect m2 [expr {$nmos_x0 + $unit_pitch - $strip_dx - 0.13}] [expr {$y - 0.32}] [expr {$po_x + 0.13}] [expr {$y + 0.02}]
    rect m2 [expr {$nmos_x0 + $unit_pitch - 0.13}] [expr {$pad - 0.17}] [expr {$vng_x + 0.13}] [expr {$pad + 0.17}]
    via via1 $po_x [expr {$y - 0.15}]
    via via1 $vng_x $pad
}
set top_po_y [expr {$y - $unit_row_pitch - 0.15}]

# Last row: dummy, xrsk1, xngd, xrepf, xpf1, dummy
set xs {}
foreach column {0 1 2 3 4 5} name {dummy_left xrsk1 xngd xrepf xpf1 dummy_right} {
    lappend xs [expr {$nmos_x0 + $column * $unit_pitch}]
    place $unit_cell $name 0 [lindex $xs end] $y
}
lassign $xs dummy_x rsk_x ngd_unit_x repf_x pf1_x end_x
dummy_ties $dummy_x $y
dummy_ties $end_x $y
set low_y [expr {$y - 0.5}]
set mid_y [expr {$y + 0.05}]
set grf_y [expr {$pad + 0.6}]
foreach x [list $rsk_x $ngd_unit_x] {
    rect m1 [expr {$x + $strip_dx - 0.115}] [expr {$y - 0.95}] [expr {$x + $strip_dx + 0.115}] [expr {$y - 0.6}]
    via via1 $x $pad
}
foreach x [list $ngd_unit_x $repf_x] {
    rect m1 [expr {$x - $strip_dx - 0.115}] [expr {$y - 0.2}] [expr {$x - $pad_half + 0.08}] [expr {$pad + 0.115}]
}
via via1 [expr {$rsk_x - $strip_dx}] $low_y
via via1 [expr {$repf_x + $strip_dx}] $mid_y
via via1 [expr {$pf1_x - $strip_dx}] $mid_y
via via1 [expr {$pf1_x + $strip_dx}] $low_y
set bridge_x [expr {($repf_x + $pf1_x) / 2.0}]
rect m1 [expr {$repf_x + $pad_half - 0.08}] [expr {$pad - 0.115}] [expr {$pf1_x - $pad_half + 0.08}] [expr {$pad + 0.115}]
rect m1 [expr {$bridge_x - 0.18}] [expr {$pad - 0.115}] [expr {$bridge_x + 0.18}] [expr {$grf_y + 0.13}]
via via1 $bridge_x $grf_y
rect m2 [expr {$g1_x - 0.13}] [expr {$low_y - 0.15}] [expr {$rsk_x - $strip_dx + 0.13}] [expr {$low_y + 0.15}]
rect m2 [expr {$pf1_x + $strip_dx - 0.13}] [expr {$low_y - 0.15}] [expr {$vng_x + 0.13}] [expr {$low_y + 0.15}]
rect m2 [expr {$vd2_x - 0.13}] [expr {$mid_y - 0.15}] [expr {$pf1_x - $strip_dx + 0.13}] [expr {$mid_y + 0.15}]
rect m2 [expr {$ngd_left_x - 0.13}] [expr {$pad - 0.17}] [expr {$ngd_unit_x + 0.13}] [expr {$pad + 0.17}]
rect m2 [expr {$grf_left_x - 0.13}] [expr {$grf_y - 0.15}] [expr {$bridge_x + 0.13}] [expr {$grf_y + 0.15}]
foreach {x y_via} [list $vng_x $low_y $g1_x $low_y $vd2_x $mid_y $ngd_left_x $pad $grf_left_x $grf_y] {
    via via1 $x $y_via
}

# Join the taps on the left, and take every line down
tap p $ring_x [expr {$nmos_y0 - 1.1}] [expr {$ring_x + 0.17}] [expr {$y - 0.93}]
drop VSS [expr {$ring_x + 0.085}] [expr {$nmos_y0 - 1.1}]
drop g1 $g1_x $low_y
drop VD2 $vd2_x $mid_y
drop ngd $ngd_left_x $pad
drop grf $grf_left_x $grf_y
drop VNG $vng_x $low_y
rect m1 [expr {$po_x - 0.115}] 0.6 [expr {$po_x + 0.115}] $top_po_y
if {$vng_x + 0.5 > $devices_right} {error "agc: the devices reach x = $vng_x, past $devices_right"}


# Draw each net's track from its first to its last connection
set used {}
foreach net [lsort [array names reach]] {
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    foreach {other index o1 o2} $used {
        if {$index == $track($net) && $x1 < $o2 + 0.4 && $o1 < $x2 + 0.4} {
            error "agc: tracks of $net and $other overlap"
        }
    }
    lappend used $net $track($net) $x1 $x2
    set y [track_y $net]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    set segment($net) [list $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]]
}

# Label the ports
pin XG metal4 [lindex $cin_bottom 0] [lindex $cin_bottom 1] [expr {[lindex $cin_bottom 0] + 0.48}] [lindex $cin_bottom 2]
pin XD metal2 [expr {$row_last - 3.0}] -2.8 [expr {$row_last + 0.3}] -2.2
foreach net {VA VD2 IAGC VNG VSS} {
    lassign $segment($net) x1 y1 x2 y2
    pin $net metal2 [expr {$x2 - 0.6}] $y1 $x2 $y2
}
pin VDD metal1 [expr {$row_first - 1.2}] -1.91 [expr {$row_last + 1.2}] -1.62

# Name two inner nets that the regulator's block bench probes, with plain labels (no ports)
foreach net {t1g vs2} {
    lassign $segment($net) x1 y1 x2 y2
    box values [expr {$x2 - 0.6}] $y1 $x2 $y2
    label $net c metal2
}

# Check the rules and write the GDS
select top cell
drc check
drc catchup
puts "agc: [drc listall count total] Magic DRC errors"
foreach {rule boxes} [drc listall why] {
    puts "  $rule: [lrange $boxes 0 2]"
}
file mkdir build/gds
gds write build/gds/agc.gds
puts "agc: wrote build/gds/agc.gds"
quit -noprompt
