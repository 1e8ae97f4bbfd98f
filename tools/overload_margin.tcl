# ------------------------------------------------------------------------------
# overload_margin.tcl   Overload testbench with more parasitic on the sample node
# ------------------------------------------------------------------------------
# Command bench: tb/overload.spice as CI runs it, with the wire load of the
# detector's sample node (Cw5, 1 fF) raised to 2 fF. The node's estimated
# parasitic of about 2 fF (that wire load and about 1 fF of junctions of
# the charge and share switches) then grows by half, against the 6.7 fF
# sample capacitor, so the count of equal bits at which the detector acts
# falls; the figures are the overload testbench's.
#
#   tclsh tools/overload_margin.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]

namespace eval overload_margin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc overload_margin::main {} {
    variable root
    set folder  [blocks::environment SIGNOFF_DIR]
    set header  [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    set deck [file join $root tb overload.spice]
    set edits [list {^Cw5      sample        AVSS  1f$} "Cw5      sample        AVSS  2f"]
    set figures [blocks::simulate [file join $folder run] $deck $header $netlist $edits \
        {clear_run clear_run_zeros false_clears clear_periods}]
    dict for {figure value} $figures {
        puts [format "%s = %.6g" $figure $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {overload_margin::main} message]} {
        puts stderr "overload_margin: $message"
        exit 1
    }
}
