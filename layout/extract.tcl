# pico-doubler multiplier: capacitance-only extraction of build/layout/multiplier.gds
#
# Run by `make layout` after layout/multiplier.tcl, from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
# It reads the GDS back, as signoff does, flattens it and writes build/layout/multiplier_flat.spice
# with every device finger by finger and every capacitance (no threshold). Nets take the
# names of the labels; tools/merge_parallel.py gives the netlist the schematic's ports.
drc off
crashbackups stop
gds readonly true
if {[catch {
    gds read build/layout/multiplier.gds
    load multiplier
    flatten multiplier_flat
    load multiplier_flat
    cd build/layout
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o multiplier_flat.spice
} problem]} {
    puts stderr "extract.tcl: $problem"
    exit 1
}
puts "extract: build/layout/multiplier_flat.spice"
quit -noprompt
