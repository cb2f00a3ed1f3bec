foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORTS} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}
set reports $::env(FLOW_REPORTS)
file mkdir $reports

# DESIGN
# One Liberty corner a session, so that no corner's latency leaks into another's paths.
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# DERATE
# The SDC sets the same derate for the flow's repairs. It is set again here, so that the figures
# never depend on the SDC keeping it. The figures read it back from the timer at the end.
foreach {kind factor} {-early 0.95 -late 1.05} {
  set_timing_derate $kind -cell_delay $factor
  set_timing_derate $kind -net_delay $factor
}

# PARASITICS
# Read after the SDC, because a load set later is timed wrongly until the SPEF is read again.
read_spef $::env(FLOW_SPEF)

# SUMMARY
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set summary [open $reports/summary.txt w]
puts $summary "core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
sta::redirect_string_begin
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts -nonewline $summary [sta::redirect_string_end]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set key "[$master getName] [$master getType]"
  if { [info exists count($key)] } { incr count($key) } else { set count($key) 1 }
}
foreach key [lsort [array names count]] {
  puts $summary "cell $key $count($key)"
}
close $summary

# UNLOADED DRIVERS
# Only these may lack parasitics: unused inputs and the outputs of the tree's dummy loads.
set unloaded [open $reports/unloaded.txt w]
foreach net [$block getNets] {
  set drivers {}
  set loads 0
  foreach iterm [$net getITerms] {
    if { [$iterm getIoType] == "OUTPUT" } {
      lappend drivers "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
    } else {
      incr loads
    }
  }
  foreach bterm [$net getBTerms] {
    if { [$bterm getIoType] == "INPUT" } { lappend drivers [$bterm getName] } else { incr loads }
  }
  if { $loads == 0 } {
    foreach driver $drivers { puts $unloaded $driver }
  }
}
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if { [$iterm getNet] == "NULL" && [$iterm getIoType] == "OUTPUT" } {
      puts $unloaded "[$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}
close $unloaded

# CHECKS AND PATHS
sta::redirect_file_begin $reports/annotation.txt
report_parasitic_annotation -report_unannotated
sta::redirect_file_end
sta::redirect_file_begin $reports/check_setup.txt
check_setup -verbose
sta::redirect_file_end

report_checks -path_delay max -format end -group_path_count 100000 -endpoint_path_count 1 \
  -digits 4 > $reports/setup.txt
report_checks -path_delay min -format end -group_path_count 100000 -endpoint_path_count 1 \
  -digits 4 > $reports/hold.txt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 \
  > $reports/setup_paths.txt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 \
  > $reports/hold_paths.txt

# DERATE READ BACK
# The worst setup and hold paths are timed again with no derate, through the same start and end
# pins with the same edges, and the figures compare the two. This comes last, because the derate
# is not restored after it.
proc edge_option {edge word} {
  return [expr {$edge eq "^" ? "-rise_$word" : "-fall_$word"}]
}

foreach {kind check} {max setup min hold} {
  set ends [find_timing_paths -path_delay $kind -group_path_count 1 -sort_by_slack]
  if { [llength $ends] == 0 } {
    puts stderr "timing: no $check path to read the derate from"
    exit 1
  }
  set path [[lindex $ends 0] path]
  set start [$path start_path]
  set only($kind) [list [edge_option [$start edge] through] [$start pin] [edge_option [$path edge] to] [$path pin]]
  report_checks -path_delay $kind -format full_clock_expanded -digits 6 {*}$only($kind) \
    > $reports/worst_${check}_derated.txt
}

foreach kind {-early -late} {
  set_timing_derate $kind -cell_delay 1.0
  set_timing_derate $kind -net_delay 1.0
}
foreach {kind check} {max setup min hold} {
  report_checks -path_delay $kind -format full_clock_expanded -digits 6 {*}$only($kind) \
    > $reports/worst_${check}_plain.txt
}
