# ------------------------------------------------------------------------------
# cic_bench.tcl   CIC decimator testbench and reset test
# ------------------------------------------------------------------------------
#
# The exit status is non-zero when a stream, a tool or a simulation fails.
# It is zero otherwise, whatever the figures, because signoff judges them.

package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]

set options {
    {streams.arg tests/cases/cic/*.bits "bit streams, a glob from the project's root"}
    {work.arg    build/cic_bench        "folder for the simulations"}
}
set usage "?-streams GLOB? ?-work FOLDER?"

namespace eval cic {
    variable ratio          64
    variable shortest       256
    variable reset_cycles   3
    variable reset_offset   29
}

# ------------------------------------------------------------------------------
# Streams
# ------------------------------------------------------------------------------

# One bit a line; lines starting with # are comments.
proc cic::read_stream {path} {
    variable shortest
    if {![file isfile $path]} {
        error "no such stream: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set bits {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set value [string trimright $line]
        if {$value ni {0 1}} {
            error "$path:$number: not a bit: '$line'"
        }
        lappend bits $value
    }

    if {[llength $bits] == 0} {
        error "$path: no bits"
    }
    if {[llength $bits] < $shortest} {
        error "$path: [llength $bits] bits, fewer than $shortest"
    }
    return $bits
}

proc cic::write_lines {path values} {
    set channel [open $path w]
    puts $channel [join $values \n]
    close $channel
}

# ------------------------------------------------------------------------------
# Reference and simulation
# ------------------------------------------------------------------------------

proc cic::reference {path args} {
    global root
    set script [file join $root tests cic_reference.py]
    if {[catch {exec python3 $script $path {*}$args 2>@1} output]} {
        error "reference failed on $path $args: $output"
    }
    set words [split [string trim $output] \n]
    foreach word $words {
        if {![string is digit -strict $word]} {
            error "reference gave '$word' for $path $args"
        }
    }
    return $words
}

# Figures that the testbench prints as name = integer
proc cic::simulate {image bits_file expected_file extra} {
    if {[catch {exec vvp -n $image +bits=$bits_file +expected=$expected_file {*}$extra 2>@1} output]} {
        error "simulation failed ($bits_file $extra): $output"
    }
    set figures [dict create]
    foreach name {bits words mismatches unknown_outputs} {
        set found [regexp -all -inline -line "^$name = (\\d+)\$" $output]
        if {[llength $found] != 2} {
            error "simulation of $bits_file $extra printed no single $name:\n$output"
        }
        dict set figures $name [lindex $found 1]
    }
    return $figures
}

proc cic::run {image name stream bits work} {
    variable ratio
    variable reset_cycles
    variable reset_offset

    set count [llength $bits]
    set bits_file [file join $work $name.in]
    write_lines $bits_file $bits

    # Straight through
    set expected [reference $stream]
    if {[llength $expected] != $count / $ratio} {
        error "reference gave [llength $expected] words for the $count bits of $stream"
    }
    set expected_file [file join $work $name.expected]
    write_lines $expected_file $expected
    set straight [simulate $image $bits_file $expected_file {}]

    # Reset in the middle, away from a word boundary
    set reset_bit [expr {$ratio * ($count / (2 * $ratio)) + $reset_offset}]
    set restart [expr {$reset_bit + $reset_cycles}]
    set expected [concat [reference $stream --stop $reset_bit] [reference $stream --start $restart]]
    set expected_file [file join $work $name.reset.expected]
    write_lines $expected_file $expected
    set reset [simulate $image $bits_file $expected_file \
        [list +reset_bit=$reset_bit +reset_cycles=$reset_cycles]]

    foreach figures [list $straight $reset] {
        if {[dict get $figures bits] != $count} {
            error "testbench read [dict get $figures bits] of the $count bits of $stream"
        }
    }
    return [list $straight $reset]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc cic::main {arguments} {
    global root options usage
    if {[catch {cmdline::getoptions arguments $options $usage} parsed]} {
        error $parsed
    }
    if {[llength $arguments] > 0} {
        error "unexpected arguments: $arguments"
    }
    set work [dict get $parsed work]
    if {[file pathtype $work] ne "absolute"} {
        set work [file join $root $work]
    }
    foreach tool {iverilog vvp python3} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }

    set pattern [dict get $parsed streams]
    if {[file pathtype $pattern] ne "absolute"} {
        set pattern [file join $root $pattern]
    }
    set streams [lsort [glob -nocomplain -types f $pattern]]
    if {[llength $streams] == 0} {
        error "no stream matches $pattern"
    }

    file mkdir $work
    set image [file join $work cic_bench.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image \
            [file join $root tb cic_bench.sv] [file join $root rtl hazlo_cic.sv] 2>@1} output]} {
        error "iverilog failed: $output"
    }

    set mismatches 0
    set unknown 0
    foreach stream $streams {
        set name [file rootname [file tail $stream]]
        set bits [read_stream $stream]
        lassign [run $image $name $stream $bits $work] straight reset
        puts [format "%-20s %5d bits %3d words %3d mismatches %3d unknown   reset: %3d words %3d mismatches %3d unknown" \
            $name [llength $bits] \
            [dict get $straight words] [dict get $straight mismatches] [dict get $straight unknown_outputs] \
            [dict get $reset words] [dict get $reset mismatches] [dict get $reset unknown_outputs]]
        incr mismatches [expr {[dict get $straight mismatches] + [dict get $reset mismatches]}]
        incr unknown [expr {[dict get $straight unknown_outputs] + [dict get $reset unknown_outputs]}]
    }

    puts "mismatches = $mismatches"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cic::main $argv} message]} {
        puts stderr "cic_bench: $message"
        exit 1
    }
}
