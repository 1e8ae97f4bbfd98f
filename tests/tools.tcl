# ------------------------------------------------------------------------------
# tools.tcl   Tests of the bit stream and overshoot tools
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set bitstream_tool [file join $root tools bitstream.tcl]
set overshoot_tool [file join $root tools overshoot.tcl]
source $overshoot_tool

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

set misses [dict create]
set channel [open [file join $root tests misses] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        error "tests/misses: no reason given in line: $line"
    }
    dict set misses $name $reason
}
close $channel

set passed 0
set failed 0
set missed 0
set names {}

proc case {name body} {
    global passed failed missed misses names
    if {$name in $names} {
        error "case $name defined twice"
    }
    lappend names $name
    if {[catch {uplevel #0 $body} message]} {
        if {[dict exists $misses $name]} {
            puts "MISS  $name: $message (known: [dict get $misses $name])"
            incr missed
        } else {
            puts "FAIL  $name: $message"
            incr failed
        }
    } else {
        if {[dict exists $misses $name]} {
            puts "PASS  $name (listed in tests/misses)"
        } else {
            puts "PASS  $name"
        }
        incr passed
    }
}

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
    fault_case unknown_option $half "unknown option -periods" {-periods 4}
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
} finally {
    file delete -force $scratch
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

foreach name [dict keys $misses] {
    if {$name ni $names} {
        puts "FAIL  tests/misses lists $name, which is no case"
        incr failed
    }
}
puts "[llength $names] cases: $passed passed, $failed failed, $missed known misses"
exit [expr {$failed > 0}]
