# ------------------------------------------------------------------------------
# solver.tcl   modulator_dc at another solver tolerance
# ------------------------------------------------------------------------------
# Command bench: tb/modulator_dc.spice (plus) or tb/modulator_dc_minus.spice
# (minus) as CI runs it, with only the reltol of its .option line changed,
# measured by tools/bitstream.tcl as CI measures it. The runs that look for
# the tolerance at which the densities converge ("Long runs of the
# modulator") are made with it.
#
#   tclsh tools/solver.tcl plus|minus RELTOL

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]

namespace eval solver {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # deck, sign of the node names, ideal density, and whether the wake-up
    # is measured, as signoff/hazlo.toml has them
    variable signs {
        plus  {modulator_dc       pos  0.4 1}
        minus {modulator_dc_minus neg -0.4 0}
    }
}

proc solver::main {arguments} {
    variable root
    variable signs
    lassign $arguments sign reltol
    if {[llength $arguments] != 2 || ![dict exists $signs $sign]
            || ![string is double -strict $reltol] || $reltol <= 0} {
        error "usage: solver.tcl plus|minus RELTOL"
    }
    lassign [dict get $signs $sign] name node ideal wakeup
    set folder  [blocks::environment SIGNOFF_DIR]
    set header  [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    set deck [file join $root tb $name.spice]

    set run [file join $folder run]
    set edits [list {^\.option method=gear klu reltol=1e-4$} ".option method=gear klu reltol=$reltol"]
    blocks::simulate $run $deck $header $netlist $edits
    set arguments [list [file join $run stream.txt] -clock v(clk_$node) -dout v(dout_$node) \
        -q v(x$node.q) -ideal $ideal -enable 1e-6]
    if {$wakeup} {
        lappend arguments -wakeup
    }
    dict for {figure value} [blocks::tool bitstream.tcl $arguments] {
        puts [format "%s = %.4f" $figure $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {solver::main $argv} message]} {
        puts stderr "solver: $message"
        exit 1
    }
}
