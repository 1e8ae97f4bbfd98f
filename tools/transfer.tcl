# ------------------------------------------------------------------------------
# transfer.tcl   First integrator transfer and state limits
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bitstream.tcl]

namespace eval transfer {
    namespace path ::bitstream

    # windows of tb/transfer.spice: sensor steps of 50 us and state steps of
    # 20 us from 60 us, each read over its last fifth
    variable sense_levels {-90e-9 -60e-9 -30e-9 0 30e-9 60e-9 90e-9}
    variable sense_start  60e-6
    variable sense_width  50e-6
    variable swing_levels {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4}
    variable swing_start  60e-6
    variable swing_width  20e-6

    variable full_scale 100e-9

    # a translinear loop has left its region where the current into a held
    # state has moved by this share of the G10 (or G20 plus G21) current
    variable departure 0.1
}

# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

# Mean of a column over [from, to] by the trapezoid rule
proc transfer::mean {wave name from to} {
    set times [column $wave time]
    set values [column $wave $name]
    set first [lsearch -real -bisect $times $from]
    set last [lsearch -real -bisect $times $to]
    if {$first < 0 || $last >= [llength $times] - 1 || $last <= $first} {
        error [format "%s has no samples from %.6g to %.6g s" $name $from $to]
    }
    set previous_time $from
    set previous_value [interpolate $times $values $first $from]
    set area 0.0
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [interpolate $times $values $last $to]
    set area [expr {$area + 0.5 * ($value + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Least-squares coefficients of values against the columns of rows, by the
# normal equations and Gauss-Jordan elimination with partial pivoting
proc transfer::least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "[llength $rows] points for $size coefficients"
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend matrix $line
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the fit is singular"
        }
        set line [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $line
        set scale [lindex $line $column]
        set line [lmap entry $line {expr {$entry / $scale}}]
        lset matrix $column $line
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [lindex $matrix $i $column]
            set other [lindex $matrix $i]
            lset matrix $i [lmap a $other b $line {expr {$a - $factor * $b}}]
        }
    }
    return [lmap line $matrix {lindex $line end}]
}

# First u at which values, relative to reference(u), have moved by departure
# from their value at u = 0, linearly interpolated between steps
proc transfer::edge {swings errors} {
    variable departure
    set start [lindex $errors 0]
    set previous_swing [lindex $swings 0]
    set previous 0.0
    foreach swing [lrange $swings 1 end] error [lrange $errors 1 end] {
        set moved [expr {abs($error - $start)}]
        if {$moved >= $departure} {
            return [expr {$previous_swing + ($departure - $previous) / ($moved - $previous) \
                * ($swing - $previous_swing)}]
        }
        set previous_swing $swing
        set previous $moved
    }
    error [format "the held state reached %.3g V with its current within %g of the law" \
        [lindex $swings end] $departure]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Input transfer: the difference of the currents fed to X1P and X1N against
# the difference of the node currents, both DAC states, fitted as
# g (d + c2 d^2 / FS + c3 d^3 / FS^2) + c0
proc transfer::input {wave} {
    variable sense_levels
    variable sense_start
    variable sense_width
    variable full_scale
    set rows {}
    set feeds {}
    set dac_rows {}
    set dac_zero {}
    set dac_one {}
    set k 0
    foreach level $sense_levels {
        set to [expr {$sense_start + ($k + 1) * $sense_width}]
        set from [expr {$to - 0.2 * $sense_width}]
        set seen [expr {2.0 * [mean $wave v(sense) $from $to]}]
        if {abs($seen - $level) > 1e-12} {
            error [format "the sensor reads %.4g A in window %d, not %.4g A" $seen $k $level]
        }
        foreach suffix {z o} {
            set d [expr {[mean $wave node_p_$suffix $from $to] - [mean $wave node_n_$suffix $from $to]}]
            set x [expr {$d / $full_scale}]
            lappend rows [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}]]
            lappend feeds [expr {([mean $wave feed_p_$suffix $from $to] \
                - [mean $wave feed_n_$suffix $from $to]) / $full_scale}]
        }
        lappend dac_rows [list 1.0 [expr {$level / $full_scale}]]
        lappend dac_zero [mean $wave dac_z $from $to]
        lappend dac_one [mean $wave dac_o $from $to]
        incr k
    }
    lassign [least_squares $rows $feeds] c0 c1 c2 c3
    if {$c1 <= 0} {
        error "the first integrator's input transfer has gain $c1"
    }

    # largest distance from the straight line, in % of the full-scale feed
    lassign [least_squares [lmap row $rows {lrange $row 0 1}] $feeds] l0 l1
    set worst 0.0
    foreach row $rows feed $feeds {
        set worst [expr {max($worst, abs($feed - $l0 - $l1 * [lindex $row 1]))}]
    }

    lassign [least_squares $dac_rows $dac_zero] zero zero_slope
    lassign [least_squares $dac_rows $dac_one] one one_slope
    return [dict create transfer_gain $c1 curve2 [expr {$c2 / $c1}] curve3 [expr {$c3 / $c1}] \
        transfer_residual_pct [expr {100.0 * $worst / $l1}] \
        dac_zero_slope [expr {$zero_slope / $zero}] dac_one_slope [expr {$one_slope / $one}]]
}

# n U_T / w from the discharge of X1N in the scale copy, which grows from
# I_C1 to I_C1 exp(u / scale). The first step is used alone, because the
# discharge device nears moderate inversion at the larger steps and its
# slope falls.
proc transfer::scale {wave discharge} {
    variable swing_levels
    set values [swing_means $wave scale_n]
    set u [lindex $swing_levels 1]
    set ratio [expr {1.0 - ([lindex $values 1] - [lindex $values 0]) / $discharge}]
    if {$ratio <= 1.0} {
        error "the discharge of X1N does not grow with X1P (ratio $ratio)"
    }
    return [expr {$u / log($ratio)}]
}

proc transfer::swing_means {wave name} {
    variable swing_levels
    variable swing_start
    variable swing_width
    set result {}
    set k 0
    foreach level $swing_levels {
        set to [expr {$swing_start + ($k + 1) * $swing_width}]
        set from [expr {$to - 0.25 * $swing_width}]
        set seen [mean $wave v(swing) $from $to]
        if {abs($seen - $level) > 1e-6} {
            error [format "the state swing reads %.4g V in window %d, not %.4g V" $seen $k $level]
        }
        lappend result [mean $wave $name $from $to]
        incr k
    }
    return $result
}

# Swing at which the rising half of a held state leaves its region: its
# current against reference exp(-u / scale), less the share at u = 0
proc transfer::limit {wave name reference scale} {
    variable swing_levels
    set errors [lmap u $swing_levels feed [swing_means $wave $name] {
        expr {$feed / ($reference * exp(-$u / $scale))}
    }]
    return [edge $swing_levels $errors]
}

# Time from start at which values first reach 63.2 % of the way from
# initial to final
proc transfer::settling {times values start initial final} {
    set index [lsearch -real -bisect $times $start]
    if {$index < 0} {
        error [format "no sample before %.6g s" $start]
    }
    set target [expr {$initial + 0.632 * ($final - $initial)}]
    set rising [expr {$final > $initial}]
    set previous_time [lindex $times $index]
    set previous [lindex $values $index]
    foreach time [lrange $times $index+1 end] value [lrange $values $index+1 end] {
        if {($rising && $value >= $target) || (!$rising && $value <= $target)} {
            return [expr {$previous_time + ($target - $previous) / ($value - $previous) \
                * ($time - $previous_time) - $start}]
        }
        set previous_time $time
        set previous $value
    }
    error [format "the step at %.6g s never reached 63 %% of its change" $start]
}

# Lag of the G10 output mirror at each sensor step of the zero and one
# copies: the settling time of the current fed to the held state less that
# of the input diode's current, which is read from V(INP) through the
# diode's own law between the two levels. With the states held at V_S, the
# G10 output is the transfer's gain times the node current. Fitted as a
# fixed lag tau0 plus a diode K dI/dt = I (I_G10 - I), whose 63 % time for
# a step from I0 to I1 is (K / I1) ln((I1 / I0 - 1) / (I1 / I - 1)) with I
# at 63 % of the way.
proc transfer::mirror {wave gain} {
    variable sense_levels
    variable sense_start
    variable sense_width
    set times [column $wave time]
    set rows {}
    set lags {}
    set points {}
    foreach suffix {z o} {
        foreach half {p n} {
            set voltages [column $wave v(in${half}_$suffix)]
            set feeds [column $wave feed_${half}_$suffix]
            for {set k 1} {$k < [llength $sense_levels]} {incr k} {
                set step [expr {$sense_start + $k * $sense_width + 0.5e-6}]
                set before [list [expr {$step - 10e-6}] [expr {$step - 0.5e-6}]]
                set after [list [expr {$step + 0.8 * $sense_width - 0.5e-6}] \
                    [expr {$step + $sense_width - 0.5e-6}]]
                lassign [lmap window [list $before $after] {
                    mean $wave v(in${half}_$suffix) {*}$window}] v0 v1
                lassign [lmap window [list $before $after] {
                    mean $wave node_${half}_$suffix {*}$window}] i0 i1
                lassign [lmap window [list $before $after] {
                    mean $wave feed_${half}_$suffix {*}$window}] f0 f1
                set slope [expr {($v1 - $v0) / log($i1 / $i0)}]
                set diode [lmap v $voltages {expr {$i0 * exp(($v - $v0) / $slope)}}]
                set node [settling $times $diode [expr {$step - 0.5e-6}] $i0 $i1]
                set fed [settling $times $feeds [expr {$step - 0.5e-6}] $f0 $f1]
                set start [expr {$gain * $i0}]
                set output [expr {$gain * $i1}]
                if {$start <= 0 || $output <= 0} {
                    error "the G10 output reads $start A and $output A"
                }
                set middle [expr {$start + 0.632 * ($output - $start)}]
                lappend rows [list 1.0 [expr {log(($output / $start - 1.0) / ($output / $middle - 1.0)) \
                    / $output}]]
                lappend lags [expr {$fed - $node}]
            }
        }
    }
    lassign [least_squares $rows $lags] fixed constant
    set worst 0.0
    foreach row $rows lag $lags {
        set worst [expr {max($worst, abs($lag - $fixed - $constant * [lindex $row 1]) / $lag)}]
    }
    return [dict create mirror_fixed_us [expr {1e6 * $fixed}] mirror_constant $constant \
        mirror_fit_pct [expr {100.0 * $worst}]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc transfer::main {arguments} {
    if {[llength $arguments] == 0} {
        error "usage: transfer.tcl FILE -stage1 AMPS -stage2 AMPS -discharge AMPS"
    }
    set options [options [lrange $arguments 1 end] {-stage1 {} -stage2 {} -discharge {}} {} \
        {-stage1 -stage2 -discharge}]
    set wave [read_wave [lindex $arguments 0]]

    set figures [input $wave]
    set figures [dict merge $figures [mirror $wave [dict get $figures transfer_gain]]]
    set scale [scale $wave [dict get $options -discharge]]
    dict set figures scale_v $scale
    set first [limit $wave feed1_p [dict get $options -stage1] $scale]
    set second [limit $wave feed2_p [dict get $options -stage2] $scale]
    dict set figures limit1_v $first
    dict set figures limit2_v $second
    dict set figures limit1 [expr {$first / $scale}]
    dict set figures limit2 [expr {$second / $scale}]
    dict for {name value} $figures {
        puts [format "%-21s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {transfer::main $argv} message]} {
        puts stderr "transfer: $message"
        exit 1
    }
}
