# ------------------------------------------------------------------------------
# report.tcl  worst slacks of the routed sequencer at one corner
# ------------------------------------------------------------------------------

# OpenROAD runs this with one corner's Liberty, so that each corner is
# timed alone: CORNER names it and LIB is its file.
set corner  $::env(CORNER)
set results $::env(RESULTS)

read_liberty $::env(LIB)
read_db   $results/6_final.odb
read_sdc  $::env(SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc worst {group delay} {
    set paths [find_timing_paths -path_group $group -path_delay $delay]
    if {[llength $paths] == 0} {
        puts stderr "report: no $delay path in group $group"
        exit 1
    }
    return [format %.4f [get_property [lindex $paths 0] slack]]
}

# every check, asynchronous ones included
puts "setup_slack_${corner}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# release of TEST and RST_N
puts "recovery_slack_${corner}_ns = [worst asynchronous max]"
puts "removal_slack_${corner}_ns = [worst asynchronous min]"
