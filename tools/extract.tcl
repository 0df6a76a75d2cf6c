# Extract a drawn cell for the macro's simulations, with parallel devices merged
#
# Run by make as: CELL=name magic -dnull -noconsole -rcfile $MAGICRC tools/extract.tcl
# Reads build/gds/CELL.gds and writes build/pex/CELL.spice. The extraction is the sign-off's
# (flattened, local, every coupling capacitance kept), except that parallel devices of equal
# size become one device with M, so that ngspice evaluates the regulator's 120 output fingers
# and the DAC's array of units once per group instead of once per finger. The subcircuit takes
# the cell's name and the port order of its schematic, netlist/CELL.spice.

set cell $env(CELL)
gds read build/gds/$cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
file mkdir build/pex
cd build/pex
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $cell.raw.spice
cd ../..

# The schematic's port order
set ports {}
set handle [open netlist/$cell.spice]
foreach line [split [read $handle] "\n"] {
    if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
        set ports [lrange $line 2 end]
    }
}
close $handle
if {$ports eq {}} {
    puts "extract: no .subckt $cell in netlist/$cell.spice"
    exit 1
}

# Rename the subcircuit and order its ports
set handle [open build/pex/$cell.raw.spice]
set lines [split [read $handle] "\n"]
close $handle
set out [open build/pex/$cell.spice w]
puts $out "* Extracted from build/gds/$cell.gds by tools/extract.tcl, with parallel devices merged"
set found 0
set capacitors {}
foreach line $lines {
    # Hold the capacitors back, because Magic writes them in a different order from run to run
    if {[regexp {^C\S*\s+(.*)$} $line -> rest]} {
        lappend capacitors $rest
        continue
    }
    if {[lindex $line 0] eq ".subckt"} {
        set drawn [lrange $line 2 end]
        if {[lsort $drawn] ne [lsort $ports]} {
            puts "extract: the drawn ports ($drawn) are not the schematic's ($ports)"
            exit 1
        }
        set line ".subckt $cell $ports"
        set found 1
    } elseif {[lindex $line 0] eq ".ends"} {
        # Write the capacitors sorted and numbered afresh, so that each build gives the same deck
        set index 0
        foreach capacitor [lsort $capacitors] {
            puts $out "C$index $capacitor"
            incr index
        }
        set line ".ends $cell"
    }
    puts $out $line
}
close $out
if {!$found} {
    puts "extract: no subcircuit in build/pex/$cell.raw.spice"
    exit 1
}
puts "extract: wrote build/pex/$cell.spice"
quit -noprompt
