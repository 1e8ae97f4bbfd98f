# ------------------------------------------------------------------------------
# noise.tcl   Tests of the noise netlist transform and figures
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools noise.tcl]
set suite noise
source [file join $root tests harness.tcl]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc expect_lines {text lines} {
    set have [split $text \n]
    foreach line $lines {
        if {$line ni $have} {
            error "no line \"$line\""
        }
    }
}

# ------------------------------------------------------------------------------
# Netlist transform
# ------------------------------------------------------------------------------

set small {small_filter 2 small_cmfb 1}

case schematic_names {
    lassign [noise::transform [read_case noise_schematic.spice] $::small] text switches
    set want {
        {small_filter xms0 g0p xnoise_off_1} {small_filter xms1 g1 xnoise_off_2}
        {small_cmfb xmsc gc xnoise_off_1}
    }
    if {$switches ne [lrange $want 0 end]} {
        error "switches $switches"
    }
    expect_lines $text {
        {XMS0 noise_reset_1 CLR INP INP sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1}
        {Lnoise_1 noise_reset_1 G0P 1e15}
        {XMS1 noise_reset_2 CLR IT IT sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1}
        {Lnoise_2 noise_reset_2 G1 1e15}
        {XMSC noise_reset_1 CLR IC IC sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1}
        {Lnoise_1 noise_reset_1 GC 1e15}
        {XMD CLR X1P AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1}
        {XMP IT CLR AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1}
        {XML IT CLR INP INP sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 mult=1 m=1}
    }
    if {[regexp -all -line {^L} $text] != 3 || [regexp -all -line {noise_off} $text] != 0} {
        error "expected three inductors and no off copies"
    }
}

# X7 has its gate side on its source
case extracted_names {
    lassign [noise::transform [read_case noise_extracted.spice] {small_filter 2}] text switches
    if {$switches ne {{small_filter x3 g0p xnoise_off_1} {small_filter x7 g1 xnoise_off_2}}} {
        error "switches $switches"
    }
    expect_lines $text {
        {X3 noise_reset_1 CLR INP INP sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5}
        {Lnoise_1 noise_reset_1 g0p 1e15}
        {X7 IT CLR noise_reset_2 IT sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5}
        {Lnoise_2 noise_reset_2 g1 1e15}
        {Cw0 CLR g1 2.274e-17}
    }
}

case off_copies {
    lassign [noise::transform [read_case noise_extracted.spice] {small_filter 2} 1] text switches
    expect_lines $text {
        {Xnoise_off_1 g0p AVSS INP INP sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5}
        {Xnoise_off_2 IT AVSS g1 IT sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5}
    }
}

case count_against_default {
    expect_error {noise::transform [read_case noise_schematic.spice]} \
        "small_filter has 2 reset switches, expected 0"
}

case count_short {
    expect_error {noise::transform [read_case noise_schematic.spice] {small_filter 3 small_cmfb 1}} \
        "small_filter has 2 reset switches, expected 3"
}

case missing_cell {
    expect_error {noise::transform [read_case noise_extracted.spice] {small_filter 2 small_cmfb 1}} \
        "no subcircuit small_cmfb"
}

case switch_free {
    expect_error {noise::transform [read_case noise_no_switch.spice] {small_filter 1}} \
        "small_filter has 0 reset switches, expected 1"
}

case switch_free_expecting_none {
    expect_error {noise::transform [read_case noise_no_switch.spice] {small_filter 0}} \
        "no reset switch in the netlist"
}

case garbled_switch {
    expect_error {noise::transform [read_case noise_garbled.spice] {small_filter 1}} \
        "line 8: XMS0 has 3 nodes, expected 4"
}

case no_gate_side {
    expect_error {noise::transform [read_case noise_no_side.spice] {small_filter 1}} \
        "line 8: switch XMS0 has no gate-side terminal"
}

case not_a_gate {
    set text [string map {{XMS1 G1 CLR IT IT} {XMS1 X9 CLR IT IT}} [read_case noise_schematic.spice]]
    expect_error {noise::transform $text $::small} "switch XMS1 resets X9, which is no transistor's gate"
}

case no_avss_for_copy {
    set text [string map {{AVDD AVSS CLR VS IC} {AVDD VSS CLR VS IC}} [read_case noise_schematic.spice]]
    expect_error {noise::transform $text $::small 1} "small_cmfb has no AVSS port"
}

case empty_netlist {
    expect_error {noise::transform "* nothing\n"} "no subcircuit hazlo_loop_filter"
}

case missing_file {
    expect_error {noise::transform_file [file join $cases no_such.spice] /tmp/unused.spice} "no such file"
}

# ------------------------------------------------------------------------------
# Device totals
# ------------------------------------------------------------------------------

# (3e-8^2 + 4e-9^2) / 5e-8^2 = 36.64 %; x530 must not count as x53
case switch_share {
    set totals [noise::device_totals [read_case noise_totals.log]]
    set power [noise::switch_power $totals {{hazlo_loop_filter x53} {hazlo_cmfb xmsc1b}}]
    expect_near share [expr {100 * $power / [dict get $totals {}] ** 2}] 36.64 1e-9
}

case switch_without_total {
    set totals [noise::device_totals [read_case noise_totals.log]]
    expect_error {noise::switch_power $totals {{hazlo_loop_filter x54}}} \
        "0 noise totals for switch x54 of hazlo_loop_filter"
}

case garbled_total {
    set text [string map {{= 4.0000000000e-09} {= 4.0e-09x}} [read_case noise_totals.log]]
    expect_error {noise::device_totals $text} "unparsed noise total"
}

case no_totals {
    expect_error {noise::device_totals "noise_pa_rms = 1\n"} "no device totals in the log"
}

# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

# 0.9 nA at 316.23 Hz, 10 degrees, on an offset and a drift that would move
# the plain projection by about 11 %
case sine_with_ramp {
    set frequency 316.2277766
    set omega [expr {2 * acos(-1) * $frequency}]
    set times {}
    set values {}
    for {set k 0} {$k <= 3162} {incr k} {
        set time [expr {0.5e-3 + 2e-6 * $k}]
        lappend times $time
        lappend values [expr {3e-9 + 1e-7 * $time
            + 0.9e-9 * sin($omega * ($time - 200e-6) + 10 * acos(-1) / 180)}]
    }
    lassign [noise::fit_sine $times $values $frequency 200e-6] amplitude phase
    expect_near amplitude $amplitude 0.9e-9 1e-13
    expect_near phase $phase 10 0.01
}

case sine_inverted {
    set frequency 316.2277766
    set omega [expr {2 * acos(-1) * $frequency}]
    set times {}
    set values {}
    for {set k 0} {$k <= 3162} {incr k} {
        set time [expr {0.5e-3 + 2e-6 * $k}]
        lappend times $time
        lappend values [expr {-0.9e-9 * sin($omega * ($time - 200e-6))}]
    }
    lassign [noise::fit_sine $times $values $frequency 200e-6] amplitude phase
    expect_near amplitude $amplitude 0.9e-9 1e-13
    expect_near |phase| [expr {abs($phase)}] 180 0.01
}

case garbled_wrdata {
    set path [file join /tmp hazlo_noise_[pid].txt]
    set channel [open $path w]
    puts $channel " 0.0005 1e-9\n 0.000502 1,2e-9"
    close $channel
    expect_error {noise::read_wrdata $path} "line 2: unparsed"
    file delete $path
}

case missing_wrdata {
    expect_error {noise::read_wrdata [file join $cases no_such.txt]} "no such file"
}

# ------------------------------------------------------------------------------
# Gain check deck
# ------------------------------------------------------------------------------

case gain_deck {
    set path [file join /tmp hazlo_noise_[pid].spice]
    noise::gain_deck $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    expect_lines $text {
        {vclr  clr_src  0 pwl(0 {vdd} 51u {vdd} 51.005u 0)}
        {isp 0 inp sin(-50n 1e-9 316.2277766 200e-6)}
        {isn inn 0 sin(-50n 1e-9 316.2277766 200e-6)}
        {xlf   avdd 0 clr tie tieb vs inp inn x1p x1n x2p x2n it10p it10n it20p it20n it21p it21n hazlo_loop_filter}
    }
    if {[regexp -all -line {^\.control} $text] != 1 || [string first "noise v(" $text] >= 0} {
        error "expected one control section and no .noise"
    }
}

finish
