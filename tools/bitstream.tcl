# ------------------------------------------------------------------------------
# bitstream.tcl   DC bit density and wake-up of DOUT
# ------------------------------------------------------------------------------

namespace eval bitstream {
    variable periods 366
    variable window  256
    variable running 64
    variable band    0.05
    # the overload detector acts at 52 to 59 equal bits over the corners and
    # never before 42 (rows overload_clear_run and overload_clear_run_zeros)
    variable clear_run 42
}

# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

proc bitstream::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Column name to list of values
proc bitstream::read_wave {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "$path is empty"
    }
    if {[lindex $names 0] ne "time"} {
        error "$path: header does not start with time"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]

    set number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $count} {
            error "$path line $number: [llength $fields] fields, header has $count"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number: not a number: $field"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne {} && $time <= $previous} {
            error "$path line $number: time $time does not increase"
        }
        set previous $time
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [lindex $fields $i]
        }
    }
    if {$previous eq {}} {
        error "$path has no data rows"
    }

    set wave [dict create]
    foreach name $names values $columns {
        dict set wave $name $values
    }
    return $wave
}

proc bitstream::column {wave name} {
    if {![dict exists $wave $name]} {
        error "no column $name (columns: [dict keys $wave])"
    }
    return [dict get $wave $name]
}

# Crossings of level in one direction (rise or fall) as {time index} pairs,
# each lying between samples index and index + 1
proc bitstream::crossings {times values level direction} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set index 0
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set high0 [expr {$v0 > $level}]
        set high1 [expr {$v1 > $level}]
        if {$high0 != $high1 && $high1 == ($direction eq "rise")} {
            lappend result [list [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}] $index]
        }
        set t0 $t1
        set v0 $v1
        incr index
    }
    return $result
}

proc bitstream::interpolate {times values index time} {
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    set t1 [lindex $times $index+1]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# {time y} at the first count falling edges of the clock after enable
proc bitstream::sample {wave clock dout vdd enable count} {
    set times  [column $wave time]
    set clocks [column $wave $clock]
    set douts  [column $wave $dout]

    # falling edges after EN
    set edges {}
    foreach edge [crossings $times $clocks [expr {$vdd / 2.0}] fall] {
        if {[lindex $edge 0] > $enable} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < $count} {
        error "found [llength $edges] falling edges of $clock after EN, need $count"
    }

    # DOUT at each edge
    set samples {}
    foreach edge [lrange $edges 0 $count-1] {
        lassign $edge time index
        set level [interpolate $times $douts $index $time]
        if {$level < 0.2 * $vdd} {
            lappend samples [list $time -1]
        } elseif {$level > 0.8 * $vdd} {
            lappend samples [list $time 1]
        } else {
            error [format "%s is %.4g V at %.9g s, between the logic levels" $dout $level $time]
        }
    }
    return $samples
}

# Logic level of a column at a time, or an error between the levels
proc bitstream::level {times values index time vdd name} {
    set level [interpolate $times $values $index $time]
    if {$level < 0.2 * $vdd} {
        return 0
    } elseif {$level > 0.8 * $vdd} {
        return 1
    }
    error [format "%s is %.4g V at %.9g s, between the logic levels" $name $level $time]
}

# Every sampled bit must equal DOUT at delay after the rising edge before it
# and Q at the sampling edge, so that a latch that flipped within the period
# is caught.
proc bitstream::check_latches {wave clock dout q vdd samples delay} {
    set times  [column $wave time]
    set douts  [column $wave $dout]
    set qs     [column $wave $q]
    set rises  [crossings $times [column $wave $clock] [expr {$vdd / 2.0}] rise]
    set period [expr {[lindex $rises 1 0] - [lindex $rises 0 0]}]
    foreach sample $samples {
        lassign $sample time y
        set bit [expr {$y > 0}]
        set previous [lsearch -index 0 -real -bisect $rises $time]
        if {$previous < 0 || $time - [lindex $rises $previous 0] > $period} {
            error [format "no rising edge of %s in the period before %.9g s" $clock $time]
        }
        set early [expr {[lindex $rises $previous 0] + $delay}]
        set index [lsearch -real -bisect $times $early]
        if {[level $times $douts $index $early $vdd $dout] != $bit} {
            error [format "%s at %.9g s differs from %s at %.9g s" $dout $time $dout $early]
        }
        set index [lsearch -real -bisect $times $time]
        if {[level $times $qs $index $time $vdd $q] != $bit} {
            error [format "%s at %.9g s differs from %s" $q $time $dout]
        }
    }
}

# Every rise of OVL must follow a run of at least clear_run equal bits. The
# detector shares the bit of each period while CLK is low, so a run that
# ends with bit k - 1 raises OVL before the falling edge that samples bit k.
# OVL is read at the sampling edges; returns a {time run} pair for each
# edge at which OVL is first high, with the run that ends at the bit before.
proc bitstream::clears {wave ovl vdd samples} {
    variable clear_run
    set times [column $wave time]
    set levels [column $wave $ovl]
    set result {}
    set run 0
    set before 0
    set high 0
    foreach sample $samples {
        lassign $sample time y
        set index [lsearch -real -bisect $times $time]
        set now [level $times $levels $index $time $vdd $ovl]
        if {$now && !$high} {
            if {$run < $clear_run} {
                error [format "%s rose before the falling edge at %.9g s after only %d equal\
                    bits in a row (the detector needs %d)" $ovl $time $run $clear_run]
            }
            lappend result [list $time $run]
        }
        set high $now
        set run [expr {$y == $before ? $run + 1 : 1}]
        set before $y
    }
    return $result
}

# DOUT at count falling edges of clock after enable, as bits of -1 and +1,
# with the checks of the modulator testbenches: with q, every bit must agree
# with Q and with DOUT after t_d; with ovl, every clear must follow a run of
# clear_run equal bits. Returns the bits and the number of clears.
proc bitstream::record {path clock dout vdd enable count {q {}} {ovl {}}} {
    set wave [read_wave $path]
    set samples [sample $wave $clock $dout $vdd $enable $count]
    if {$q ne {}} {
        check_latches $wave $clock $dout $q $vdd $samples 0.5e-6
    }
    set clears {}
    if {$ovl ne {}} {
        set clears [clears $wave $ovl $vdd $samples]
    }
    return [list [lmap sample $samples {lindex $sample 1}] [llength $clears]]
}

# Triangular weights w_j = min(j + 1, 256 - j), j = 0..255, over the last 256
# periods of the record (periods 110 to 365 of the usual 366).
proc bitstream::density {ys} {
    variable window
    set first [expr {[llength $ys] - $window}]
    set sum 0
    set total 0
    for {set j 0} {$j < $window} {incr j} {
        set weight [expr {min($j + 1, $window - $j)}]
        incr sum [expr {$weight * [lindex $ys $first+$j]}]
        incr total $weight
    }
    return [expr {double($sum) / $total}]
}

# Index of the falling edge that samples the last bit of the earliest
# 64-period window from which on every running mean stays in the band
proc bitstream::wakeup {samples density} {
    variable running
    variable band
    set ys [lmap sample $samples {lindex $sample 1}]
    set sum [::tcl::mathop::+ {*}[lrange $ys 0 $running-1]]
    set settled {}
    for {set k [expr {$running - 1}]} {$k < [llength $ys]} {incr k} {
        if {$k >= $running} {
            incr sum [expr {[lindex $ys $k] - [lindex $ys $k-$running]}]
        }
        if {abs(double($sum) / $running - $density) > $band} {
            set settled {}
        } elseif {$settled eq {}} {
            set settled $k
        }
    }
    if {$settled eq {}} {
        error [format "no wake-up: the last %d-period mean is more than %g from the density %.4f" \
            $running $band $density]
    }
    return $settled
}

# Largest distance of a 64-period running mean from the density, over the
# windows that end after the one that ends at index settled
proc bitstream::spread {ys density settled} {
    variable running
    set largest 0.0
    for {set k [expr {$settled + 1}]} {$k < [llength $ys]} {incr k} {
        set sum [::tcl::mathop::+ {*}[lrange $ys $k-[expr {$running - 1}] $k]]
        set largest [expr {max($largest, abs(double($sum) / $running - $density))}]
    }
    return $largest
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Options that take a value are listed in defaults, where {} marks a required
# one. Flags take no value and default to 0.
proc bitstream::options {arguments defaults flags numeric} {
    set options $defaults
    foreach flag $flags {
        dict set options $flag 0
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {$name in $flags} {
            dict set options $name 1
        } elseif {[dict exists $defaults $name]} {
            if {[llength $arguments] == 0} {
                error "$name needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $name $value
        } else {
            error "unknown option $name"
        }
    }
    dict for {name value} $options {
        if {$value eq {} && $name eq "-vdd"} {
            error "no -vdd given and SIGNOFF_VDD is not set"
        }
        if {$value eq {}} {
            error "missing $name"
        }
        if {$name in $numeric && ![is_number $value]} {
            error "$name is not a number: $value"
        }
    }
    return $options
}

proc bitstream::default_vdd {} {
    if {[info exists ::env(SIGNOFF_VDD)]} {
        return $::env(SIGNOFF_VDD)
    }
    return {}
}

# Samples and density of one DOUT column, as the command line options give them
proc bitstream::stream {wave options column} {
    variable periods
    set count [dict get $options -periods]
    if {$count == 0} {
        set count $periods
    }
    set samples [sample $wave [dict get $options -clock] $column \
        [dict get $options -vdd] [dict get $options -enable] $count]
    return [list $samples [density [lmap sample $samples {lindex $sample 1}]]]
}

proc bitstream::main {arguments} {
    if {[llength $arguments] == 0} {
        error "usage: bitstream.tcl FILE -dout COLUMN -ideal Y -enable SECONDS\
            ?-clock COLUMN? ?-vdd VOLTS? ?-wakeup? ?-reference COLUMN? ?-q COLUMN?\
            ?-q_reference COLUMN? ?-periods N? ?-overload COLUMN?"
    }
    set options [options [lrange $arguments 1 end] \
        [list -dout {} -ideal {} -enable {} -clock v(clk) -vdd [default_vdd] -reference none \
            -q none -q_reference none -periods 0 -overload none] \
        {-wakeup} {-enable -vdd -periods}]

    set wave [read_wave [lindex $arguments 0]]

    # a burst too short for a density: only its latches are checked
    if {[dict get $options -ideal] eq "check"} {
        if {[dict get $options -q] eq "none"} {
            error "-ideal check needs -q"
        }
        set samples [sample $wave [dict get $options -clock] [dict get $options -dout] \
            [dict get $options -vdd] [dict get $options -enable] [dict get $options -periods]]
        latches $wave $options [dict get $options -dout] [dict get $options -q] $samples
        overload $wave $options $samples
        puts [format "checked_periods = %d" [llength $samples]]
        return
    }
    if {![is_number [dict get $options -ideal]]} {
        error "-ideal is not a number: [dict get $options -ideal]"
    }

    lassign [stream $wave $options [dict get $options -dout]] samples density
    latches $wave $options [dict get $options -dout] [dict get $options -q] $samples
    overload $wave $options $samples
    puts [format "density_error_pct = %.4f" [expr {100.0 * ($density - [dict get $options -ideal])}]]

    # a second stream of the same run, against which the density is compared
    set reference [dict get $options -reference]
    if {$reference ne "none"} {
        lassign [stream $wave $options $reference] other_samples other
        latches $wave $options $reference [dict get $options -q_reference] $other_samples
        puts [format "density_delta_pct = %.4f" [expr {100.0 * ($density - $other)}]]
    }

    if {[dict get $options -wakeup]} {
        set settled [wakeup $samples $density]
        set time [lindex $samples $settled 0]
        puts [format "wakeup_ms = %.4f" [expr {1e3 * ($time - [dict get $options -enable])}]]
        set ys [lmap sample $samples {lindex $sample 1}]
        puts [format "spread = %.4f" [spread $ys $density $settled]]
    }
}

# DOUT 0.5 us after each rising edge, well after t_d, and Q at the sampling
# edge must both agree with the sampled bit
proc bitstream::latches {wave options dout q samples} {
    if {$q ne "none"} {
        check_latches $wave [dict get $options -clock] $dout $q [dict get $options -vdd] $samples 0.5e-6
    }
}

# With -overload, each clear of the record must follow a run of equal bits
# long enough for the detector, and their number is printed
proc bitstream::overload {wave options samples} {
    set ovl [dict get $options -overload]
    if {$ovl ne "none"} {
        set clears [clears $wave $ovl [dict get $options -vdd] $samples]
        puts [format "clears = %d" [llength $clears]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bitstream::main $argv} message]} {
        puts stderr "bitstream: $message"
        exit 1
    }
}
