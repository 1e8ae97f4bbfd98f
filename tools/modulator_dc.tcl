# ------------------------------------------------------------------------------
# modulator_dc.tcl   Modulator runs at a DC input, one sign
# ------------------------------------------------------------------------------
# Command bench: tb/modulator_dc.spice at one input sign, with DOUT low
# during RST (force = 0) and with the output latch forced high (force = 1),
# the two runs side by side. The first gives the density, wake-up and
# spread, measured by tools/bitstream.tcl as a deck's post would, and the
# second density_delta_pct, the forced run less the first. With -converged,
# at the corner that -at names, the deck also runs at that reltol beside
# the others, and solver_share_pct is the first run's density error less
# the converged one's. A reltol given replaces the deck's in every run, for
# the runs of tb/solver.toml.
#
#   tclsh tools/modulator_dc.tcl plus|minus ?RELTOL? ?-converged RELTOL -at CORNER?

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]

namespace eval modulator_dc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable senses {plus 40n minus -40n}
    variable ideals {plus 0.4 minus -0.4}
}

# The deck with its sense and force parameters set, and its reltol
proc modulator_dc::edits {sense force reltol} {
    set edits [list {^\.param sense=40n force=0$} ".param sense=$sense force=$force"]
    if {$reltol ne {}} {
        lappend edits {^\.option method=gear klu reltol=1e-4$} ".option method=gear klu reltol=$reltol"
    }
    return $edits
}

proc modulator_dc::reltol {text} {
    if {![string is double -strict $text] || $text <= 0} {
        error "not a reltol: $text"
    }
    return $text
}

proc modulator_dc::main {arguments} {
    variable root
    variable senses
    variable ideals
    set usage "usage: modulator_dc.tcl plus|minus ?RELTOL? ?-converged RELTOL -at CORNER?"
    set sign [lindex $arguments 0]
    if {![dict exists $senses $sign]} {
        error $usage
    }
    set arguments [lrange $arguments 1 end]
    set reltol {}
    if {[llength $arguments] % 2} {
        set reltol [reltol [lindex $arguments 0]]
        set arguments [lrange $arguments 1 end]
    }
    set converged {}
    set at {}
    foreach {option value} $arguments {
        switch -- $option {
            -converged { set converged [reltol $value] }
            -at        { set at $value }
            default    { error $usage }
        }
    }
    if {($converged eq {}) != ($at eq {})} {
        error $usage
    }

    set folder  [blocks::environment SIGNOFF_DIR]
    set header  [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    set vdd     [blocks::environment SIGNOFF_VDD]
    set deck [file join $root tb modulator_dc.spice]
    set sense [dict get $senses $sign]
    set ideal [dict get $ideals $sign]

    # runs side by side: name, force, reltol, niceness. The converged run is
    # the longest of CI and starts first, so it runs at a raised priority to
    # keep a whole core while the other benches share the rest.
    set plan [list zero 0 $reltol 0 one 1 $reltol 0]
    if {$converged ne {} && [blocks::environment SIGNOFF_CORNER] eq $at} {
        lappend plan converged 0 $converged -10
    }
    set runs {}
    foreach {name force tolerance niceness} $plan {
        set run [file join $folder $name]
        lappend runs $name $run [blocks::start $run $deck $header $netlist \
            [edits $sense $force $tolerance] $niceness]
    }

    # each run read as modulator_dc's post reads it: latches, clears, density
    set figures [dict create]
    foreach {name run pid} $runs {
        set options [list -clock v(clk) -dout v(dout) -q v(xdut.q) -ideal $ideal -enable 1e-6 \
            -vdd $vdd -overload v(ovl)]
        if {$name ne "one"} {
            lappend options -wakeup
        }
        if {[catch {
            dict set figures $name [dict merge [blocks::finish $run $deck] \
                [blocks::tool bitstream.tcl [list [file join $run stream.txt] {*}$options]]]
        } message failure]} {
            foreach {- - id} $runs {
                blocks::stop $id
            }
            return -options $failure $message
        }
    }

    # the run with DOUT low under the deck's own names, the others prefixed;
    # the converged run's node voltages at the fall of RST are left out
    foreach {name prefix} {zero {} one forced_ converged converged_} {
        if {[dict exists $figures $name]} {
            dict for {figure value} [dict get $figures $name] {
                if {$name ne "converged" || ![string match release_* $figure]} {
                    puts [format "%s%s = %.6g" $prefix $figure $value]
                }
            }
        }
    }
    set error [dict get $figures zero density_error_pct]
    puts [format "density_delta_pct = %.4f" \
        [expr {[dict get $figures one density_error_pct] - $error}]]
    if {[dict exists $figures converged]} {
        puts [format "solver_share_pct = %.4f" \
            [expr {$error - [dict get $figures converged density_error_pct]}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modulator_dc::main $argv} message]} {
        puts stderr "modulator_dc: $message"
        exit 1
    }
}
