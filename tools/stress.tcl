# ------------------------------------------------------------------------------
# stress.tcl   Run length, decisions and node ranges under stress
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bitstream.tcl]

namespace eval stress {
    namespace path ::bitstream

    # A decision counts only where the comparator input is at least this far
    # from zero at the rising edge, since a few millivolts of kickback move it.
    variable resolved 2e-3
}

# Longest run of equal values in a list
proc stress::longest_run {values} {
    if {[llength $values] == 0} {
        error "no bits to count"
    }
    set longest 1
    set run 1
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value == $previous} {
            incr run
            set longest [expr {max($longest, $run)}]
        } else {
            set run 1
        }
        set previous $value
    }
    return $longest
}

# Rising edges after start at which the sign of plus - minus disagrees with
# the bit that DOUT shows at the following falling edge
proc stress::wrong_decisions {wave clock dout plus minus vdd start} {
    variable resolved
    set times [column $wave time]
    set clocks [column $wave $clock]
    set douts [column $wave $dout]
    set pluses [column $wave $plus]
    set minuses [column $wave $minus]
    set falls [crossings $times $clocks [expr {$vdd / 2.0}] fall]

    set wrong 0
    set counted 0
    foreach rise [crossings $times $clocks [expr {$vdd / 2.0}] rise] {
        lassign $rise time index
        if {$time < $start} {
            continue
        }
        # first falling edge after this rising edge
        set next [expr {[lsearch -index 0 -real -bisect $falls $time] + 1}]
        if {$next >= [llength $falls]} {
            continue
        }
        set fall [lindex $falls $next]
        set input [expr {[interpolate $times $pluses $index $time] - [interpolate $times $minuses $index $time]}]
        if {abs($input) < $resolved} {
            continue
        }
        lassign $fall fall_time fall_index
        set level [interpolate $times $douts $fall_index $fall_time]
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error [format "%s is %.4g V at %.9g s, between the logic levels" $dout $level $fall_time]
        }
        incr counted
        if {($input > 0) != ($level > $vdd / 2.0)} {
            incr wrong
        }
    }
    if {$counted == 0} {
        error "no resolved decision after $start s"
    }
    return $wrong
}

# {minimum maximum} of columns after start
proc stress::range {wave columns start} {
    set times [column $wave time]
    set low Inf
    set high -Inf
    foreach name $columns {
        foreach time $times value [column $wave $name] {
            if {$time >= $start} {
                set low [expr {min($low, $value)}]
                set high [expr {max($high, $value)}]
            }
        }
    }
    if {$low == Inf} {
        error "no samples after $start s"
    }
    return [list $low $high]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc stress::main {arguments} {
    if {[llength $arguments] == 0} {
        error "usage: stress.tcl FILE -periods N -start SECONDS ?-clock COLUMN? ?-dout COLUMN?\
            ?-x1 {P N}? ?-x2 {P N}? ?-headroom COLUMNS? ?-overload COLUMN? ?-enable SECONDS? ?-vdd VOLTS?"
    }
    set options [options [lrange $arguments 1 end] \
        [list -periods {} -start {} -clock v(clk) -dout v(dout) -x1 {v(x1p) v(x1n)} \
            -x2 {v(x2p) v(x2n)} -headroom none -overload none -enable 1e-6 -vdd [default_vdd]] \
        {} {-periods -start -enable -vdd}]
    dict with options {}
    set wave [read_wave [lindex $arguments 0]]

    # bits from the start of the stress on
    set samples [sample $wave ${-clock} ${-dout} ${-vdd} ${-enable} ${-periods}]
    set bits {}
    foreach sample $samples {
        if {[lindex $sample 0] >= ${-start}} {
            lappend bits [lindex $sample 1]
        }
    }
    set lines [list [format "longest_run = %d" [longest_run $bits]]]
    lappend lines [format "wrong_decisions = %d" \
        [wrong_decisions $wave ${-clock} ${-dout} {*}${-x2} ${-vdd} ${-start}]]
    lassign [range $wave ${-x1} ${-start}] low high
    lappend lines [format "x1_min_v = %.4f" $low] [format "x1_max_v = %.4f" $high]
    lassign [range $wave ${-x2} ${-start}] low high
    lappend lines [format "x2_min_v = %.4f" $low] [format "x2_max_v = %.4f" $high]
    if {${-headroom} ne "none"} {
        lappend lines [format "headroom_min_v = %.4f" [lindex [range $wave ${-headroom} ${-start}] 0]]
    }

    # periods in which the overload detector holds the loop in reset; every
    # clear of the record must follow a run long enough for the detector
    if {${-overload} ne "none"} {
        clears $wave ${-overload} ${-vdd} $samples
        set flags [sample $wave ${-clock} ${-overload} ${-vdd} ${-enable} ${-periods}]
        set count 0
        foreach flag $flags {
            if {[lindex $flag 0] >= ${-start} && [lindex $flag 1] > 0} {
                incr count
            }
        }
        lappend lines [format "overload_periods = %d" $count]
    }

    # nothing is printed until every figure is there
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
