# ------------------------------------------------------------------------------
# solver.tcl   A modulator testbench at another solver tolerance
# ------------------------------------------------------------------------------
# Command bench: a testbench of signoff/hazlo.toml as CI runs it, with only
# the reltol of its .option line changed, measured by the same tool with the
# same arguments. The runs that look for the tolerance at which the figures
# converge ("Long runs of the modulator") are made with it; reset_release
# takes its reltol itself (tools/reset_release.tcl).
#
# With a second reltol, the testbench runs at both side by side, each
# figure is printed with the suffix _a (first) or _b (second), and
# solver_share_pct is the density error of the first less that of the
# second: CI's share of the solver in its density, when the first is CI's
# reltol and the second the converged one.
#
# offset prints solver_share_na in the same way.
#
#   tclsh tools/solver.tcl plus|minus|supply|offset|stress RELTOL ?RELTOL?

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]

namespace eval solver {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # deck, tool, and the tool's arguments after the file that the deck
    # writes, as signoff/hazlo.toml has them; offset prints its figures itself
    variable benches {
        plus {
            modulator_dc bitstream.tcl stream.txt
            {-clock v(clk_pos) -dout v(dout_pos) -q v(xpos.q) -ideal 0.4 -enable 1e-6 -wakeup
                -overload v(ovl_pos)}
        }
        minus {
            modulator_dc_minus bitstream.tcl stream.txt
            {-clock v(clk_neg) -dout v(dout_neg) -q v(xneg.q) -ideal -0.4 -enable 1e-6
                -overload v(ovl_neg)}
        }
        supply {
            supply bitstream.tcl stream.txt
            {-dout v(dout) -q v(xdut.q) -ideal check -periods 59 -enable 1e-6 -overload v(ovl)}
        }
        offset {
            offset {} {} {}
        }
        stress {
            stress stress.tcl stress.txt
            {-periods 329 -start 0.3e-3 -x1 {v(xdut.x1p) v(xdut.x1n)} -x2 {v(xdut.x2p) v(xdut.x2n)}
                -headroom {v(xdut.it10p) v(xdut.it10n) v(xdut.it20p) v(xdut.it20n) v(xdut.it21p)
                    v(xdut.it21n)} -overload v(ovl)}
        }
    }
}

# The edit that sets the reltol of a modulator deck's .option line
proc solver::edits {reltol} {
    return [list {^(\.option method=gear klu)(?: reltol=[0-9.eE+-]+)?(\s|$)} \
        "\\1 reltol=$reltol\\2"]
}

proc solver::main {arguments} {
    variable root
    variable benches
    set bench [lindex $arguments 0]
    set reltols [lrange $arguments 1 end]
    if {[llength $reltols] ni {1 2} || ![dict exists $benches $bench]} {
        error "usage: solver.tcl [join [dict keys $benches] |] RELTOL ?RELTOL?"
    }
    foreach reltol $reltols {
        if {![string is double -strict $reltol] || $reltol <= 0} {
            error "not a reltol: $reltol"
        }
    }
    lassign [dict get $benches $bench] name tool file options
    set folder  [blocks::environment SIGNOFF_DIR]
    set header  [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    set deck [file join $root tb $name.spice]

    # one run a reltol, side by side
    set runs {}
    foreach reltol $reltols suffix [lrange {a b} 0 [llength $reltols]-1] {
        set run [file join $folder run_$suffix]
        lappend runs $suffix $run [blocks::start $run $deck $header $netlist [edits $reltol]]
    }
    set results [dict create]
    foreach {suffix run pid} $runs {
        if {[catch {
            set figures [blocks::finish $run $deck]
            if {$tool ne {}} {
                set figures [dict merge $figures \
                    [blocks::tool $tool [list [file join $run $file] {*}$options]]]
            }
        } message failure]} {
            foreach {- - id} $runs {
                blocks::stop $id
            }
            return -options $failure $message
        }
        dict set results $suffix $figures
    }

    if {[llength $reltols] == 1} {
        dict for {figure value} [dict get $results a] {
            puts [format "%s = %.6g" $figure $value]
        }
        return
    }
    foreach suffix {a b} {
        dict for {figure value} [dict get $results $suffix] {
            puts [format "%s_%s = %.6g" $figure $suffix $value]
        }
    }
    # the solver's share of a density, or of an offset
    foreach figure {density_error_pct offset_na} name {solver_share_pct solver_share_na} {
        if {[dict exists $results a $figure] && [dict exists $results b $figure]} {
            puts [format "%s = %.4f" $name [expr {[dict get $results a $figure]
                - [dict get $results b $figure]}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {solver::main $argv} message]} {
        puts stderr "solver: $message"
        exit 1
    }
}
