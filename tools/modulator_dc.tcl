# ------------------------------------------------------------------------------
# modulator_dc.tcl   Modulator runs at DC inputs
# ------------------------------------------------------------------------------
# Command bench: tb/modulator_dc.spice at one input sign, with DOUT low
# during RST (force = 0) and with the output latch forced high (force = 1),
# side by side. The first gives the density, wake-up and spread, measured by
# tools/bitstream.tcl as a deck's post would, and the second
# density_delta_pct, the forced run less the first. A reltol given replaces
# the deck's in both, for the runs of tb/solver.toml.
#
# The other options add runs beside them, so that every long run of the
# modulator starts at once when signoff starts this bench: -converged runs
# the deck at that reltol at the corner that -at names (solver_share_pct is
# the first run's density error less the converged one's), -stress runs
# tb/stress.spice (figures prefixed stress_), and -drift runs
# tb/qfg_drift.spice at the corner that it names (prefixed qfg_).
#
#   tclsh tools/modulator_dc.tcl plus|minus ?RELTOL? ?-converged RELTOL -at CORNER?
#       ?-stress? ?-drift CORNER?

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
    set usage "usage: modulator_dc.tcl plus|minus ?RELTOL? ?-converged RELTOL -at CORNER?\
        ?-stress? ?-drift CORNER?"
    set sign [lindex $arguments 0]
    if {![dict exists $senses $sign]} {
        error $usage
    }
    set arguments [lrange $arguments 1 end]
    set reltol {}
    if {[llength $arguments] && [string index [lindex $arguments 0] 0] ne "-"} {
        set reltol [reltol [lindex $arguments 0]]
        set arguments [lrange $arguments 1 end]
    }
    set converged {}
    set at {}
    set stress 0
    set drift {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -converged { set arguments [lassign $arguments converged]; reltol $converged }
            -at        { set arguments [lassign $arguments at] }
            -stress    { set stress 1 }
            -drift     { set arguments [lassign $arguments drift] }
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
    set corner  [blocks::environment SIGNOFF_CORNER]
    set sense [dict get $senses $sign]
    set density [list -clock v(clk) -dout v(dout) -q v(xdut.q) -ideal [dict get $ideals $sign] \
        -enable 1e-6 -vdd $vdd -overload v(ovl)]

    # runs side by side: name, deck, edits, niceness, tool, its arguments
    # after the file that the deck writes. The converged run is the longest
    # of CI, so it runs at a raised priority to keep a whole core while the
    # other benches share the rest.
    set plan [list \
        zero modulator_dc [edits $sense 0 $reltol] 0 bitstream.tcl [list {*}$density -wakeup] \
        one  modulator_dc [edits $sense 1 $reltol] 0 bitstream.tcl $density]
    if {$converged ne {} && $corner eq $at} {
        lappend plan converged modulator_dc [edits $sense 0 $converged] -10 bitstream.tcl \
            [list {*}$density -wakeup]
    }
    if {$stress} {
        lappend plan stress stress {} 0 stress.tcl [list -periods 329 -start 0.3e-3 \
            -x1 {v(xdut.x1p) v(xdut.x1n)} -x2 {v(xdut.x2p) v(xdut.x2n)} \
            -headroom {v(xdut.it10p) v(xdut.it10n) v(xdut.it20p) v(xdut.it20n) v(xdut.it21p)
                v(xdut.it21n)} -overload v(ovl)]
    }
    if {$drift ne {} && $corner eq $drift} {
        lappend plan qfg qfg_drift {} 0 {} {}
    }
    set runs {}
    foreach {name deck edits niceness tool options} $plan {
        set run [file join $folder $name]
        set path [file join $root tb $deck.spice]
        lappend runs $name $run $path $tool $options \
            [blocks::start $run $path $header $netlist $edits $niceness]
    }

    # each run read by its tool, the density runs as modulator_dc's deck
    # post read them: latches, clears, density
    set figures [dict create]
    foreach {name run path tool options pid} $runs {
        if {[catch {
            set result [blocks::finish $run $path]
            if {$tool eq "bitstream.tcl"} {
                set result [dict merge $result \
                    [blocks::tool $tool [list [file join $run stream.txt] {*}$options]]]
            } elseif {$tool eq "stress.tcl"} {
                set result [dict merge $result \
                    [blocks::tool $tool [list [file join $run stress.txt] {*}$options]]]
            }
            dict set figures $name $result
        } message failure]} {
            foreach {- - - - - id} $runs {
                blocks::stop $id
            }
            return -options $failure $message
        }
    }

    # the run with DOUT low under the deck's own names, the others prefixed;
    # the converged run's node voltages at the fall of RST are left out
    foreach {name prefix} {zero {} one forced_ converged converged_ stress stress_ qfg qfg_} {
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
