# ------------------------------------------------------------------------------
# harness.tcl   Test cases, known misses and summary
# ------------------------------------------------------------------------------
# A suite sources this file with suite set to its own name. tests/misses
# lists known failing cases as SUITE/CASE and a reason; such a case is
# still run and printed, and does not fail the suite.

namespace eval harness {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable misses [dict create]
    variable names  {}
    variable passed 0
    variable failed 0
    variable missed 0

    set channel [open [file join $root tests misses] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)/(\S+)\s+(\S.*)$} $line -> suite name reason]} {
            error "tests/misses: not SUITE/CASE and a reason: $line"
        }
        if {$suite eq $::suite} {
            dict set misses $name $reason
        }
    }
    close $channel
}

proc case {name body} {
    variable ::harness::misses
    if {$name in $::harness::names} {
        error "case $name defined twice"
    }
    lappend ::harness::names $name
    if {[catch {uplevel #0 $body} message]} {
        if {[dict exists $misses $name]} {
            puts "MISS  $name: $message (known: [dict get $misses $name])"
            incr ::harness::missed
        } else {
            puts "FAIL  $name: $message"
            incr ::harness::failed
        }
    } else {
        if {[dict exists $misses $name]} {
            puts "PASS  $name (listed in tests/misses)"
        } else {
            puts "PASS  $name"
        }
        incr ::harness::passed
    }
}

proc expect_error {script message} {
    if {![catch {uplevel 1 $script} result]} {
        error "no error, expected \"$message\""
    }
    if {[string first $message $result] < 0} {
        error "error \"$result\" does not hold \"$message\""
    }
}

proc expect_near {name value want tolerance} {
    if {abs($value - $want) > $tolerance} {
        error "$name = $value, expected $want within $tolerance"
    }
}

# Prints the summary and exits with 1 on a failed case
proc finish {} {
    foreach name [dict keys $::harness::misses] {
        if {$name ni $::harness::names} {
            puts "FAIL  tests/misses lists $::suite/$name, which is no case"
            incr ::harness::failed
        }
    }
    puts [format "%s: %d cases, %d passed, %d failed, %d known misses" $::suite \
        [llength $::harness::names] $::harness::passed $::harness::failed $::harness::missed]
    exit [expr {$::harness::failed > 0}]
}
