# ------------------------------------------------------------------------------
# tools.tcl   Tests of the measurement tools
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set bitstream_tool [file join $root tools bitstream.tcl]
set overshoot_tool [file join $root tools overshoot.tcl]
set loop_response_tool [file join $root tools loop_response.tcl]
set spectrum_tool [file join $root tools spectrum.tcl]
source $overshoot_tool
source $spectrum_tool
source [file join $root tools stress.tcl]

set tclsh [info nameofexecutable]
set scratch [file join /tmp hazlo_tools_[pid]]

set T    10e-6
set vdd  1.8
set edge 5e-9

# Figures are printed with four decimals.
set tolerance 1e-4

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

set suite tools
source [file join $root tests harness.tcl]

# ------------------------------------------------------------------------------
# Running the tools
# ------------------------------------------------------------------------------

# Returns a dict of code, figures and stderr.
proc run {tool args} {
    global tclsh scratch
    set out [file join $scratch stdout]
    set err [file join $scratch stderr]
    set code 0
    if {[catch {exec $tclsh $tool {*}$args > $out 2> $err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "cannot run $tool: $message"
        }
        set code [lindex $status 2]
    }

    set figures [dict create]
    foreach line [split [string trimright [slurp $out] \n] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unexpected output line: $line"
        }
        dict set figures $name $value
    }
    return [dict create code $code figures $figures stderr [string trim [slurp $err]]]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every figure printed must be expected and lie within the tolerance.
proc check_figures {result expected} {
    global tolerance
    set figures [dict get $result figures]
    if {[lsort [dict keys $figures]] ne [lsort [dict keys $expected]]} {
        error "printed {$figures}, expected {$expected}"
    }
    dict for {name value} $expected {
        set actual [dict get $figures $name]
        if {abs($actual - $value) > $tolerance} {
            error "$name = $actual, expected $value"
        }
    }
}

proc expect_pass {result expected} {
    if {[dict get $result code] != 0} {
        error "exit code [dict get $result code]: [dict get $result stderr]"
    }
    if {[dict get $result stderr] ne {}} {
        error "stderr: [dict get $result stderr]"
    }
    check_figures $result $expected
}

proc expect_fail {result message {expected {}}} {
    if {[dict get $result code] != 1} {
        error "exit code [dict get $result code], expected 1"
    }
    if {[string first $message [dict get $result stderr]] < 0} {
        error "stderr \"[dict get $result stderr]\" does not hold \"$message\""
    }
    check_figures $result $expected
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

proc write_rows {path header rows} {
    set channel [open $path w]
    puts $channel " $header"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.9e $value}] {  }]"
    }
    close $channel
}

# Clock at offset seconds into its period, rising at 0 and falling at T/2.
proc clock_level {offset} {
    global T vdd edge
    set half [expr {$T / 2}]
    if {$offset < $edge} {
        return [expr {$vdd * $offset / $edge}]
    } elseif {$offset <= $half} {
        return $vdd
    } elseif {$offset < $half + $edge} {
        return [expr {$vdd * (1 - ($offset - $half) / $edge)}]
    }
    return 0.0
}

# DOUT moves 0.1 us after each rising edge of CLK and EN rises at 1 us. A bit
# x holds DOUT at vdd/2 for its period.
proc stream_wave {path bits {levels {}}} {
    global T vdd edge
    set levels [dict merge [dict create 0 0.0 1 $vdd x [expr {$vdd / 2}]] $levels]
    set offsets [list 0 $edge 100e-9 [expr {100e-9 + $edge}] [expr {$T / 2}] [expr {$T / 2 + $edge}]]
    set rows {}
    set previous [dict get $levels 0]
    set n 0
    foreach bit [split $bits {}] {
        set level [dict get $levels $bit]
        set times [lmap offset $offsets {expr {$n * $T + $offset}}]
        if {$n == 0} {
            set times [lsort -real [concat $times 1e-6 [expr {1e-6 + $edge}]]]
        }
        foreach time $times {
            set offset [expr {$time - $n * $T}]
            set dout [expr {$offset > 100e-9 ? $level : $previous}]
            set enable [expr {$time < 1e-6 ? 0.0 : min($vdd, $vdd * ($time - 1e-6) / $edge)}]
            lappend rows [list $time [clock_level $offset] $enable $dout]
        }
        set previous $level
        incr n
    }
    lappend rows [list [expr {$n * $T}] 0.0 $vdd $previous]
    write_rows $path "time v(clk) v(en) v(dout)" $rows
}

# Rising edges of CLK cross vdd/2 at n T + 2.5 ns, between two samples. The
# common mode and differential voltages are expressions of t and x = t - step.
proc step_wave {path periods common differential} {
    global T edge
    set offsets [list 0 $edge]
    for {set m 1} {$m < 20} {incr m} {
        lappend offsets [expr {$m * $T / 20}]
    }
    lappend offsets [expr {$T / 2 + $edge}]
    set offsets [lsort -real $offsets]

    set rows {}
    for {set n 0} {$n < $periods} {incr n} {
        foreach offset $offsets {
            set time [expr {$n * $T + $offset}]
            set cm [level $common $time]
            set dm [level $differential $time]
            lappend rows [list $time [clock_level $offset] [expr {$cm + $dm / 2}] [expr {$cm - $dm / 2}]]
        }
    }
    write_rows $path "time v(clk) v(x1p) v(x1n)" $rows
}

proc level {expression t} {
    global step T
    set x [expr {$t - $step}]
    expr $expression
}

# ------------------------------------------------------------------------------
# Closed forms, times in clock periods
# ------------------------------------------------------------------------------

proc first_order {x tau} {
    global T
    expr {$x < 0 ? 0.0 : 1 - exp(-$x / ($tau * $T))}
}

# Unit step response with damping zeta and the given damped period
proc second_order {x zeta period} {
    global T
    if {$x < 0} {
        return 0.0
    }
    set damped [expr {2 * acos(-1) / ($period * $T)}]
    set decay [expr {$zeta * $damped / sqrt(1 - $zeta ** 2)}]
    expr {1 - exp(-$decay * $x) * (cos($damped * $x) + $decay / $damped * sin($damped * $x))}
}

# Average over the clock period centred on a peak of the given height and
# curvature (f'' = -curvature height, in periods). Averaging takes curvature
# / 24 off, and the trapezoids over 20 samples a period another curvature /
# 4800. The terms left out are below 1e-6.
proc averaged_peak {height curvature} {
    expr {$height * (1 - $curvature * (1 / 24.0 + 1 / 4800.0))}
}

# The first peak of second_order lies half a damped period after the step,
# centred in its clock period for an odd damped period.
proc second_order_overshoot {zeta period} {
    set natural [expr {2 * acos(-1) / $period / sqrt(1 - $zeta ** 2)}]
    averaged_peak [expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta ** 2))}] [expr {$natural ** 2}]
}

proc bump {x centre width} {
    global T
    expr {exp(-((($x / $T - $centre) / $width) ** 2))}
}

# Triangle of period T, -1 at the rising edges of CLK and +1 at the falling
# ones, with its corners on samples
proc ripple {t} {
    global T
    set phase [expr {$t / $T}]
    set phase [expr {$phase - floor($phase)}]
    expr {1 - 4 * abs($phase - 0.5)}
}

# Humps of alternating sign, one a period, so the period averages alternate
# between +1/2 and -1/2
proc wobble {t} {
    global T
    set phase [expr {$t / $T}]
    set sign [expr {int(floor($phase)) % 2 ? -1 : 1}]
    set phase [expr {$phase - floor($phase)}]
    expr {$sign * (1 - abs(2 * $phase - 1))}
}

# ------------------------------------------------------------------------------
# Case kinds
# ------------------------------------------------------------------------------

# A bit stream case file holds comment lines, among them "# options ...",
# "# expect NAME VALUE ..." and "# error TEXT", and then the bits.
proc read_case {path} {
    set spec [dict create options {} expect {} error {}]
    set bits {}
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^#\s*(options|expect|error)\s+(.*)$} $line -> key value]} {
            dict set spec $key [string trim $value]
        } elseif {![string match #* $line]} {
            append bits [string trim $line]
        }
    }
    close $channel
    if {![regexp {^[01x]+$} $bits]} {
        error "[file tail $path]: bits other than 0, 1 and x"
    }
    if {[dict get $spec expect] eq {} && [dict get $spec error] eq {}} {
        error "[file tail $path]: neither expect nor error given"
    }
    dict set spec bits $bits
    return $spec
}

# Pass with the expected figures, or fail with the message where one is given
proc expect_either {result expected message} {
    if {$message eq {}} {
        expect_pass $result $expected
    } else {
        expect_fail $result $message $expected
    }
}

proc stream_case {name bits arguments expected {message {}} {levels {}}} {
    global scratch bitstream_tool
    set wave [file join $scratch $name.txt]
    stream_wave $wave $bits $levels
    expect_either [run $bitstream_tool $wave -dout v(dout) -enable 1e-6 -vdd 1.8 {*}$arguments] \
        $expected $message
}

# Two streams of the same run in one file: v(dout) and v(ref).
proc pair_case {name bits reference arguments expected {message {}}} {
    global scratch bitstream_tool
    set first [file join $scratch $name.a.txt]
    set second [file join $scratch $name.b.txt]
    stream_wave $first $bits
    stream_wave $second $reference
    set rows {}
    foreach a [lrange [split [string trimright [slurp $first] \n] \n] 1 end] \
            b [lrange [split [string trimright [slurp $second] \n] \n] 1 end] {
        lappend rows [concat $a [lindex $b 3]]
    }
    set wave [file join $scratch $name.txt]
    write_rows $wave "time v(clk) v(en) v(dout) v(ref)" $rows
    expect_either [run $bitstream_tool $wave -dout v(dout) -enable 1e-6 -vdd 1.8 {*}$arguments] \
        $expected $message
}

proc garbled {name lines} {
    global scratch
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

proc fault_case {name path message {arguments {}}} {
    global bitstream_tool
    case $name [list apply {{tool path message arguments} {
        expect_fail [run $tool $path -dout v(dout) -ideal 0.5 -enable 1e-6 -vdd 1.8 {*}$arguments] $message
    }} $bitstream_tool $path $message $arguments]
}

proc overshoot_case {name periods common expected {message {}} {arguments {}}} {
    case $name [list apply {{name periods common expected message arguments} {
        global scratch overshoot_tool step differential
        set wave [file join $scratch $name.txt]
        step_wave $wave $periods $common $differential
        set result [run $overshoot_tool $wave -plus v(x1p) -minus v(x1n) -step $step -vdd 1.8 {*}$arguments]
        if {$message eq {}} {
            expect_pass $result [list overshoot_pct $expected]
        } else {
            expect_fail $result $message
        }
    }} $name $periods $common $expected $message $arguments]
}

proc overshoot_fault {name path message {arguments {}}} {
    global overshoot_tool step
    case $name [list apply {{tool path message arguments step} {
        expect_fail [run $tool $path -plus v(x1p) -minus v(x1n) -step $step -vdd 1.8 {*}$arguments] $message
    }} $overshoot_tool $path $message $arguments $step]
}

# ------------------------------------------------------------------------------
# Loop filter pulse responses
# ------------------------------------------------------------------------------

# Each copy's response follows an ideal k (1 + a sT)/(sT)^2 with delay tau and
# a leak that starts at edge 2, so that the figures are exact. u is the time
# from the clock edge at the pulse start, in periods. Keys: k (mV/nA), a, tau
# (periods), leak, bump (a sine-squared hump on dV1 from edge 2 to edge 3,
# peaking between them, as a fraction of dV1[2]), scale (2 for a doubled
# pulse), distortion (relative error of dV2) and residual (dV1 before the
# pulse, as a fraction of dV1[2]).
set response_height 0.2
set response_defaults {k 2.5 a 0.6 tau 0.25 leak 0.004 bump 0 scale 1 distortion 0 residual 0}

proc response_values {u parameters} {
    global response_height
    dict with parameters {}
    set level [expr {4e-3 * $scale}]
    set slope [expr {1e-3 * $k * $response_height * $scale}]

    if {$u < 0} {
        set first [expr {$residual * $level}]
    } elseif {$u < $tau} {
        set first 0.0
    } elseif {$u < $tau + 1} {
        set first [expr {$level * ($u - $tau)}]
    } elseif {$u < 2} {
        set first $level
    } else {
        set first [expr {$level * (1 - $leak) ** ($u - 2)}]
    }
    if {$u >= 2 && $u <= 3} {
        set first [expr {$first + $bump * $level * sin(acos(-1) * ($u - 2)) ** 2}]
    }

    set v [expr {$u - $tau}]
    if {$v < 0} {
        set second 0.0
    } elseif {$v < 1} {
        set second [expr {$slope * ($v ** 2 / 2 + $a * $v)}]
    } else {
        set second [expr {$slope * ($v - 0.5 + $a)}]
    }
    return [list $first [expr {$second * (1 + $distortion)}]]
}

# Copies are {name start parameters flips}, flips being the periods from the
# pulse start in which the copy's DOUT differs from the references'. Both
# references, r0 and r40, repeat 0110. Rows fall on every clock edge crossing,
# every fortieth of a period and the middle of each period.
proc response_wave {path periods copies} {
    global T vdd response_defaults
    set offsets [list 0 2.5e-9 5e-9 [expr {$T / 2 + 2.5e-9}] [expr {$T / 2 + 5e-9}]]
    for {set m 1} {$m < 40} {incr m} {
        lappend offsets [expr {$m * $T / 40}]
    }
    set offsets [lsort -real $offsets]

    set header "time v(clk) v(dout_r0) v(dout_r40)"
    foreach copy $copies {
        set name [lindex $copy 0]
        append header " v(dout_$name) d1_$name d2_$name"
    }

    set rows {}
    for {set n 0} {$n < $periods} {incr n} {
        foreach offset $offsets {
            set time [expr {$n * $T + $offset}]
            set period [expr {int(floor(($time - 100e-9) / $T))}]
            set bit [expr {[string index 0110 [expr {$period % 4}]] ? $vdd : 0.0}]
            set row [list $time [clock_level $offset] $bit $bit]
            foreach copy $copies {
                lassign $copy name start parameters flips
                set first [expr {round($start / $T)}]
                set mine [expr {($period - $first) in $flips ? $vdd - $bit : $bit}]
                set u [expr {($time - $start - 2.5e-9) / $T}]
                lappend row $mine {*}[response_values $u [dict merge $response_defaults $parameters]]
            }
            lappend rows $row
        }
    }
    write_rows $path $header $rows
}

proc response_run {path arguments} {
    global loop_response_tool response_height
    run $loop_response_tool $path -vdd 1.8 -height $response_height {*}$arguments
}

# Every figure printed must be expected and lie within 1e-3 of it, relative
# (1e-6 absolute near zero).
proc check_relative {result expected} {
    set figures [dict get $result figures]
    if {[lsort [dict keys $figures]] ne [lsort [dict keys $expected]]} {
        error "printed {$figures}, expected {$expected}"
    }
    dict for {name value} $expected {
        set actual [dict get $figures $name]
        if {abs($actual - $value) > 1e-3 * abs($value) + 1e-6} {
            error "$name = $actual, expected $value"
        }
    }
}

# The figures of one label, for results from a single pulse each
proc label_figures {label gain a delay leak overshoot {phases 1} {gain_spread 0} {a_spread 0}} {
    dict create gain${label}_mv_per_na $gain a$label $a delay${label}_t $delay \
        leak${label}_per_period $leak overshoot${label}_pct $overshoot phases$label $phases \
        gain${label}_spread_pct $gain_spread a${label}_spread $a_spread
}

# Passes with the expected figures, and with the note on stderr where one is
# given
proc response_case {name periods copies arguments expected {note {}}} {
    case $name [list apply {{name periods copies arguments expected note} {
        global scratch
        set wave [file join $scratch $name.txt]
        response_wave $wave $periods $copies
        set result [response_run $wave $arguments]
        if {[dict get $result code] != 0} {
            error "exit code [dict get $result code]: [dict get $result stderr]"
        }
        set text [dict get $result stderr]
        if {($note eq {} && $text ne {}) || ($note ne {} && [string first $note $text] < 0)} {
            error "stderr \"$text\", expected \"$note\""
        }
        check_relative $result $expected
    }} $name $periods $copies $arguments $expected $note]
}

proc response_fault {name periods copies arguments message} {
    case $name [list apply {{name periods copies arguments message} {
        global scratch
        set wave [file join $scratch $name.txt]
        response_wave $wave $periods $copies
        expect_fail [response_run $wave $arguments] $message
    }} $name $periods $copies $arguments $message]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

file mkdir $scratch
try {
    # Bit stream case files

    set files [lsort [glob -nocomplain -directory $cases *.bits]]
    if {[llength $files] == 0} {
        error "no bit stream cases in $cases"
    }
    foreach path $files {
        set name [file rootname [file tail $path]]
        case $name [list apply {{path name} {
            set spec [read_case $path]
            stream_case $name [dict get $spec bits] [dict get $spec options] \
                [dict get $spec expect] [dict get $spec error]
        }} $path $name]
    }

    # Levels just inside and outside 0.2 vdd and 0.8 vdd
    set ones [string repeat 1 366]
    set zeros [string repeat 0 366]
    case weak_high {stream_case weak_high $ones {-ideal 1} {density_error_pct 0} {} {1 1.45}}
    case weak_low {stream_case weak_low $zeros {-ideal -1} {density_error_pct 0} {} {0 0.35}}
    case bad_high {stream_case bad_high $ones {-ideal 1} {} {is 1.43 V at} {1 1.43}}
    case bad_low {stream_case bad_low $zeros {-ideal -1} {} {is 0.37 V at} {0 0.37}}

    # Density against a second stream of the same run, in both orders
    set plus_half [string repeat 0111 92]
    set minus_half [string repeat 0001 92]
    case delta_up {pair_case delta_up $plus_half $minus_half {-ideal 0.5 -reference v(ref)} \
        {density_error_pct 0 density_delta_pct 100}}
    case delta_down {pair_case delta_down $minus_half $plus_half {-ideal -0.5 -reference v(ref)} \
        {density_error_pct 0 density_delta_pct -100}}
    case delta_half {pair_case delta_half $plus_half [string repeat 01 184] {-ideal 0.5 -reference v(ref)} \
        {density_error_pct 0 density_delta_pct 50}}
    case delta_missing {pair_case delta_missing $plus_half $minus_half {-ideal 0.5 -reference v(other)} \
        {density_error_pct 0} "no column v(other)"}

    # Sampling edge

    # DOUT returns to zero after each falling edge, so rising edges see only zeros.
    case swapped_edge {
        set wave [bitstream::read_wave [file join $cases swapped_edge.wrdata]]
        set samples [bitstream::sample $wave v(clk) v(dout) 1.8 1e-6 5]
        set expected {{5.0025e-6 1} {15.0025e-6 -1} {25.0025e-6 -1} {35.0025e-6 1} {45.0025e-6 1}}
        foreach sample $samples want $expected {
            lassign $sample time y
            if {abs($time - [lindex $want 0]) > 1e-12 || $y != [lindex $want 1]} {
                error "sampled {$samples}, expected {$expected}"
            }
        }
    }

    # Faults in the input file
    set half [file join $scratch half.txt]
    stream_wave $half [string repeat 0111 92]
    set half_lines [split [string trimright [slurp $half] \n] \n]

    fault_case missing_file [file join $scratch nothing.txt] "no such file"
    fault_case empty_file [garbled empty {}] "is empty"
    fault_case header_only [garbled header_only [lrange $half_lines 0 0]] "has no data rows"
    fault_case no_time [garbled no_time [lreplace $half_lines 0 0 " t v(clk) v(en) v(dout)"]] \
        "header does not start with time"
    fault_case short_header [garbled short_header [lreplace $half_lines 0 0 " time v(clk) v(en)"]] \
        "line 2: 4 fields, header has 3"
    fault_case missing_column $half "no column v(dout_pos)" {-dout v(dout_pos)}
    fault_case missing_clock $half "no column v(clk_b)" {-clock v(clk_b)}
    fault_case not_a_number [garbled not_a_number \
        [lreplace $half_lines 500 500 [string map {e 9} [lindex $half_lines 500]]]] \
        "line 501: not a number"
    fault_case nan [garbled nan [lreplace $half_lines 600 600 \
        [lreplace [lindex $half_lines 600] 3 3 nan]]] "line 601: not a number: nan"
    fault_case short_row [garbled short_row \
        [lreplace $half_lines 700 700 [lrange [lindex $half_lines 700] 0 2]]] "line 701: 3 fields, header has 4"
    fault_case cut_row [garbled cut_row [lreplace [lrange $half_lines 0 1200] end end \
        [string range [lindex $half_lines 1200] 0 20]]] "line 1201: 2 fields, header has 4"
    fault_case time_order [garbled time_order \
        [lreplace $half_lines 800 801 [lindex $half_lines 801] [lindex $half_lines 800]]] "line 802: time"
    fault_case repeated_time [garbled repeated_time [linsert $half_lines 900 [lindex $half_lines 900]]] \
        "does not increase"

    # Options and supply
    fault_case unknown_option $half "unknown option -window" {-window 4}
    fault_case bad_number $half "-ideal is not a number: 0.5V" {-ideal 0.5V}

    case missing_ideal {
        expect_fail [run $bitstream_tool $half -dout v(dout) -enable 1e-6 -vdd 1.8] "missing -ideal"
    }

    case vdd_from_environment {
        set env(SIGNOFF_VDD) 1.8
        set result [run $bitstream_tool $half -dout v(dout) -ideal 0.5 -enable 1e-6]
        unset env(SIGNOFF_VDD)
        expect_pass $result {density_error_pct 0}
    }

    case vdd_missing {
        unset -nocomplain env(SIGNOFF_VDD)
        expect_fail [run $bitstream_tool $half -dout v(dout) -ideal 0.5 -enable 1e-6] \
            "no -vdd given and SIGNOFF_VDD is not set"
    }

    # Overshoot cases. The step lies 2.5 ns before the rising edge that starts
    # period 20, which leaves 19 periods before it. The differential part carries
    # ripple and a step of its own, which a tool reading one side alone would
    # take for common mode.
    set step [format %.9e [expr {20 * $T}]]
    set differential {0.3 * [ripple $t] + 0.2 * [first_order $x 3]}

    # Step responses
    overshoot_case first_order_up 220 {0.9 + 0.1 * [first_order $x 5]} 0
    overshoot_case first_order_down 220 {0.9 - 0.1 * [first_order $x 5]} 0
    overshoot_case second_order_up 420 {0.9 + 0.1 * [second_order $x 0.5 101]} \
        [second_order_overshoot 0.5 101]
    overshoot_case second_order_down 420 {1.0 - 0.1 * [second_order $x 0.3 41]} \
        [second_order_overshoot 0.3 41]
    overshoot_case ripple 420 {0.9 + 0.1 * [second_order $x 0.5 101] + 0.05 * [ripple $t]} \
        [second_order_overshoot 0.5 101]

    # A step in the middle of period 20, peaking in the middle of period 40
    overshoot_case mid_period_step 420 {0.9 + 0.1 * [second_order [expr {$x - $T / 2}] 0.5 40]} \
        [second_order_overshoot 0.5 40] {} [list -step [format %.9e [expr {20.5 * $T}]]]

    # A start-up transient that has settled by the last 8 periods before the step
    overshoot_case startup 420 {0.9 - 0.1 * exp(-$t / $T) + 0.1 * [second_order $x 0.5 101]} \
        [second_order_overshoot 0.5 101]

    # A bump 150.5 periods after the step, beyond final and larger or smaller than
    # the first peak
    overshoot_case late_peak_larger 420 \
        {0.9 + 0.1 * [second_order $x 0.7 41] + 0.02 * [bump $x 150.5 10]} \
        [averaged_peak 20 [expr {2 / 10.0 ** 2}]]
    overshoot_case early_peak_larger 420 \
        {0.9 + 0.1 * [second_order $x 0.5 41] + 0.01 * [bump $x 150.5 10]} \
        [second_order_overshoot 0.5 41]

    # Resolution against ripple. The wobble gives period averages of +-5 mV, a
    # sample standard deviation of 5 mV sqrt(8/7), and steps 3 % below and above
    # three times that.
    set sigma [expr {0.005 * sqrt(8 / 7.0)}]
    set small [expr {0.97 * 3 * $sigma}]
    set large [expr {1.03 * 3 * $sigma}]
    overshoot_case step_too_small 220 \
        [format {0.9 + %.17g * [first_order $x 5] + 0.01 * [wobble $t]} $small] {} "not resolved"
    overshoot_case step_resolved 220 \
        [format {0.9 + %.17g * [first_order $x 5] + 0.01 * [wobble $t]} $large] [expr {100 * 0.005 / $large}]

    # Period counts
    overshoot_case short_after 40 {0.9 + 0.1 * [first_order $x 1]} {} \
        "found 20 clock periods after the step, need 24"
    overshoot_case short_after_four 40 {0.9 + 0.1 * [first_order $x 1]} 0 {} {-periods 4}
    overshoot_case short_before 220 {0.9 + 0.1 * [first_order $x 1]} {} \
        "found 5 clock periods before the step, need 8" [list -step [format %.9e [expr {5.5 * $T}]]]
    overshoot_case periods_one 220 {0.9 + 0.1 * [first_order $x 5]} {} \
        "-periods must be an integer of at least 2" {-periods 1}

    # No common-mode step, with and without a differential one
    overshoot_case flat 220 {0.9} {} "not resolved"
    case constant {
        set wave [file join $scratch constant.txt]
        step_wave $wave 220 {0.9} {0.0}
        expect_fail [run $overshoot_tool $wave -plus v(x1p) -minus v(x1n) -step $step -vdd 1.8] "not resolved"
    }

    # Faults in the input file
    set rising [file join $scratch rising.txt]
    step_wave $rising 220 {0.9 + 0.1 * [first_order $x 5]} $differential
    set rising_lines [split [string trimright [slurp $rising] \n] \n]

    overshoot_fault overshoot_missing_file [file join $scratch nothing.txt] "no such file"
    overshoot_fault overshoot_missing_column $rising "no column v(x1m)" {-minus v(x1m)}
    overshoot_fault overshoot_not_a_number [garbled overshoot_not_a_number \
        [lreplace $rising_lines 300 300 [lreplace [lindex $rising_lines 300] 2 2 1.0.0]]] \
        "line 301: not a number: 1.0.0"
    overshoot_fault overshoot_short_row [garbled overshoot_short_row \
        [lreplace $rising_lines 300 300 [lrange [lindex $rising_lines 300] 0 2]]] \
        "line 301: 3 fields, header has 4"
    overshoot_fault overshoot_time_order [garbled overshoot_time_order \
        [lreplace $rising_lines 400 400 [lreplace [lindex $rising_lines 400] 0 0 0.0]]] "line 401: time"

    # Loop filter pulse responses. Pulses start at 3T and 4T; 17 periods hold
    # edge 12 of both.
    set first [expr {3 * $T}]
    set second [expr {4 * $T}]
    set zero [list -reference {0 r0} -pulse [list 0 a0 $first]]

    response_case response_known 17 [list [list a0 $first {} {}]] $zero \
        [dict merge [label_figures 0 2.5 0.6 0.25 0.004 0] {overshoot_pct 0}]
    response_case response_swapped 17 [list [list a0 $first {a 0.25 tau 0.6} {}]] $zero \
        [dict merge [label_figures 0 2.5 0.25 0.6 0.004 0] {overshoot_pct 0}]
    response_case response_gain_doubled 17 [list [list a0 $first {k 5.0} {}]] $zero \
        [dict merge [label_figures 0 5.0 0.6 0.25 0.004 0] {overshoot_pct 0}]

    # Two phases are averaged, and the spreads span them.
    set phases [list [list a0 $first {k 2.0 a 0.5 tau 0.2 leak 0.002} {}] \
        [list b0 $second {k 3.0 a 0.7 tau 0.3 leak 0.006} {}]]
    set both [list -reference {0 r0} -pulse [list 0 a0 $first] -pulse [list 0 b0 $second]]
    response_case response_mean 17 $phases $both \
        [dict merge [label_figures 0 2.5 0.6 0.25 0.004 0 2 40 0.2] {overshoot_pct 0}]

    # Overshoot is that of a label's mean response, and overshoot_pct the worst
    # label, first and last.
    proc humps {zero forty} {
        global first second
        set copies {}
        foreach name {a0 b0 a40 b40} start [list $first $second $first $second] bump [concat $zero $forty] {
            lappend copies [list $name $start [list leak 0 bump $bump] {}]
        }
        return $copies
    }
    set humped [list -reference {0 r0} -reference {40 r40} \
        -pulse [list 0 a0 $first] -pulse [list 0 b0 $second] \
        -pulse [list 40 a40 $first] -pulse [list 40 b40 $second]]
    response_case response_worst_label_last 17 [humps {0.05 0.03} {0.02 0.08}] $humped \
        [dict merge [label_figures 0 2.5 0.6 0.25 0 4 2] [label_figures 40 2.5 0.6 0.25 0 5 2] \
            {overshoot_pct 5}]
    response_case response_worst_label_first 17 [humps {0.08 0.02} {0.05 0.03}] $humped \
        [dict merge [label_figures 0 2.5 0.6 0.25 0 5 2] [label_figures 40 2.5 0.6 0.25 0 4 2] \
            {overshoot_pct 5}]

    # Linearity of a doubled pulse, exact and with 2 % more dV2
    set linear [concat $zero [list -double [list 0 w0 $first]]]
    response_case response_linear 17 [list [list a0 $first {} {}] [list w0 $first {scale 2} {}]] \
        $linear [dict merge [label_figures 0 2.5 0.6 0.25 0.004 0] {linearity0_pct 0 overshoot_pct 0}]
    response_case response_nonlinear 17 \
        [list [list a0 $first {} {}] [list w0 $first {scale 2 distortion 0.02} {}]] \
        $linear [dict merge [label_figures 0 2.5 0.6 0.25 0.004 0] {linearity0_pct 2 overshoot_pct 0}]

    # A copy whose comparator decides otherwise within six periods is left out.
    set flipped [list [list a0 $first {k 2.0} {}] [list b0 $second {k 3.0} {3}]]
    response_case response_flip_early 17 $flipped $both \
        [dict merge [label_figures 0 2.0 0.6 0.25 0.004 0] {overshoot_pct 0}] "b0 left out"
    set flipped [list [list a0 $first {k 2.0} {}] [list b0 $second {k 3.0} {8}]]
    response_case response_flip_late 17 $flipped $both \
        [dict merge [label_figures 0 2.5 0.6 0.25 0.004 0 2 40] {overshoot_pct 0}]
    response_fault response_all_flipped 17 [list [list a0 $first {} {0}]] $zero \
        "every pulse of label 0 was left out"
    response_fault response_double_flipped 17 [list [list a0 $first {} {}] [list w0 $first {scale 2} {5}]] \
        $linear "w0 differs from the reference in 1 of the first 6 periods"

    # Tracking before the pulse
    response_case response_residual_small 17 [list [list a0 $first {residual 0.005} {}]] $zero \
        [dict merge [label_figures 0 2.5 0.6 0.25 0.004 0] {overshoot_pct 0}]
    response_fault response_residual_large 17 [list [list a0 $first {residual 0.02} {}]] $zero \
        "the copy does not track the reference"

    # Faults in the input and the options
    response_fault response_short 14 [list [list a0 $first {} {}]] $zero \
        "found 10 rising edges after the pulse at 3e-05 s, need 12"
    response_fault response_missing_column 17 [list [list a0 $first {} {}]] \
        [list -reference {0 r0} -pulse [list 0 z0 $first]] "no column d1_z0"
    response_fault response_no_reference 17 [list [list a0 $first {} {}]] \
        [list -reference {40 r40} -pulse [list 0 a0 $first]] "no -reference for label 0"
    response_fault response_no_pulse 17 [list [list a0 $first {} {}]] {-reference {0 r0}} "no -pulse given"
    response_fault response_off_edge 17 [list [list a0 $first {} {}]] \
        [list -reference {0 r0} -pulse [list 0 a0 [expr {$first + 3e-6}]]] "no rising edge of the clock"
    response_fault response_unmatched_double 17 [list [list a0 $first {} {}] [list w0 $first {scale 2} {}]] \
        [concat $zero [list -double [list 0 w0 $second]]] "no kept -pulse of label 0 at"
    response_fault response_no_change 17 [list [list a0 $first {scale 0} {}]] $zero "d1_a0 does not move"

    set known [file join $scratch known.txt]
    response_wave $known 17 [list [list a0 $first {} {}]]
    set known_lines [split [string trimright [slurp $known] \n] \n]
    case response_missing_file {
        expect_fail [response_run [file join $scratch nothing.txt] $zero] "no such file"
    }
    case response_garbled {
        set path [garbled response_garbled \
            [lreplace $known_lines 300 300 [lreplace [lindex $known_lines 300] 5 5 1.0.0]]]
        expect_fail [response_run $path $zero] "line 301: not a number: 1.0.0"
    }
    case response_cut_row {
        set path [garbled response_cut_row [lreplace $known_lines 400 400 [lrange [lindex $known_lines 400] 0 3]]]
        expect_fail [response_run $path $zero] "line 401: 4 fields, header has 7"
    }
    # ------------------------------------------------------------------------------
    # Spectrum
    # ------------------------------------------------------------------------------

    # Sum of sines {bin amplitude} ... over the 8192 points
    proc tones {components} {
        set pi [expr {acos(-1)}]
        set ys {}
        for {set n 0} {$n < 8192} {incr n} {
            set y 0.0
            foreach {bin amplitude} $components {
                set y [expr {$y + $amplitude * sin(2.0 * $pi * $bin * $n / 8192)}]
            }
            lappend ys $y
        }
        return $ys
    }

    proc near {name actual expected limit} {
        if {abs($actual - $expected) > $limit} {
            error "$name = $actual, expected $expected"
        }
    }

    case spectrum_fft_against_dft {
        set values {0.3 -1.2 0.7 2.0 -0.4 0.1 0.9 -1.5 1.1 0.0 -0.8 0.6 0.2 -0.3 1.4 -0.9}
        lassign [spectrum::fft $values [lrepeat 16 0.0]] re im
        set pi [expr {acos(-1)}]
        for {set k 0} {$k < 16} {incr k} {
            set dr 0.0
            set di 0.0
            for {set n 0} {$n < 16} {incr n} {
                set dr [expr {$dr + [lindex $values $n] * cos(2 * $pi * $k * $n / 16)}]
                set di [expr {$di - [lindex $values $n] * sin(2 * $pi * $k * $n / 16)}]
            }
            near re$k [lindex $re $k] $dr 1e-9
            near im$k [lindex $im $k] $di 1e-9
        }
    }

    # A tone at bin 10 with a second harmonic 40 dB and a third 60 dB below it
    case spectrum_known_harmonics {
        lassign [spectrum::figures [tones {10 0.5 20 0.005 30 0.0005}]] sndr hd2 hd3
        near sndr $sndr [expr {10 * log10(0.25 / (0.005 ** 2 + 0.0005 ** 2))}] 0.01
        near hd2 $hd2 -40.0 0.01
        near hd3 $hd3 -60.0 0.01
    }

    # The harmonics swapped, so a swapped bin is caught
    case spectrum_swapped_harmonics {
        lassign [spectrum::figures [tones {10 0.5 20 0.0005 30 0.005}]] sndr hd2 hd3
        near hd2 $hd2 -60.0 0.01
        near hd3 $hd3 -40.0 0.01
    }

    # Tones outside the band (bin 70) and at DC are left out; one whose lobe
    # ends at the band edge (bin 63) counts
    case spectrum_band_edges {
        lassign [spectrum::figures [lmap y [tones {10 0.5 70 0.05 63 0.005}] {expr {$y + 0.3}}]] sndr
        near sndr $sndr 40.0 0.01
    }

    case spectrum_no_tone {
        lassign [spectrum::figures [tones {20 0.5 30 0.01}]] sndr
        if {$sndr > -60} {
            error "a stream without the tone at bin 10 reads $sndr dB"
        }
    }

    case spectrum_short_stream {
        if {![catch {spectrum::figures [lrange [tones {10 0.5}] 1 end]} message]} {
            error "a stream of 8191 values passed"
        }
        if {[string first "need 8192" $message] < 0} {
            error "unexpected message: $message"
        }
    }

    case spectrum_bits_file {
        set path [file join $scratch stream.bits]
        set channel [open $path w]
        set pi [expr {acos(-1)}]
        set state 0.0
        for {set n 0} {$n < 8192} {incr n} {
            set x [expr {0.5 * sin(2 * $pi * 10 * $n / 8192)}]
            set bit [expr {$state >= 0 ? 1 : 0}]
            set state [expr {$state + $x - (2 * $bit - 1)}]
            puts $channel $bit
        }
        close $channel
        set result [run $spectrum_tool $path -bits]
        if {[dict get $result code] != 0} {
            error "exit code [dict get $result code]: [dict get $result stderr]"
        }
        set sndr [dict get $result figures sndr_db]
        # a first-order loop at OSR 64 and -6 dBFS gives about 40 dB, far from a
        # loop that lost its tone
        if {$sndr < 30 || $sndr > 55} {
            error "first-order stream read $sndr dB"
        }
    }

    case spectrum_missing_file {
        expect_fail [run $spectrum_tool [file join $scratch nothing.bits] -bits] "no such file"
    }

    case spectrum_garbled_bit {
        set path [file join $scratch garbled.bits]
        set channel [open $path w]
        for {set n 0} {$n < 8192} {incr n} {
            puts $channel [expr {$n == 4000 ? "x" : $n % 2}]
        }
        close $channel
        expect_fail [run $spectrum_tool $path -bits] "line 4001: not a bit: x"
    }

    # ------------------------------------------------------------------------------
    # Latch checks: DOUT 0.5 us after the rising edge and Q against the sample
    # ------------------------------------------------------------------------------

    # Adds a column v(q) to a stream wave: Q follows DOUT, except that in the
    # periods listed in wrong it holds the other level from mid-period on
    proc latch_wave {path bits wrong} {
        global T vdd
        stream_wave $path $bits
        set lines [split [string trimright [slurp $path] \n] \n]
        set channel [open $path w]
        puts $channel "[lindex $lines 0] v(q)"
        foreach line [lrange $lines 1 end] {
            lassign $line time clock enable dout
            set period [expr {int(floor($time / $T))}]
            set q $dout
            if {$period in $wrong && $time - $period * $T > 0.4 * $T} {
                set q [expr {$vdd - $dout}]
            }
            puts $channel "$line [format %.9e $q]"
        }
        close $channel
    }
    set alternating [string repeat 0111 92]
    case latch_consistent {
        latch_wave [file join $scratch latch_ok.txt] $alternating {}
        expect_pass [run $bitstream_tool [file join $scratch latch_ok.txt] -dout v(dout) -q v(q) \
            -ideal 0.5 -enable 1e-6 -vdd 1.8] {density_error_pct 0}
    }
    case latch_q_differs {
        latch_wave [file join $scratch latch_q.txt] $alternating {200}
        expect_fail [run $bitstream_tool [file join $scratch latch_q.txt] -dout v(dout) -q v(q) \
            -ideal 0.5 -enable 1e-6 -vdd 1.8] "v(q) at 0.00200500"
    }
    case latch_q_reference {
        latch_wave [file join $scratch latch_ref.txt] $alternating {300}
        expect_fail [run $bitstream_tool [file join $scratch latch_ref.txt] -dout v(dout) -q v(dout) \
            -reference v(dout) -q_reference v(q) -ideal 0.5 -enable 1e-6 -vdd 1.8] "v(q) at 0.00300500" \
            {density_error_pct 0}
    }
    # DOUT itself flips mid-period: the sample disagrees with DOUT 0.5 us after the edge
    case latch_dout_flips {
        set path [file join $scratch latch_flip.txt]
        latch_wave $path $alternating {}
        set lines [split [string trimright [slurp $path] \n] \n]
        set channel [open $path w]
        puts $channel [lindex $lines 0]
        foreach line [lrange $lines 1 end] {
            lassign $line time clock enable dout q
            if {$time > 1.5e-3 + 0.4 * $T && $time < 1.5e-3 + $T} {
                set dout [expr {$vdd - $dout}]
                set q $dout
            }
            puts $channel [format "%s %s %s %.9e %.9e" $time $clock $enable $dout $q]
        }
        close $channel
        expect_fail [run $bitstream_tool $path -dout v(dout) -q v(q) -ideal 0.5 -enable 1e-6 -vdd 1.8] \
            "differs from v(dout) at 0.00150050"
    }
    case latch_check_only {
        latch_wave [file join $scratch latch_check.txt] [string repeat 01 40] {}
        expect_pass [run $bitstream_tool [file join $scratch latch_check.txt] -dout v(dout) -q v(q) \
            -ideal check -periods 59 -enable 1e-6 -vdd 1.8] {checked_periods 59}
    }
    case latch_check_needs_q {
        latch_wave [file join $scratch latch_noq.txt] [string repeat 01 40] {}
        expect_fail [run $bitstream_tool [file join $scratch latch_noq.txt] -dout v(dout) \
            -ideal check -periods 59 -enable 1e-6 -vdd 1.8] "-ideal check needs -q"
    }

    # ------------------------------------------------------------------------------
    # Clears of the overload detector in a modulator record
    # ------------------------------------------------------------------------------

    # Adds v(q), equal to DOUT, and v(ovl) to a stream wave. OVL rises 0.75 T
    # into the period of each bit listed in rises, when the detector has
    # shared that bit, and stays high for five periods; the falling edge of
    # the next period is the first to see it.
    proc clear_wave {path bits rises {level 1.8}} {
        global T
        stream_wave $path $bits
        set lines [split [string trimright [slurp $path] \n] \n]
        set channel [open $path w]
        puts $channel "[lindex $lines 0] v(q) v(ovl)"
        foreach line [lrange $lines 1 end] {
            lassign $line time clock enable dout
            set ovl 0.0
            foreach rise $rises {
                set start [expr {($rise + 0.75) * $T}]
                if {$time >= $start && $time < $start + 5 * $T} {
                    set ovl $level
                }
            }
            puts $channel [format "%s %.9e %.9e" $line $dout $ovl]
        }
        close $channel
    }
    proc clear_case {name bits rises expected {message {}} {level 1.8}} {
        global scratch bitstream_tool
        set path [file join $scratch $name.txt]
        clear_wave $path $bits $rises $level
        expect_either [run $bitstream_tool $path -dout v(dout) -q v(q) -overload v(ovl) \
            -ideal check -periods [string length $bits] -enable 1e-6 -vdd 1.8] $expected $message
    }
    # bit 99 is 0 and bit 100 of a second mixed part is 1
    set mixed [string repeat 10 50]
    # Bits 100 to 141 are 42 ones, the least run the detector may act on
    case clear_after_42 {
        clear_case clear_after_42 "$mixed[string repeat 1 42]$mixed" {141} {checked_periods 242 clears 1}
    }
    # Bits 100 to 140 are 41 ones: the clear seen at the edge of bit 141
    # fails the record
    case clear_after_41 {
        clear_case clear_after_41 "$mixed[string repeat 1 41]$mixed" {140} {} \
            "v(ovl) rose before the falling edge at 0.00141500"
    }
    case clear_after_41_count {
        clear_case clear_after_41_count "$mixed[string repeat 1 41]$mixed" {140} {} \
            "after only 41 equal bits in a row (the detector needs 42)"
    }
    # Two clears, after runs of 61 zeros (bits 99 to 159) and 56 ones (bits
    # 260 to 315)
    case clear_two {
        clear_case clear_two "$mixed[string repeat 0 60]$mixed[string repeat 1 56]$mixed" {159 315} \
            {checked_periods 416 clears 2}
    }
    # A clear after alternating bits, and one high from the first edge on
    case clear_in_mixed_bits {
        clear_case clear_in_mixed_bits "$mixed$mixed" {120} {} "after only 1 equal bits in a row"
    }
    case clear_at_start {
        clear_case clear_at_start "$mixed$mixed" {-1} {} "after only 0 equal bits in a row"
    }
    # OVL at half the supply at the sampling edges
    case clear_between_levels {
        clear_case clear_between_levels "$mixed[string repeat 1 60]$mixed" {159} {} \
            "between the logic levels" 0.9
    }
    case clear_none {
        clear_case clear_none "$mixed[string repeat 1 60]$mixed" {} {checked_periods 260 clears 0}
    }

    # The sine testbench's spectrum with the clear check: a first-order stream
    # of 8292 periods has no long run, so it reads no clear, and a clear put
    # into it fails the record
    proc first_order_bits {count} {
        set pi [expr {acos(-1)}]
        set state 0.0
        set bits {}
        for {set n 0} {$n < $count} {incr n} {
            set x [expr {0.5 * sin(2 * $pi * 10 * ($n - 100) / 8192)}]
            set bit [expr {$state >= 0 ? 1 : 0}]
            set state [expr {$state + $x - (2 * $bit - 1)}]
            append bits $bit
        }
        return $bits
    }
    case spectrum_overload_none {
        set path [file join $scratch spectrum_clear_none.txt]
        clear_wave $path [first_order_bits 8292] {}
        set result [run $spectrum_tool $path -skip 100 -overload v(ovl) -vdd 1.8]
        if {[dict get $result code] != 0 || [dict get $result figures clears] != 0} {
            error "exit code [dict get $result code], figures [dict get $result figures]"
        }
    }
    case spectrum_overload_unexplained {
        set path [file join $scratch spectrum_clear.txt]
        clear_wave $path [first_order_bits 8292] {3000}
        expect_fail [run $spectrum_tool $path -skip 100 -overload v(ovl) -vdd 1.8] \
            "v(ovl) rose before the falling edge at 0.03001500"
    }
    case spectrum_overload_bits {
        expect_fail [run $spectrum_tool [file join $scratch stream.bits] -bits -overload v(ovl)] \
            "-overload needs a waveform"
    }

    # A record of 500 periods: the density is that of its last 256
    case long_record {
        set bits "[string repeat 0 244][string repeat 0111 64]"
        stream_case long_record $bits {-ideal 0.5 -periods 500} {density_error_pct 0}
    }

    # ------------------------------------------------------------------------------
    # Stress: run length, wrong decisions and node ranges
    # ------------------------------------------------------------------------------

    # A stream wave with X2P - X2N of +-10 mV at the rising edges, set by
    # signs (1 for +), the states X1 at 1.0 +- 0.05 V and a headroom node that
    # dips to 0.2 V in period 150
    proc stress_wave {path bits signs} {
        global T vdd
        stream_wave $path $bits
        set lines [split [string trimright [slurp $path] \n] \n]
        set channel [open $path w]
        puts $channel "[lindex $lines 0] v(x1p) v(x1n) v(x2p) v(x2n) v(it) v(ovl)"
        foreach line [lrange $lines 1 end] {
            set time [lindex $line 0]
            set period [expr {int(floor(($time + 1e-9) / $T))}]
            set sign [expr {[string index $signs $period] eq "1" ? 1 : -1}]
            set x2 [expr {0.005 * $sign}]
            set it [expr {$period == 150 ? 0.2 : 0.3}]
            set ovl [expr {$period >= 300 && $period < 305 ? $vdd : 0.0}]
            puts $channel [format "%s %.9e %.9e %.9e %.9e %.9e %.9e" $line \
                [expr {1.0 + 0.05 * $sign}] [expr {1.0 - 0.05 * $sign}] [expr {1.0 + $x2}] [expr {1.0 - $x2}] $it $ovl]
        }
        close $channel
    }
    set stress_tool [file join $root tools stress.tcl]

    # DOUT in period n is the decision of the rising edge that starts it,
    # which is the input of period n; a run of 40 ones sits at 100 to 139.
    set stress_bits "[string repeat 10 50][string repeat 1 40][string repeat 01 130]"
    case stress_known {
        set path [file join $scratch stress_known.txt]
        stress_wave $path $stress_bits $stress_bits
        set result [run $stress_tool $path -periods 300 -start 0.3e-3 -vdd 1.8 -x1 {v(x1p) v(x1n)} \
            -x2 {v(x2p) v(x2n)} -headroom v(it) -overload v(ovl)]
        expect_pass $result {longest_run 40 wrong_decisions 0 x1_min_v 0.95 x1_max_v 1.05
            x2_min_v 0.995 x2_max_v 1.005 headroom_min_v 0.2 overload_periods 0}
    }
    # Two inputs of the wrong sign, in the run and after it
    case stress_wrong {
        set path [file join $scratch stress_wrong.txt]
        set signs [string replace [string replace $stress_bits 120 120 0] 200 200 [expr {1 - [string index $stress_bits 200]}]]
        stress_wave $path $stress_bits $signs
        set result [run $stress_tool $path -periods 300 -start 0.3e-3 -vdd 1.8 -x1 {v(x1p) v(x1n)} \
            -x2 {v(x2p) v(x2n)} -headroom v(it)]
        expect_pass $result {longest_run 40 wrong_decisions 2 x1_min_v 0.95 x1_max_v 1.05
            x2_min_v 0.995 x2_max_v 1.005 headroom_min_v 0.2}
    }
    # The run starts before -start and counts from it; the overload flag is
    # high from period 300 to 304, after alternating bits, so no run of the
    # record explains the clear and the record fails
    case stress_start_and_overload {
        set path [file join $scratch stress_late.txt]
        stress_wave $path $stress_bits $stress_bits
        set result [run $stress_tool $path -periods 320 -start 1.2e-3 -vdd 1.8 -x1 {v(x1p) v(x1n)} \
            -x2 {v(x2p) v(x2n)} -overload v(ovl)]
        expect_fail $result "v(ovl) rose before the falling edge at 0.00300500"
    }
    # The same flag after a run of 50 zeros (bits 250 to 299): five periods
    case stress_overload_after_run {
        set path [file join $scratch stress_run.txt]
        set bits "[string repeat 10 50][string repeat 1 40][string repeat 01 55][string repeat 0 50][string repeat 10 50]"
        stress_wave $path $bits $bits
        set result [run $stress_tool $path -periods 320 -start 1.2e-3 -vdd 1.8 -x1 {v(x1p) v(x1n)} \
            -x2 {v(x2p) v(x2n)} -overload v(ovl)]
        expect_pass $result {longest_run 50 wrong_decisions 0 x1_min_v 0.95 x1_max_v 1.05
            x2_min_v 0.995 x2_max_v 1.005 overload_periods 5}
    }
    case stress_missing_column {
        set path [file join $scratch stress_known.txt]
        expect_fail [run $stress_tool $path -periods 300 -start 0.3e-3 -vdd 1.8 -x1 {v(x1p) v(x1m)}] \
            "no column v(x1m)"
    }
    case stress_short {
        set path [file join $scratch stress_known.txt]
        expect_fail [run $stress_tool $path -periods 500 -start 0.3e-3 -vdd 1.8] "need 500"
    }
    case stress_missing_file {
        expect_fail [run $stress_tool [file join $scratch nothing.txt] -periods 300 -start 0 -vdd 1.8] \
            "no such file"
    }
    case stress_longest_run {
        if {[stress::longest_run {1 1 0 0 0 1}] != 3 || [stress::longest_run {0 1 1 1 1 0 0}] != 4} {
            error "longest_run is wrong"
        }
    }

    # ------------------------------------------------------------------------------
    # Overload limit against an ideal second-order loop
    # ------------------------------------------------------------------------------

    # The detector must never act within 90 % of full scale: an ideal loop
    # with noise transfer (1 - z^-1)^2 at DC inputs from -0.9 to +0.9 in steps
    # of 0.01 and at 0.9 FS sines of 122 and 610 Hz gives runs shorter than the
    # least run at which the overload rows let the detector act.
    case overload_limit {
        set channel [open [file join $root signoff hazlo.toml] r]
        set text [read $channel]
        close $channel
        set limit {}
        foreach row {overload_clear_run overload_clear_run_zeros} {
            if {![regexp "name\\s*=\\s*\"$row\"\[^\\\[\]*?\nmin\\s*=\\s*(\\d+)" $text -> least]} {
                error "no min in row $row of signoff/hazlo.toml"
            }
            lappend limit $least
        }
        set limit [tcl::mathfunc::min {*}$limit]
        set pi [expr {acos(-1)}]
        set records {}
        for {set k -90} {$k <= 90} {incr k} {
            lappend records [lrepeat 3000 [expr {$k / 100.0}]]
        }
        foreach frequency {122.0703125 610.3515625} {
            set inputs {}
            for {set n 0} {$n < 8192} {incr n} {
                lappend inputs [expr {0.9 * sin(2 * $pi * $frequency * $n / 1e5)}]
            }
            lappend records $inputs
        }
        set longest 0
        foreach inputs $records {
            set q1 0.0; set q2 0.0; set d1 0.0; set d2 0.0; set ys {}
            foreach u $inputs {
                set q [expr {2 * $q1 - $q2 + 2 * $d1 - $d2}]
                set y [expr {$q >= 0 ? 1 : -1}]
                lappend ys $y
                set q2 $q1; set q1 $q; set d2 $d1; set d1 [expr {$u - $y}]
            }
            set longest [expr {max($longest, [stress::longest_run $ys])}]
        }
        if {$longest >= $limit} {
            error "an ideal loop within 90 % of full scale gives runs of $longest, the overload rows allow $limit"
        }
        if {$longest < 30} {
            error "the ideal loop gives runs of only $longest, which a loop of this order does not"
        }
    }
} finally {
    file delete -force $scratch
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

finish
