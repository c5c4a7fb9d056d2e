# rufvga_cal routed timing at one corner

set corner $::env(FLOW_CORNER)

# Load one corner
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Check the constraints
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if { [string trim $problems] ne "" } {
  puts $problems
  error "check_setup at $corner is not clean"
}

# Check that every driven net carries routed parasitics
# The extractor leaves out drivers of nothing (a half adder's unused sum, the tree's dummy loads).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  if { ![regexp {^\s+(\S+)$} $line -> name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin ne "" } {
    set net [get_nets -quiet -of_objects $pin]
    set own 1
  } else {
    set net [get_nets -quiet $name]
    set own 0
  }
  if { $net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net]] > $own } {
    error "$name drives [get_full_name $net] without parasitics at $corner"
  }
}

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -digits 4 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -digits 4 -format full_clock_expanded

# Print the worst slacks
foreach {check side} {setup max hold min} {
  set slack [sta::worst_slack -$side]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no constrained $check path at $corner"
  }
  puts [format "flow_timing %s %s = %.4f" $corner $check $slack]
}
