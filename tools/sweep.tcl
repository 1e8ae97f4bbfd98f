# ------------------------------------------------------------------------------
# sweep.tcl   Model SNDR against input level at one corner
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval sweep {
    # dBFS, 3 dB steps from -60 and 1 dB steps near full scale
    variable levels {-60 -57 -54 -51 -48 -45 -42 -39 -36 -33 -30 -27 -24 -21 -18 -15
        -12 -9 -6 -5 -4 -3 -2 -1 0}
}

proc sweep::plot {csv png title} {
    set script [join [list \
        "set terminal pngcairo size 640,420" \
        "set output '$png'" \
        "set datafile separator ','" \
        "set key off" \
        "set grid" \
        "set xrange \[-63:3\]" \
        "set yrange \[0:75\]" \
        "set xlabel 'Input level (dBFS), 122.07 Hz'" \
        "set ylabel 'SNDR (dB), 8192-point Hann FFT'" \
        "set title '$title'" \
        "set arrow from -63,54 to 3,54 nohead dashtype 2" \
        "plot '$csv' skip 1 using 1:2 with linespoints pointtype 7 pointsize 0.6"] \n]
    exec gnuplot << $script
}

proc sweep::main {} {
    variable levels
    set folder  [blocks::environment SIGNOFF_DIR]
    set header  [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    set corner  [blocks::environment SIGNOFF_CORNER]

    set figures [model::measure [file join $folder blocks] $header $netlist]
    model::print_blocks $figures
    set constants [model::constants $figures]
    model::print $constants

    set csv [file join $folder sweep.csv]
    set channel [open $csv w]
    puts $channel "level_dbfs,sndr_db,hd2_dbc,hd3_dbc,overload_clears"
    set best {}
    foreach level $levels {
        set amplitude [expr {$model::full_scale * 10.0 ** ($level / 20.0)}]
        set run [file join $folder level_$level]
        set stimulus [dict create AMPLITUDE $amplitude FREQUENCY $model::sine_frequency \
            PERIODS $model::sine_periods SEED 1 BITS [file join $run sine.bits]]
        set result [model::run $run $constants $stimulus]
        lassign [spectrum::figures [spectrum::read_bits [file join $run sine.bits]]] sndr hd2 hd3
        set clears [dict get $result overload_clears]
        puts $channel [format "%d,%.2f,%.2f,%.2f,%d" $level $sndr $hd2 $hd3 $clears]
        flush $channel
        puts [format "level %4d dBFS: sndr %6.2f dB, hd3 %7.2f dBc, overload clears %d" \
            $level $sndr $hd3 $clears]
        if {$best eq {} || $sndr > [lindex $best 1]} {
            set best [list $level $sndr]
        }
    }
    close $channel
    plot $csv [file join $folder sweep.png] \
        "HAZLO model, $corner corner, noise on (seed 1)"
    puts [format "peak_sndr_db     = %.2f" [lindex $best 1]]
    puts [format "peak_level_dbfs  = %d" [lindex $best 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
