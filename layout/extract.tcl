# ============================================================================
# extract.tcl   integrator core netlist for the readout's benches
# ============================================================================

crashbackups stop
drc off
set root [file dirname [file dirname [file normalize [info script]]]]
gds read $root/build/gds/integrator.gds
load integrator_core
select top cell
expand

# ports in the schematic's order
set index 1
foreach name {vdd vss we inn vref out az aza nbias pbias rst azi azs t0 t1 t2 t3 t4 t5} {
    findlabel $name
    port make $index
    incr index
}

# Parallel fingers are merged into one device each, which ngspice evaluates
# once. Every wiring capacitance is kept.
file mkdir $root/build/pex
cd $root/build/pex
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o integrator_core.merged.spice

# The same extraction with every finger a device, which make pex matches
# against the merged netlist.
ext2spice merge none
ext2spice -o integrator_core.fingers.spice
quit -noprompt
