# Pregap controller slack at one corner

# Load the routed controller
foreach liberty $::env(CTRL_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(CTRL_RESULTS)/6_final.odb
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_RESULTS)/6_final.spef

# Check the constraints
sta::set_recovery_removal_checks_enabled 1
if {![check_setup -verbose]} {
  puts "error: check_setup found unconstrained endpoints or other gaps"
  exit 1
}

# Find the worst slack of one group, or none
proc group_slack {delay group} {
  set paths [find_timing_paths -path_delay $delay -path_group [list $group] -group_path_count 1]
  if {[llength $paths] == 0} {
    return ""
  }
  return [get_property [lindex $paths 0] slack]
}

# Report each group
foreach delay {max min} {
  foreach group [sta::path_group_names] {
    set slack [group_slack $delay $group]
    if {$slack ne ""} {
      puts [format "slack %s {%s} %.4f" $delay $group $slack]
    }
  }
}

# Require the reset checks
if {[group_slack max asynchronous] eq "" || [group_slack min asynchronous] eq ""} {
  puts "error: no recovery or removal check found"
  exit 1
}

# Report the worst of all groups
puts [format "worst max %.4f" [worst_slack -max]]
puts [format "worst min %.4f" [worst_slack -min]]
