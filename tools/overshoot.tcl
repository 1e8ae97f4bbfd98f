# ------------------------------------------------------------------------------
# overshoot.tcl   Common-mode overshoot after a step
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bitstream.tcl]

namespace eval overshoot {
    namespace path ::bitstream
}

# {start end average} for each period between consecutive rising edges of the
# clock, by trapezoids over the samples
proc overshoot::period_averages {times values edges} {
    set result {}
    foreach first [lrange $edges 0 end-1] last [lrange $edges 1 end] {
        lassign $first start index
        lassign $last end stop
        set t0 $start
        set v0 [interpolate $times $values $index $start]
        set area 0.0
        for {set i [expr {$index + 1}]} {$i <= $stop} {incr i} {
            set t1 [lindex $times $i]
            set v1 [lindex $values $i]
            set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
            set t0 $t1
            set v0 $v1
        }
        set v1 [interpolate $times $values $stop $end]
        set area [expr {$area + 0.5 * ($end - $t0) * ($v0 + $v1)}]
        lappend result [list $start $end [expr {$area / ($end - $start)}]]
    }
    return $result
}

proc overshoot::mean {values} {
    expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}
}

# A period that spans the step counts as after it, so the initial level holds
# no part of the response.
proc overshoot::overshoot {wave plus minus clock vdd step count} {
    set times [column $wave time]
    set common [lmap p [column $wave $plus] m [column $wave $minus] {expr {0.5 * ($p + $m)}}]
    set edges [crossings $times [column $wave $clock] [expr {$vdd / 2.0}] rise]

    # periods before and after the step
    set before {}
    set after {}
    foreach period [period_averages $times $common $edges] {
        lassign $period start end average
        if {$end <= $step} {
            lappend before $average
        } else {
            lappend after $average
        }
    }
    if {[llength $before] < $count} {
        error "found [llength $before] clock periods before the step, need $count"
    }
    if {[llength $after] < 3 * $count} {
        error "found [llength $after] clock periods after the step, need [expr {3 * $count}]"
    }

    set settled [lrange $before end-[expr {$count - 1}] end]
    set initial [mean $settled]
    set final [mean [lrange $after end-[expr {$count - 1}] end]]

    # sample standard deviation
    set squares 0.0
    foreach average $settled {
        set squares [expr {$squares + ($average - $initial) ** 2}]
    }
    set scatter [expr {sqrt($squares / ($count - 1))}]

    set delta [expr {$final - $initial}]
    if {$delta == 0 || abs($delta) < 3 * $scatter} {
        error [format "step of %.4g V not resolved, period averages before it scatter by %.4g V (1 sigma)" \
            $delta $scatter]
    }

    # farthest beyond final in the direction of the step
    set direction [expr {$delta > 0 ? 1 : -1}]
    set beyond 0.0
    foreach average $after {
        set beyond [expr {max($beyond, $direction * ($average - $final))}]
    }
    return [expr {100.0 * $beyond / abs($delta)}]
}

proc overshoot::main {arguments} {
    if {[llength $arguments] == 0} {
        error "usage: overshoot.tcl FILE -plus COLUMN -minus COLUMN -step SECONDS\
            ?-clock COLUMN? ?-vdd VOLTS? ?-periods N?"
    }
    set options [options [lrange $arguments 1 end] \
        [list -plus {} -minus {} -step {} -clock v(clk) -vdd [default_vdd] -periods 8] \
        {} {-step -vdd}]
    set count [dict get $options -periods]
    if {![string is integer -strict $count] || $count < 2} {
        error "-periods must be an integer of at least 2: $count"
    }

    set wave [read_wave [lindex $arguments 0]]
    set result [overshoot $wave [dict get $options -plus] [dict get $options -minus] \
        [dict get $options -clock] [dict get $options -vdd] [dict get $options -step] $count]
    puts [format "overshoot_pct = %.4f" $result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {overshoot::main $argv} message]} {
        puts stderr "overshoot: $message"
        exit 1
    }
}
