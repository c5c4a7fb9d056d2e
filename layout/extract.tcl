# Flat extraction of a drawn cell (rufvga_core or the top rufvga), named by the environment's CELL

crashbackups stop
drc off

# Read the drawn cell
set cell $env(CELL)
set root [file dirname [file dirname [file normalize [info script]]]]
gds read $root/build/layout/$cell.gds
load $cell
select top cell
expand

# Flatten first, as for LVS, so that no net is split at a cell boundary
flatten ${cell}_flat
load ${cell}_flat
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
ext2spice -o $root/build/layout/$cell.merged.spice
puts "$cell: extracted"
quit -noprompt
