# Worst slack of each scene from the routed controller
# Reads the results folder from FLOW_RESULTS and the SDC from FLOW_SDC.

foreach name {FLOW_HOME FLOW_RESULTS FLOW_SDC} {
    if {![info exists ::env($name)]} {
        puts stderr "slack.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
foreach file [list $results/6_final.odb $results/6_final.spef $::env(FLOW_SDC)] {
    if {![file exists $file]} {
        puts stderr "slack.tcl: $file missing"
        exit 1
    }
}

# Load both corners, the routed design and its parasitics
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Print the worst path of one group and one check
# A check with no timed path stops the script, so that nothing is read as met.
proc worst {scene group delay check} {
    set paths [find_timing_paths -path_group $group -path_delay $delay -scene $scene \
        -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        puts stderr "slack.tcl: no $check path at $scene"
        exit 1
    }
    puts [format "slack %s %s %.4f" $scene $check [get_property [lindex $paths 0] slack]]
}

foreach scene {slow fast} {
    worst $scene strobe max setup
    worst $scene strobe min hold
    worst $scene asynchronous max recovery
    worst $scene asynchronous min removal
}
