# ------------------------------------------------------------------------------
# reset_release.tcl   Density against the DAC state during RST, one sign
# ------------------------------------------------------------------------------
# Command bench: tb/reset_release.spice at one input sign, once with DOUT
# low during RST (force = 0) and once with the output latch forced high
# (force = 1), the two runs side by side. Each density is measured as
# modulator_dc measures it, with the same latch checks, and the difference
# of the forced run less the other is density_delta_pct. A reltol given
# replaces the deck's, for the runs that look for the converged figures
# (tb/solver.toml).
#
#   tclsh tools/reset_release.tcl plus|minus ?RELTOL?

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]
source [file join $here bitstream.tcl]

namespace eval reset_release {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable senses {plus 40n minus -40n}
    variable ideals {plus 0.4 minus -0.4}
}

# The deck with its sense and force parameters set, and its reltol
proc reset_release::edits {sense force reltol} {
    set edits [list {^\.param sense=40n force=0$} ".param sense=$sense force=$force"]
    if {$reltol ne {}} {
        lappend edits {^\.option method=gear klu reltol=1e-4$} ".option method=gear klu reltol=$reltol"
    }
    return $edits
}

# DOUT at the falling edges after EN, checked as modulator_dc checks it:
# Q and DOUT after t_d against each bit, and every clear of the overload
# detector against the run before it
proc reset_release::stream {path vdd} {
    return [lindex [bitstream::record $path v(clk) v(dout) $vdd 1e-6 $bitstream::periods \
        v(xdut.q) v(ovl)] 0]
}

proc reset_release::main {arguments} {
    variable root
    variable senses
    variable ideals
    lassign $arguments sign reltol
    if {[llength $arguments] ni {1 2} || ![dict exists $senses $sign]
            || ($reltol ne {} && (![string is double -strict $reltol] || $reltol <= 0))} {
        error "usage: reset_release.tcl plus|minus ?RELTOL?"
    }
    set folder  [blocks::environment SIGNOFF_DIR]
    set header  [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    set vdd     [blocks::environment SIGNOFF_VDD]
    set deck [file join $root tb reset_release.spice]

    set runs {}
    foreach name {zero one} force {0 1} {
        set run [file join $folder $name]
        lappend runs $name $run \
            [blocks::start $run $deck $header $netlist [edits [dict get $senses $sign] $force $reltol]]
    }
    set figures [dict create]
    foreach {name run pid} $runs {
        if {[catch {blocks::finish $run $deck} result options]} {
            foreach {- - id} $runs {
                blocks::stop $id
            }
            return -options $options $result
        }
        dict set figures $name $result
    }

    # the voltages at the fall of RST, by run
    foreach name {zero one} {
        dict for {figure value} [dict get $figures $name] {
            if {[regsub {^release_} $figure "release_${name}_" label]} {
                puts [format "%s = %.6g" $label $value]
            }
        }
    }

    set ideal [dict get $ideals $sign]
    set zero [bitstream::density [stream [file join $folder zero stream.txt] $vdd]]
    set one [bitstream::density [stream [file join $folder one stream.txt] $vdd]]
    puts [format "reference_density_error_pct = %.4f" [expr {100.0 * ($zero - $ideal)}]]
    puts [format "density_error_pct = %.4f" [expr {100.0 * ($one - $ideal)}]]
    puts [format "density_delta_pct = %.4f" [expr {100.0 * ($one - $zero)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reset_release::main $argv} message]} {
        puts stderr "reset_release: $message"
        exit 1
    }
}
