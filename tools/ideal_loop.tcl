# ------------------------------------------------------------------------------
# ideal_loop.tcl   Ideal continuous-time loop with a realised H(s)
# ------------------------------------------------------------------------------
# The loop filter is H(s) = (1 + a sT)/(sT)^2 with a first-integrator leak of
# leak per period (negative for growth), an NRZ DAC that switches delay
# periods after each sampling edge, and a 1-bit quantiser. Usage:
#
#   tclsh tools/ideal_loop.tcl -a 1.5 -delay 0.15 -leak 0
#
# prints the wake-up and spread at +0.4 of full scale from zero states, with
# the measures of bitstream.tcl, and the spread over every window after the
# first, and the SNDR, HD2 and HD3 of a -3 dBFS sine
# at 122.07 Hz, with the measures of spectrum.tcl.

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval ideal_loop {
    # Euler substeps of each period
    variable steps 256
}

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

# Bits (+1 or -1) of a loop fed by the command prefix source, which gives the
# input at a time in periods
proc ideal_loop::run {a delay leak count source} {
    variable steps
    set h [expr {1.0 / $steps}]
    set switch_step [expr {int(round($delay * $steps))}]
    set x1 0.0
    set x2 0.0
    set bit -1
    set held -1
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {$x2 + $a * $x1 >= 0 ? 1 : -1}]
        lappend bits $bit
        for {set k 0} {$k < $steps} {incr k} {
            if {$k == $switch_step} {
                set held $bit
            }
            set u [{*}$source [expr {$n + ($k + 0.5) * $h}]]
            set dx1 [expr {($u - $held) - $leak * $x1}]
            set x2 [expr {$x2 + $h * ($x1 + 0.5 * $h * $dx1)}]
            set x1 [expr {$x1 + $h * $dx1}]
        }
    }
    return $bits
}

proc ideal_loop::dc {level time} {
    return $level
}

# 122.07 Hz is 10 cycles in 8192 periods of 10 us
proc ideal_loop::sine {amplitude time} {
    return [expr {$amplitude * sin(2.0 * acos(-1) * 10.0 * $time / 8192.0)}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc ideal_loop::main {arguments} {
    set options [dict create -a 1.5 -delay 0 -leak 0]
    foreach {name value} $arguments {
        if {![dict exists $options $name] || ![string is double -strict $value]} {
            error "usage: ideal_loop.tcl -a A -delay PERIODS -leak PER_PERIOD"
        }
        dict set options $name $value
    }
    set a [dict get $options -a]
    set delay [dict get $options -delay]
    set leak [dict get $options -leak]
    if {$delay < 0 || $delay >= 1} {
        error "delay must be at least 0 and less than one period"
    }

    # wake-up and spread at +0.4
    set ys [run $a $delay $leak 1000 {ideal_loop::dc 0.4}]
    set samples {}
    set n 0
    foreach y $ys {
        lappend samples [list $n $y]
        incr n
    }
    set settled [bitstream::wakeup $samples 0.4]
    puts [format "wakeup_periods = %d" [expr {$settled + 1}]]
    puts [format "spread = %.4f" [bitstream::spread $ys 0.4 $settled]]
    puts [format "spread_from_64 = %.4f" [bitstream::spread $ys 0.4 63]]

    # -3 dBFS sine after 200 periods
    set ys [run $a $delay $leak [expr {200 + 8192}] {ideal_loop::sine 0.70711}]
    lassign [spectrum::figures $ys] sndr hd2 hd3
    puts [format "sndr_db = %.2f" $sndr]
    puts [format "hd2_dbc = %.1f" $hd2]
    puts [format "hd3_dbc = %.1f" $hd3]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ideal_loop::main $argv} message]} {
        puts stderr "ideal_loop: $message"
        exit 1
    }
}
