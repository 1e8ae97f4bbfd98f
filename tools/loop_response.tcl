# ------------------------------------------------------------------------------
# loop_response.tcl   Loop filter figures from one-period pulse responses
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bitstream.tcl]

namespace eval loop_response {
    namespace path ::bitstream
    variable periods 12
    variable track   0.01
}

# ------------------------------------------------------------------------------
# One pulse
# ------------------------------------------------------------------------------

# dV1 and dV2 are the first and second state of a pulsed copy minus the
# reference, sampled at rising CLK edges, n = 0 where the pulse starts and
# n = 1 where it ends. The pulse has height h (nA) and lasts one period T.
#
#   gain        k = slope of dV2[2..6] per period, per nA of h
#   a           c/k + 1/2 + tau/T, c the fit's value at n = 0 per nA
#   delay       tau/T, where dV1 crosses dV1[2]/2 at T/2 + tau
#   leak        1 - (dV1[12]/dV1[2])^(1/10)
#   overshoot   100 max (mean dV1 - trend) / trend from edge 1 to edge 4,
#               trend the exponential through the mean dV1[2] and dV1[12]
#   linearity   largest deviation of a doubled pulse's response from twice
#               the single one, in % of the largest doubled sample
#
# Overshoot and the half crossing follow the sign of dV1[2]. A label's
# figures are means over its pulses; overshoot_pct is the worst label's.

proc loop_response::fit {ns ys} {
    set count [llength $ns]
    set mean_n [expr {[::tcl::mathop::+ {*}$ns] / double($count)}]
    set mean_y [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach n $ns y $ys {
        set sxy [expr {$sxy + ($n - $mean_n) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($n - $mean_n) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_n}]]
}

proc loop_response::level_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error [format "no sample around %.9g s" $time]
    }
    return [interpolate $times $values $index $time]
}

# Rising edges from the one at the pulse start on, and their period
proc loop_response::pulse_edges {edges start} {
    variable periods
    set first {}
    foreach edge $edges {
        if {abs($edge - $start) < 1e-6} {
            set first [lsearch -exact $edges $edge]
            break
        }
    }
    if {$first eq {}} {
        error [format "no rising edge of the clock within 1 us of the pulse at %.9g s" $start]
    }
    set found [expr {[llength $edges] - $first - 1}]
    if {$found < $periods} {
        error [format "found %d rising edges after the pulse at %.9g s, need %d" $found $start $periods]
    }
    set chosen [lrange $edges $first $first+$periods]
    set period [expr {([lindex $chosen end] - [lindex $chosen 0]) / $periods}]
    return [list $chosen $period]
}

proc loop_response::samples {wave column edges} {
    set times [column $wave time]
    set values [column $wave $column]
    lmap edge $edges {level_at $times $values $edge}
}

# Largest |value| over the period before the pulse
proc loop_response::residual {wave column start period} {
    set largest 0.0
    foreach time [column $wave time] value [column $wave $column] {
        if {$time >= $start - $period && $time <= $start} {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    return $largest
}

# Falling edges between edge 0 and edge 6 at which the copy's DOUT differs
# from the reference's. A differing decision moves the copy's own comparator
# kickback on X2, which is no part of the linear response.
proc loop_response::flips {wave copy reference falls edges vdd} {
    set times [column $wave time]
    set mine [column $wave v(dout_$copy)]
    set theirs [column $wave v(dout_$reference)]
    set count 0
    foreach fall $falls {
        if {$fall <= [lindex $edges 0] || $fall >= [lindex $edges 6]} {
            continue
        }
        set high0 [expr {[level_at $times $mine $fall] > $vdd / 2.0}]
        set high1 [expr {[level_at $times $theirs $fall] > $vdd / 2.0}]
        if {$high0 != $high1} {
            incr count
        }
    }
    return $count
}

proc loop_response::measure {wave copy start height edges} {
    variable track
    lassign [pulse_edges $edges $start] edges period
    set first [samples $wave d1_$copy $edges]
    set second [samples $wave d2_$copy $edges]

    set final [lindex $first 2]
    if {$final == 0} {
        error "d1_$copy does not move after the pulse"
    }
    set sign [expr {$final > 0 ? 1 : -1}]

    # tracking before the pulse
    set scale2 [expr {abs([lindex $second 6])}]
    foreach column [list d1_$copy d2_$copy] scale [list [expr {abs($final)}] $scale2] {
        set largest [residual $wave $column [lindex $edges 0] $period]
        if {$largest > $track * $scale} {
            error [format "%s is %.4g V in the period before the pulse, over %g of its response %.4g V:\
                the copy does not track the reference" $column $largest $track $scale]
        }
    }

    # gain and intercept
    lassign [fit {2 3 4 5 6} [lrange $second 2 6]] slope intercept
    if {$slope == 0} {
        error "d2_$copy has no slope over samples 2 to 6"
    }

    # half crossing of dV1
    set times [column $wave time]
    set values [lmap value [column $wave d1_$copy] {expr {$sign * $value}}]
    set half {}
    foreach crossing [crossings $times $values [expr {abs($final) / 2.0}] rise] {
        set time [lindex $crossing 0]
        if {$time > [lindex $edges 0] && $time < [lindex $edges 2]} {
            set half $time
            break
        }
    }
    if {$half eq {}} {
        error "d1_$copy does not cross half of its response between edges 0 and 2"
    }
    set delay [expr {($half - [lindex $edges 0]) / $period - 0.5}]

    # leak
    set ratio [expr {[lindex $first 12] / $final}]
    if {$ratio <= 0} {
        error [format "d1_%s changes sign between samples 2 and 12 (ratio %.4g)" $copy $ratio]
    }
    set leak [expr {1 - $ratio ** 0.1}]

    # dV1 from edge 0 to edge 5, in periods from the pulse start and with the
    # sign of dV1[2], for the overshoot of the label
    set shape_times {}
    set shape_values {}
    foreach time $times value $values {
        if {$time >= [lindex $edges 0] && $time <= [lindex $edges 5]} {
            lappend shape_times [expr {($time - [lindex $edges 0]) / $period}]
            lappend shape_values $value
        }
    }

    return [dict create \
        gain [expr {1e3 * $slope / $height}] \
        a [expr {$intercept / $slope + 0.5 + $delay}] \
        delay $delay \
        leak $leak \
        edges $edges \
        first $first \
        second $second \
        shape [list $shape_times $shape_values] \
        samples [lmap value $first {expr {$sign * $value}}]]
}

# Overshoot of the mean dV1 of a label's pulses over the exponential trend
# through its samples 2 and 12. Averaging over pulse times removes the swing of
# a state's small-signal gain along the bit pattern, and the trend removes the
# leak (or growth) of the first integrator, so that only ringing of its local
# loop remains. The peak is taken between edges 1 and 4.
proc loop_response::overshoot {figures} {
    set count [llength $figures]
    set means {}
    for {set n 0} {$n <= 12} {incr n} {
        lappend means [mean [lmap figure $figures {lindex [dict get $figure samples] $n}]]
    }
    set base [lindex $means 2]
    set growth [expr {([lindex $means 12] / $base) ** 0.1}]
    set worst 0.0
    for {set step 0} {$step <= 600} {incr step} {
        set u [expr {1.0 + 3.0 * $step / 600}]
        set total 0.0
        foreach figure $figures {
            lassign [dict get $figure shape] shape_times shape_values
            set total [expr {$total + [level_at $shape_times $shape_values $u]}]
        }
        set trend [expr {$base * $growth ** ($u - 2)}]
        set worst [expr {max($worst, ($total / $count - $trend) / $trend)}]
    }
    return [expr {100.0 * $worst}]
}

# Samples 1 to 12 of both states
proc loop_response::linearity {single double} {
    set worst 0.0
    foreach key {first second} {
        set largest 0.0
        foreach value [lrange [dict get $single $key] 1 end] {
            set largest [expr {max($largest, abs(2 * $value))}]
        }
        foreach one [lrange [dict get $single $key] 1 end] two [lrange [dict get $double $key] 1 end] {
            set worst [expr {max($worst, 100.0 * abs($two - 2 * $one) / $largest)}]
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc loop_response::mean {values} {
    expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc loop_response::entry {option value size} {
    if {[llength $value] != $size} {
        error "$option needs $size words: $value"
    }
    if {$size == 3 && ![is_number [lindex $value 2]]} {
        error "$option start is not a number: [lindex $value 2]"
    }
    return $value
}

proc loop_response::main {arguments} {
    if {[llength $arguments] == 0} {
        error "usage: loop_response.tcl FILE -height NA -reference {LABEL COPY} -pulse {LABEL COPY START}\
            ?-pulse ...? ?-double {LABEL COPY START}? ?-clock COLUMN? ?-vdd VOLTS?\
            (columns d1_COPY, d2_COPY and v(dout_COPY))"
    }
    set path [lindex $arguments 0]
    set options [dict create -height {} -clock v(clk) -vdd [default_vdd]]
    set references [dict create]
    set pulses {}
    set doubles {}
    set arguments [lrange $arguments 1 end]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {[llength $arguments] == 0} {
            error "$name needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $name {
            -reference {
                lassign [entry $name $value 2] label copy
                dict set references $label $copy
            }
            -pulse {lappend pulses [entry $name $value 3]}
            -double {lappend doubles [entry $name $value 3]}
            default {
                if {![dict exists $options $name]} {
                    error "unknown option $name"
                }
                dict set options $name $value
            }
        }
    }
    dict for {name value} $options {
        if {$value eq {} && $name eq "-vdd"} {
            error "no -vdd given and SIGNOFF_VDD is not set"
        }
        if {$value eq {}} {
            error "missing $name"
        }
    }
    foreach name {-height -vdd} {
        if {![is_number [dict get $options $name]] || [dict get $options $name] <= 0} {
            error "$name is not a positive number: [dict get $options $name]"
        }
    }
    if {[llength $pulses] == 0} {
        error "no -pulse given"
    }
    set height [dict get $options -height]
    set vdd [dict get $options -vdd]

    set wave [read_wave $path]
    set times [column $wave time]
    set clock [column $wave [dict get $options -clock]]
    set edges [lmap edge [crossings $times $clock [expr {$vdd / 2.0}] rise] {lindex $edge 0}]
    set falls [lmap edge [crossings $times $clock [expr {$vdd / 2.0}] fall] {lindex $edge 0}]

    # every pulse, by label, in the order given
    set results [dict create]
    set labels {}
    foreach pulse $pulses {
        lassign $pulse label copy start
        if {![dict exists $references $label]} {
            error "no -reference for label $label"
        }
        if {$label ni $labels} {
            lappend labels $label
            dict set results $label {}
        }
        set result [measure $wave $copy $start $height $edges]
        set count [flips $wave $copy [dict get $references $label] $falls [dict get $result edges] $vdd]
        if {$count > 0} {
            puts stderr [format "loop_response: %s left out, its comparator differs from the reference\
                in %d of the first 6 periods" $copy $count]
            continue
        }
        dict lappend results $label [list $start $result]
    }

    # nothing is printed until every figure is there
    set lines {}
    set worst {}
    foreach label $labels {
        set kept [dict get $results $label]
        if {[llength $kept] == 0} {
            error "every pulse of label $label was left out"
        }
        set figures [lmap item $kept {lindex $item 1}]
        set gains [lmap figure $figures {dict get $figure gain}]
        set as [lmap figure $figures {dict get $figure a}]
        set gain [mean $gains]
        set overshoot [overshoot $figures]
        set worst [expr {$worst eq {} ? $overshoot : max($worst, $overshoot)}]

        lappend lines \
            [format "gain%s_mv_per_na = %.6g" $label $gain] \
            [format "a%s = %.6g" $label [mean $as]] \
            [format "delay%s_t = %.6g" $label [mean [lmap figure $figures {dict get $figure delay}]]] \
            [format "leak%s_per_period = %.6g" $label [mean [lmap figure $figures {dict get $figure leak}]]] \
            [format "overshoot%s_pct = %.6g" $label $overshoot] \
            [format "phases%s = %d" $label [llength $figures]] \
            [format "gain%s_spread_pct = %.6g" $label \
                [expr {100.0 * ([tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]) / abs($gain)}]] \
            [format "a%s_spread = %.6g" $label [expr {[tcl::mathfunc::max {*}$as] - [tcl::mathfunc::min {*}$as]}]]

        # doubled pulses of this label
        foreach double $doubles {
            lassign $double other copy start
            if {$other ne $label} {
                continue
            }
            set single {}
            foreach item $kept {
                if {[lindex $item 0] == $start} {
                    set single [lindex $item 1]
                }
            }
            if {$single eq {}} {
                error "no kept -pulse of label $label at $start to compare $copy with"
            }
            set result [measure $wave $copy $start [expr {2 * $height}] $edges]
            set count [flips $wave $copy [dict get $references $label] $falls [dict get $result edges] $vdd]
            if {$count > 0} {
                error "$copy differs from the reference in $count of the first 6 periods, so its linearity is not shown"
            }
            lappend lines [format "linearity%s_pct = %.6g" $label [linearity $single $result]]
        }
    }
    foreach double $doubles {
        if {[lindex $double 0] ni $labels} {
            error "-double of label [lindex $double 0], which has no -pulse"
        }
    }
    lappend lines [format "overshoot_pct = %.6g" $worst]
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop_response::main $argv} message]} {
        puts stderr "loop_response: $message"
        exit 1
    }
}
