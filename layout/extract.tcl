# rufvga core extraction

crashbackups stop
drc off

# Read the drawn core
set root [file dirname [file dirname [file normalize [info script]]]]
gds read $root/build/layout/rufvga_core.gds
load rufvga_core
select top cell
expand

# Flatten first, as for LVS, so that no net is split at a cell boundary
flatten rufvga_core_flat
load rufvga_core_flat
select top cell

# Extract capacitance only, with parallel fingers merged
# Merging keeps the simulated netlist near the schematic's device count; the capacitance is unchanged.
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $root/build/layout/rufvga_core.merged.spice
puts "rufvga_core: extracted"
quit -noprompt
