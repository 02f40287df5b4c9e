# ------------------------------------------------------------------------------
# sta.tcl    Timing or power of the routed logic at one corner
# ------------------------------------------------------------------------------

# ==============================================================================
# Routed design at one Liberty corner
# ==============================================================================

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# The SDC's set_load is timed right only with the SPEF read after it, and its
# port delays look for the mean clock arrival, which wants the SPEF before it.
set ::clock_tree_built 1
read_spef $::env(FLOW_SPEF)
read_sdc  $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# The rows are judged at 5%, whatever the SDC carries.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Reports
# ==============================================================================

if {$::env(FLOW_REPORT) eq "timing"} {
    puts "== setup"
    report_checks -path_delay max -group_path_count 1 -digits 4
    report_worst_slack -max -digits 4
    puts "== hold"
    report_checks -path_delay min -group_path_count 1 -digits 4
    report_worst_slack -min -digits 4
} else {
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    puts "== power"
    report_power -digits 6
    puts "== area"
    set block [ord::get_db_block]
    set micron [expr {double([$block getDbUnitsPerMicron])}]
    set cells 0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master isFiller]} continue
        set cells [expr {$cells + [$master getWidth] * [$master getHeight] / $micron / $micron}]
    }
    set core [$block getCoreArea]
    set die  [$block getDieArea]
    puts [format "cell area %.2f um2" $cells]
    puts [format "core area %.2f um2" [expr {[$core dx] * [$core dy] / $micron / $micron}]]
    puts [format "die area %.2f um2"  [expr {[$die dx] * [$die dy] / $micron / $micron}]]
}
