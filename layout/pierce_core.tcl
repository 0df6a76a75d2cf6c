# Pierce core layout

# Place a kit device with its centre at x y
proc place {name device orient x y args} {
    box values 0 0 0 0
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    units microns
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

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Start the top cell
cellname rename (UNNAMED) pierce_core
load pierce_core
units microns
snap internal

# Place C1 and C2 mirrored about MN1, with Rb and its bias stack above MN1
place mn1 nfet_01v8 0 0 0 w 5 l 0.5 nf 4 botc 0 viagb 100
place xrb nfet_01v8 0 0 4.44 w 0.42 l 5 nf 1 botc 0
place xnt nfet_01v8 0 -1.75 8.38 w 4 l 0.5 nf 1 botc 0
place xnb nfet_01v8 0 1.2 6.59 w 0.42 l 1.6 nf 1 botc 0
place xpm pfet_01v8 0 0 12.8 w 0.42 l 4 nf 2 botc 0 viagb 100 viagt 100
place xc1 cap_mim_m3_1 h -20.1 3.3 w 22.2 l 22.2
place xc2 cap_mim_m3_1 0 20.1 3.3 w 22.2 l 22.2

# Join the tap rings
rect li -2.235 3.1 -2.065 3.6
rect li 2.065 3.1 2.235 3.6
rect li -2.8 5.25 -2.63 5.75
rect li 2.63 5.25 2.8 5.75

# Wire MN1's gates and Rb's source to C1 (XG)
rect m1 -6.6 2.505 1.415 2.735
rect m1 -2.76 2.505 -2.53 4.2
via via1 -6.6 2.62
via via2 -6.6 2.62
via via3 -6.6 2.62
rect m3 -6.85 2.37 -6.35 2.87
rect m4 -8.6 2.32 -6.6 2.92

# Wire MN1's drains and Rb's drain to C2 (XD)
via via1 -0.79 0
via via1 0.79 0
rect m2 -0.92 -0.13 6.6 0.13
rect m2 2.515 -0.13 2.775 4.415
via via1 2.645 4.285
via via2 6.6 0
via via3 6.6 0
rect m3 6.35 -0.25 6.85 0.25
rect m4 6.6 -0.3 8.6 0.3

# Tie MN1's sources to its tap ring
foreach x {-1.58 0 1.58} {
    rect m1 [expr {$x - 0.115}] -3.1 [expr {$x + 0.115}] -2.6
}

# Wire the replica diode to Rb's gate and the mirror output (vgrb)
rect m1 -2.26 4.7 -2.03 6.3
rect m1 -2.26 10.225 -2.03 10.615
rect m1 -2.26 10.385 -1.52 10.615
via via1 -2.145 10.45
rect m2 -2.275 10.32 -2.015 12.75
rect m2 -4.42 12.49 -2.015 12.75
via via1 -4.29 12.62

# Wire the lower diode (vmid) and tie its source to the ring
rect m1 -1.47 6.3 0.37 6.55
rect m1 0.14 6.6 0.37 7.035
rect m1 0.14 6.805 0.5 7.035
rect li 2.2 6.29 2.66 6.59

# Wire the mirror's gates and diode (IRB) and its sources (VDD)
rect m1 -0.165 13.035 0.165 13.265
rect m1 4.125 12.83 4.405 13.265
rect m1 -0.115 12.05 0.115 12.41
via via1 0 13.15
rect m2 -0.13 13.02 0.13 14.6
rect m1 -5.0 13.55 5.0 14.2

# Take the tap rings down to the rail that joins the bottom plates (VSS)
rect m1 -0.4 -8.7 0.4 -3.015
via via1 0 -8.5
via via2 0 -8.5
rect m3 -32.13 -9.0 32.13 -7.9

# Label the ports
pin XG metal4 -25.0 -2.0 -13.0 8.0
pin XD metal4 13.0 -2.0 25.0 8.0
pin IRB metal2 -0.13 14.1 0.13 14.6
pin VDD metal1 -5.0 13.55 5.0 14.2
pin VSS metal3 -32.13 -9.0 32.13 -7.9

# Check the rules and write the GDS
select top cell
drc check
drc catchup
puts "pierce_core: [drc listall count total] Magic DRC errors"
foreach {rule boxes} [drc listall why] {
    puts "  $rule: [lrange $boxes 0 2]"
}
file mkdir build/gds
gds write build/gds/pierce_core.gds
puts "pierce_core: wrote build/gds/pierce_core.gds"
quit -noprompt
