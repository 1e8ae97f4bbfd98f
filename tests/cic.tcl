# ------------------------------------------------------------------------------
# cic.tcl   Tests of the CIC reference, testbench and flow readers
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set reference [file join $root tests cic_reference.py]
set bench [file join $root tb cic_bench.tcl]
set tclsh [info nameofexecutable]
set scratch [file join /tmp hazlo_cic_[pid]]

source [file join $root flow cic_flow.tcl]
set suite cic
source [file join $root tests harness.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc stream_text {bits} {
    return "# test stream\n[join $bits \n]\n"
}

# Exit code, stdout and stderr of a command
proc run {args} {
    global scratch
    set out [file join $scratch stdout]
    set err [file join $scratch stderr]
    set code 0
    if {[catch {exec {*}$args > $out 2> $err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "cannot run $args: $message"
        }
        set code [lindex $status 2]
    }
    set result [dict create code $code]
    foreach {key path} [list stdout $out stderr $err] {
        set channel [open $path r]
        dict set result $key [string trim [read $channel]]
        close $channel
    }
    return $result
}

proc words_of {path args} {
    global reference
    set result [run python3 $reference $path {*}$args]
    if {[dict get $result code] != 0} {
        error "reference failed: [dict get $result stderr]"
    }
    return [split [dict get $result stdout] \n]
}

proc expect_words {actual expected} {
    if {$actual ne $expected} {
        error "words {$actual}, expected {$expected}"
    }
}

proc expect_exit {result message} {
    if {[dict get $result code] == 0} {
        error "exit code 0, expected a failure"
    }
    if {[string first $message [dict get $result stderr]] < 0} {
        error "stderr \"[dict get $result stderr]\" does not hold \"$message\""
    }
}

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

file mkdir $scratch
try {
    # 64 * 65 * 66 / 6 first, then the full scale 64^3 from the third word on
    case reference_all_ones {
        set path [write_file ones.bits [stream_text [lrepeat 320 1]]]
        expect_words [words_of $path] {45760 220480 262144 262144 262144}
    }

    case reference_zeros {
        set path [write_file zeros.bits [stream_text [lrepeat 256 0]]]
        expect_words [words_of $path] {0 0 0 0}
    }

    # Alternating bits settle at exactly half of 64^3.
    case reference_half {
        set bits {}
        for {set n 0} {$n < 512} {incr n} {
            lappend bits [expr {($n + 1) % 2}]
        }
        set path [write_file half.bits [stream_text $bits]]
        set words [words_of $path]
        expect_words [lrange $words 2 end] [lrepeat 6 131072]
    }

    # A one on the 64th bit reaches the first word with weight 1. A one on the
    # 65th bit misses it and gives the second word the 64 * 65 / 2 that a one
    # on the first bit gives the first word.
    case reference_word_edge {
        set bits [lrepeat 320 0]
        lset bits 63 1
        expect_words [words_of [write_file edge_64.bits [stream_text $bits]]] {1 2142 1953 0 0}
        set bits [lrepeat 320 0]
        lset bits 64 1
        expect_words [words_of [write_file edge_65.bits [stream_text $bits]]] {0 2080 2016 0 0}
    }

    case reference_range {
        set bits [concat [lrepeat 100 0] [lrepeat 192 1]]
        set path [write_file range.bits [stream_text $bits]]
        expect_words [words_of $path --start 100] {45760 220480 262144}
        expect_words [words_of $path --start 100 --stop 228] {45760 220480}
    }

    case reference_missing_stream {
        expect_exit [run python3 $reference [file join $scratch absent.bits]] "no such stream"
    }

    case reference_empty_stream {
        expect_exit [run python3 $reference [write_file empty.bits "# nothing\n"]] "no bits"
    }

    case reference_garbled_stream {
        set text [stream_text [concat [lrepeat 100 1] 2 [lrepeat 100 0]]]
        expect_exit [run python3 $reference [write_file garbled.bits $text]] "not a bit"
        set text [stream_text [concat [lrepeat 100 1] {{}} [lrepeat 100 0]]]
        expect_exit [run python3 $reference [write_file blank.bits $text]] "not a bit"
    }

    case reference_too_few_bits {
        expect_exit [run python3 $reference [write_file few.bits [stream_text [lrepeat 63 1]]]] \
            "fewer than 64 bits"
    }

    # --------------------------------------------------------------------------
    # Testbench
    # --------------------------------------------------------------------------

    case bench_known_stream {
        set bits {}
        for {set n 0} {$n < 448} {incr n} {
            lappend bits [expr {(7 * ($n + 1)) / 10 - (7 * $n) / 10}]
        }
        write_file good/cic_density.bits [stream_text $bits]
        set result [run $tclsh $bench -streams [file join $scratch good cic_*.bits] \
            -work [file join $scratch work]]
        if {[dict get $result code] != 0} {
            error "exit code [dict get $result code]: [dict get $result stderr]"
        }
        set figures [regexp -all -inline -line {^\w+ = \d+$} [dict get $result stdout]]
        if {$figures ne {{mismatches = 0} {unknown_outputs = 0}}} {
            error "printed {$figures}"
        }
        if {![regexp {cic_density\s+448 bits\s+7 words\s+0 mismatches} [dict get $result stdout]]} {
            error "no line for the stream: [dict get $result stdout]"
        }
    }

    # One word off by its lowest bit and one word dropped from the expected
    # list give one mismatch each.
    case bench_counts_mismatches {
        set image [file join $scratch work cic_bench.vvp]
        if {![file isfile $image]} {
            error "bench_known_stream left no compiled testbench"
        }
        set bits [lrepeat 256 1]
        set input [write_file plain.in "[join $bits \n]\n"]
        set wrong [write_file wrong.expected "45760\n220481\n262144\n262144\n"]
        set result [run vvp -n $image +bits=$input +expected=$wrong]
        if {![regexp -line {^mismatches = 1$} [dict get $result stdout]]} {
            error "one wrong word: [dict get $result stdout]"
        }
        set short [write_file short.expected "45760\n220480\n262144\n"]
        set result [run vvp -n $image +bits=$input +expected=$short]
        if {![regexp -line {^mismatches = 1$} [dict get $result stdout]]} {
            error "one extra word: [dict get $result stdout]"
        }
    }

    case bench_no_stream {
        set result [run $tclsh $bench -streams [file join $scratch none cic_*.bits] \
            -work [file join $scratch work]]
        expect_exit $result "no stream matches"
    }

    case bench_empty_stream {
        write_file empty/cic_empty.bits ""
        set result [run $tclsh $bench -streams [file join $scratch empty cic_*.bits] \
            -work [file join $scratch work]]
        expect_exit $result "no bits"
    }

    case bench_short_stream {
        write_file short/cic_short.bits [stream_text [lrepeat 200 1]]
        set result [run $tclsh $bench -streams [file join $scratch short cic_*.bits] \
            -work [file join $scratch work]]
        expect_exit $result "fewer than 256"
    }

    case bench_garbled_stream {
        write_file garbled/cic_garbled.bits [stream_text [concat [lrepeat 200 1] 10 [lrepeat 200 0]]]
        set result [run $tclsh $bench -streams [file join $scratch garbled cic_*.bits] \
            -work [file join $scratch work]]
        expect_exit $result "not a bit"
    }

    # --------------------------------------------------------------------------
    # Flow readers
    # --------------------------------------------------------------------------

    set route_log "\[INFO DRT-0199\]   Number of violations = 7.\n\[INFO DRT-0199\]   Number of violations = 2.\n"
    set two_violations "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal Spacing\n\tsrcs: net3\n"

    case flow_route_violations {
        set count [cic_flow::route_violations [write_file drc_two.rpt $two_violations] \
            [write_file route_two.log $route_log]]
        if {$count != 2} {
            error "read $count violations, expected 2"
        }
        set count [cic_flow::route_violations [write_file drc_clean.rpt ""] \
            [write_file route_clean.log "Number of violations = 5.\nNumber of violations = 0.\n"]]
        if {$count != 0} {
            error "read $count violations, expected 0"
        }
    }

    case flow_route_missing_report {
        expect_error {cic_flow::route_violations [file join $scratch absent.rpt] \
            [write_file route_two.log $route_log]} "no detailed routing report"
    }

    case flow_route_no_count {
        expect_error {cic_flow::route_violations [write_file drc_clean.rpt ""] \
            [write_file route_none.log "\[INFO DRT-0195\] Start detail routing.\n"]} "no violation count"
    }

    case flow_route_disagreement {
        expect_error {cic_flow::route_violations [write_file drc_clean.rpt ""] \
            [write_file route_two.log $route_log]} "the report lists 0"
    }

    case flow_corner_figure {
        set log [write_file timing.log "setup_slack_ns = 7980.9342\nhold_slack_ns = -0.0125\n"]
        if {[cic_flow::corner_figure $log hold_slack_ns] != -0.0125} {
            error "hold slack read as [cic_flow::corner_figure $log hold_slack_ns]"
        }
    }

    case flow_corner_garbled {
        set log [write_file timing_garbled.log "setup_slack_ns = INF\n"]
        expect_error {cic_flow::corner_figure $log setup_slack_ns} "no single setup_slack_ns"
        expect_error {cic_flow::corner_figure $log hold_slack_ns} "no single hold_slack_ns"
        expect_error {cic_flow::corner_figure [file join $scratch absent.log] hold_slack_ns} "no timing log"
    }
} finally {
    file delete -force $scratch
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

finish
