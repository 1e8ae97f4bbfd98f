# ------------------------------------------------------------------------------
# noise.tcl   Front-end input-referred noise and its gain check
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

namespace eval noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # reset switches in each cell, counted in build/netlist
    variable expected {hazlo_loop_filter 14 hazlo_cmfb 6}

    # deck instance of each cell
    variable instances {hazlo_loop_filter xlf hazlo_cmfb xcmfb}

    variable inductance 1e15
    variable switch_model sky130_fd_pr__nfet_01v8

    # gain check: a point of the deck's spectrum, differential amplitude,
    # bound in %
    variable gain_hz    316.2277766
    variable gain_amp   2e-9
    variable gain_bound 3.0

    # closed switches' share that the inductors may let through, in %
    variable blocked_bound 0.01
}

# ------------------------------------------------------------------------------
# Netlist transform
# ------------------------------------------------------------------------------

# Cards of a netlist as {number text}, continuation lines joined
proc noise::cards {text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $cards] == 0} {
                error "line $number: continuation without a card"
            }
            lset cards end 1 "[lindex $cards end 1] $rest"
        } else {
            lappend cards [list $number $line]
        }
    }
    return $cards
}

# {name nodes model parameters} of an X or M card; nodes end at the word
# before the first key=value
proc noise::device {words} {
    set count [llength $words]
    set end $count
    for {set index 1} {$index < $count} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set end $index
            break
        }
    }
    if {$end < 3} {
        error "a device needs nodes and a model"
    }
    return [list [lindex $words 0] [lrange $words 1 $end-2] [lindex $words $end-1] \
        [lrange $words $end end]]
}

# Puts an inductor between each reset switch (an nfet_01v8 with its gate on
# CLR) and the QFG gate that it resets. With off_copies, each gate also gets
# a copy of its switch with the gate on AVSS, the switch as in operation.
# Returns {text switches}, switches a list of {cell instance gate copy}, all
# in lower case.
proc noise::transform {text {expected {}} {off_copies 0}} {
    variable inductance
    variable switch_model
    if {$expected eq {}} {
        set expected $noise::expected
    }

    # cells and the nodes in each
    set cards [cards $text]
    set cell {}
    set cells [dict create]
    foreach card $cards {
        set words [regexp -all -inline {\S+} [lindex $card 1]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [string tolower [lindex $words 1]]
            dict set cells $cell ports [string tolower [lrange $words 2 end]]
            dict set cells $cell nodes [string tolower [lrange $words 2 end]]
            dict set cells $cell gates {}
        } elseif {$first eq ".ends"} {
            set cell {}
        } elseif {$cell ne {} && [regexp {^[xm]} $first]} {
            if {[catch {device $words} parts]} {
                error "line [lindex $card 0]: $parts: [lindex $card 1]"
            }
            lassign $parts name nodes model
            dict set cells $cell nodes [concat [dict get $cells $cell nodes] [string tolower $nodes]]
            if {[llength $nodes] == 4 && [regexp -nocase {^sky130_fd_pr__[np]fet} $model]} {
                dict set cells $cell gates [linsert [dict get $cells $cell gates] end \
                    [string tolower [lindex $nodes 1]]]
            }
        }
    }

    # switches
    set output {}
    set switches {}
    set counts [dict create]
    set cell {}
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [string tolower [lindex $words 1]]
            dict set counts $cell 0
        } elseif {$first eq ".ends"} {
            set cell {}
        }
        if {$cell eq {} || ![regexp {^[xm]} $first]} {
            lappend output $line
            continue
        }
        lassign [device $words] name nodes model parameters
        if {![string equal -nocase $model $switch_model]} {
            lappend output $line
            continue
        }
        if {[llength $nodes] != 4} {
            error "line $number: $name has [llength $nodes] nodes, expected 4: $line"
        }
        if {![string equal -nocase [lindex $nodes 1] CLR]} {
            lappend output $line
            continue
        }

        # the channel terminal off the body is the gate side
        lassign $nodes drain gate source body
        set d [string equal -nocase $drain $body]
        set s [string equal -nocase $source $body]
        if {$s && !$d} {
            set side 0
        } elseif {$d && !$s} {
            set side 2
        } else {
            error "line $number: switch $name has no gate-side terminal: $line"
        }
        set qfg [lindex $nodes $side]
        if {[string tolower $qfg] ni [dict get $cells $cell gates]} {
            error "line $number: switch $name resets $qfg, which is no transistor's gate"
        }

        # the switch moves to a node of its own behind the inductor
        dict incr counts $cell
        set index [dict get $counts $cell]
        set node "noise_reset_$index"
        if {$node in [dict get $cells $cell nodes]} {
            error "line $number: node $node is already in $cell"
        }
        lappend output [join [list $name {*}[lreplace $nodes $side $side $node] $model {*}$parameters]]
        lappend output "Lnoise_$index $node $qfg $inductance"
        set copy "[string index $name 0]noise_off_$index"
        if {$off_copies} {
            if {"avss" ni [dict get $cells $cell ports]} {
                error "line $number: $cell has no AVSS port for the off copy of $name"
            }
            lappend output [join [list $copy {*}[lreplace $nodes 1 1 AVSS] $model {*}$parameters]]
        }
        lappend switches [list $cell [string tolower $name] [string tolower $qfg] [string tolower $copy]]
    }

    # counts against the cells' own
    dict for {cell count} $counts {
        set want [expr {[dict exists $expected $cell] ? [dict get $expected $cell] : 0}]
        if {$count != $want} {
            error "$cell has $count reset switches, expected $want"
        }
    }
    dict for {cell want} $expected {
        if {![dict exists $counts $cell]} {
            error "no subcircuit $cell in the netlist"
        }
    }
    if {[llength $switches] == 0} {
        error "no reset switch in the netlist"
    }
    return [list [join $output \n] $switches]
}

proc noise::transform_file {source target {expected {}} {off_copies 0}} {
    if {![file isfile $source]} {
        error "no such file: $source"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    lassign [transform $text $expected $off_copies] text switches
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel $text
    close $channel
    return $switches
}

# ------------------------------------------------------------------------------
# Device totals of the band run
# ------------------------------------------------------------------------------

# Integrated output noise of each device, in V rms, from the lines that the
# deck prints between its markers
proc noise::device_totals {text} {
    set begin [string first "begin device totals" $text]
    set end [string first "end device totals" $text]
    if {$begin < 0 || $end < $begin} {
        error "no device totals in the log"
    }
    set totals [dict create]
    foreach line [split [string range $text $begin $end] \n] {
        if {[regexp {^\s*onoise_total(\S*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unparsed noise total: $line"
            }
            dict set totals [string tolower $name] $value
        }
    }
    if {![dict exists $totals {}]} {
        error "no onoise_total in the device totals"
    }
    return $totals
}

# Sum of the squared totals of the given switches, each a {cell instance}
# under the deck's instance of its cell, as ngspice names a device inside a
# kit subcircuit (.m.xlf.x53.msky130_fd_pr__nfet_01v8)
proc noise::switch_power {totals switches} {
    variable instances
    set power 0.0
    foreach switch $switches {
        lassign $switch cell name
        if {![dict exists $instances $cell]} {
            error "no deck instance for $cell"
        }
        set path ".m.[dict get $instances $cell].$name."
        set found {}
        dict for {key value} $totals {
            if {[string first $path $key] == 0
                    && [string first . [string range $key [string length $path] end]] < 0} {
                lappend found $value
            }
        }
        if {[llength $found] != 1} {
            error "[llength $found] noise totals for switch $name of $cell, expected 1"
        }
        set power [expr {$power + [lindex $found 0] ** 2}]
    }
    return $power
}

# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

# Time and value columns of a wrdata file of one vector
proc noise::read_wrdata {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            error "$path line $number: unparsed: $line"
        }
        lappend times [lindex $words 0]
        lappend values [lindex $words 1]
    }
    if {[llength $times] < 8} {
        error "$path: [llength $times] samples"
    }
    return [list $times $values]
}

# Least-squares fit of a + b t + c sin(w (t - start)) + d cos(w (t - start));
# the ramp takes up the drift of the floating gates. Returns the amplitude
# and the phase in degrees.
proc noise::fit_sine {times values frequency start} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set t0 [lindex $times 0]
    set matrix {{0 0 0 0 0} {0 0 0 0 0} {0 0 0 0 0} {0 0 0 0 0}}
    foreach time $times value $values {
        set phase [expr {$omega * ($time - $start)}]
        set row [list 1.0 [expr {$time - $t0}] [expr {sin($phase)}] [expr {cos($phase)}]]
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset matrix $i 4 [expr {[lindex $matrix $i 4] + [lindex $row $i] * $value}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < 4} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < 4} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "sine fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set head [lindex $matrix $column $column]
        for {set i 0} {$i < 4} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / $head}]
            for {set j $column} {$j < 5} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set c [expr {[lindex $matrix 2 4] / [lindex $matrix 2 2]}]
    set d [expr {[lindex $matrix 3 4] / [lindex $matrix 3 3]}]
    return [list [expr {hypot($c, $d)}] [expr {atan2($d, $c) * 180 / acos(-1)}]]
}

# ------------------------------------------------------------------------------
# Gain check deck
# ------------------------------------------------------------------------------

# The noise deck with the reset sequence of tb/offset.spice, a sine on the
# sensor current and a transient in place of its control section
proc noise::gain_deck {target} {
    variable root
    variable gain_hz
    variable gain_amp
    set channel [open [file join $root tb noise.spice] r]
    set text [read $channel]
    close $channel

    set start 200e-6
    set half [expr {$gain_amp / 2}]
    set edits [list \
        {^ven\s.*$}   {ven   en_src   0 pwl(0 0 1u 0 1.005u {vdd})} \
        {^vrst\s.*$}  {vrst  rst_src  0 pwl(0 0 1u 0 1.005u {vdd} 51u {vdd} 51.005u 0)} \
        {^vclr\s.*$}  {vclr  clr_src  0 pwl(0 {vdd} 51u {vdd} 51.005u 0)} \
        {^vtie\s.*$}  {vtie  tie_src  0 pwl(0 {vdd} 55u {vdd} 55.005u 0)} \
        {^vtieb\s.*$} {vtieb tieb_src 0 pwl(0 0 55u 0 55.005u {vdd})} \
        {^iref\s.*$}  {iref 0 iref pwl(0 0 1u 0 1.005u 100n)} \
        {^isp\s.*$}   "isp 0 inp sin(-50n $half $gain_hz $start)" \
        {^isn\s.*$}   "isn inn 0 sin(-50n $half $gain_hz $start)"]
    foreach {pattern replacement} $edits {
        if {[regsub -all -line -- $pattern $text $replacement text] != 1} {
            error "tb/noise.spice: expected one line matching $pattern"
        }
    }
    set cut [string first "\n.control" $text]
    if {$cut < 0} {
        error "tb/noise.spice has no control section"
    }

    # two whole periods from 0.5 ms, sampled every 2 us
    set period [expr {1.0 / $gain_hz}]
    set from 0.5e-3
    set to [expr {$from + 2 * $period}]
    set text [string range $text 0 $cut]
    append text [join [list \
        ".option method=gear reltol=1e-5" \
        ".control" \
        "set num_threads=1" \
        "save v(x1p) v(x1n)" \
        "tran 2u $to 0 2u" \
        "let t_last = vecmax(time)" \
        "if t_last lt $to" \
        "  echo \"Error: the run stopped at \$&t_last s\"" \
        "  quit 1" \
        "end" \
        "linearize" \
        "let out = (v(x1p) - v(x1n)) / 1k" \
        "wrdata output.txt out" \
        ".endc" \
        ".end"] \n]
    append text \n
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return [list $start $from $to]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc noise::run {folder header netlist} {
    variable root
    variable blocked_bound
    variable gain_hz
    variable gain_amp
    variable gain_bound
    set folder [file normalize $folder]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set deck [file join $root tb noise.spice]
    set wanted {f_20_hz f_5k_hz f_gain_hz gain_noise density_20hz_pa density_5khz_pa
        noise_pa_rms noise_density_pa}

    # switches behind inductors
    set inductor [file join $folder inductor]
    set switches [transform_file $netlist [file join $inductor cells.spice]]
    set figures [blocks::simulate $inductor $deck $header [file join $inductor cells.spice] {} $wanted]
    set totals [device_totals [read_log $inductor]]
    set total [dict get $totals {}]
    set blocked [expr {100 * [switch_power $totals $switches] / $total ** 2}]
    if {$blocked > $blocked_bound} {
        error [format "the inductors leave %.3g %% of the noise to the closed switches" $blocked]
    }

    # The same with an off copy of each switch on its gate, as the switches
    # are in operation. The copies' part of the in-band output noise power is
    # the share that the first run leaves out.
    set off [file join $folder off_switches]
    transform_file $netlist [file join $off cells.spice] {} 1
    set off_figures [blocks::simulate $off $deck $header [file join $off cells.spice] {} $wanted]
    set off_totals [device_totals [read_log $off]]
    set copies {}
    foreach switch $switches {
        lappend copies [list [lindex $switch 0] [lindex $switch 3]]
    }
    set share [expr {100 * [switch_power $off_totals $copies] / [dict get $off_totals {}] ** 2}]

    # grid points of the spectrum
    foreach {name want} [list f_20_hz 20 f_5k_hz 5000 f_gain_hz $gain_hz] {
        if {abs([dict get $figures $name] / $want - 1) > 0.01} {
            error "the spectrum has [dict get $figures $name] Hz where $want Hz was expected"
        }
    }

    # gain check: switches off after a reset, no inductors
    set gain [file join $folder gain]
    file mkdir $gain
    lassign [gain_deck [file join $gain gain.spice]] start from to
    blocks::simulate $gain [file join $gain gain.spice] $header $netlist
    lassign [read_wrdata [file join $gain output.txt]] times values
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $from - 1e-9} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    lassign [fit_sine $kept_times $kept_values $gain_hz $start] amplitude phase
    set gain_transient [expr {$amplitude / $gain_amp}]
    set gain_noise [dict get $figures gain_noise]
    set error_pct [expr {100 * ($gain_transient / $gain_noise - 1)}]

    set result [dict create \
        noise_pa_rms                [dict get $figures noise_pa_rms] \
        noise_density_pa            [dict get $figures noise_density_pa] \
        density_20hz_pa             [dict get $figures density_20hz_pa] \
        density_5khz_pa             [dict get $figures density_5khz_pa] \
        switch_share_pct            $share \
        switch_blocked_pct          $blocked \
        noise_with_switches_pa_rms  [dict get $off_figures noise_pa_rms] \
        gain_noise                  $gain_noise \
        gain_transient              $gain_transient \
        gain_phase_deg              $phase \
        gain_error_pct              $error_pct]
    return $result
}

proc noise::read_log {folder} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set result [noise::run [blocks::environment SIGNOFF_DIR] \
            [blocks::environment SIGNOFF_HEADER] [blocks::environment SIGNOFF_NETLIST]]
    } message]} {
        puts stderr "noise: $message"
        exit 1
    }
    puts "Note: .noise linearises a clocked circuit about one held state, so these figures are an estimate."
    dict for {name value} $result {
        puts [format "%-26s = %.6g" $name $value]
    }
    if {abs([dict get $result gain_error_pct]) > $noise::gain_bound} {
        puts stderr [format "noise: transient gain differs from the .noise gain by %.3g %%, more than %g %%" \
            [dict get $result gain_error_pct] $noise::gain_bound]
        exit 1
    }
}
