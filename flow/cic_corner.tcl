# ------------------------------------------------------------------------------
# cic_corner.tcl   Worst slacks of the routed CIC at one corner
# ------------------------------------------------------------------------------

foreach name {CIC_LIBERTY CIC_ODB CIC_SPEF CIC_SDC} {
    if {![info exists env($name)] || ![file isfile $env($name)]} {
        puts stderr "cic_corner: $name names no file"
        exit 1
    }
}

read_db      $env(CIC_ODB)
read_liberty $env(CIC_LIBERTY)
read_sdc     $env(CIC_SDC)
set_propagated_clock [all_clocks]
read_spef    $env(CIC_SPEF)

# ------------------------------------------------------------------------------
# Slacks
# ------------------------------------------------------------------------------

set endpoints [llength [sta::endpoints]]
if {$endpoints == 0} {
    puts stderr "cic_corner: no timing endpoints"
    exit 1
}

report_design_area

foreach {side name} {max setup_slack_ns min hold_slack_ns} {
    set slack [sta::worst_slack_cmd $side]
    if {![string is double -strict $slack] || abs($slack) > 1e-3} {
        puts stderr "cic_corner: no $side path was timed ($slack)"
        exit 1
    }
    puts [format "%s = %.4f" $name [expr {$slack * 1e9}]]
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
