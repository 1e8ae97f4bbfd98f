# ------------------------------------------------------------------------------
# datasheet_plots.tcl   Datasheet curves from the sign-off run's files
# ------------------------------------------------------------------------------
# Usage: tclsh tools/datasheet_plots.tcl RUN SWEEP OUT
#   RUN    the folder that `signoff run signoff/hazlo.toml` leaves
#          (build/signoff/hazlo), with spec/BENCH/CORNER folders under it
#   SWEEP  the folder with the sweep_CORNER.csv files of `make sweep`
#   OUT    the folder for the PNG files

set here [file dirname [file normalize [info script]]]
source [file join $here spectrum.tcl]

namespace eval datasheet_plots {
    namespace path {::bitstream ::spectrum}
    variable corners {typical slow fast}
}

proc datasheet_plots::gnuplot {lines} {
    exec gnuplot << [join $lines \n]
}

proc datasheet_plots::require {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    return $path
}

# A file of one bench's run at one corner: signoff keeps each in
# spec/BENCH/CORNER under the run's folder
proc datasheet_plots::run_file {folder bench corner name} {
    return [require [file join $folder spec $bench $corner $name]]
}

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

proc datasheet_plots::sweep {folder png} {
    variable corners
    set plots {}
    foreach corner $corners {
        set csv [require [file join $folder sweep_$corner.csv]]
        lappend plots "'$csv' skip 1 using 1:2 with linespoints pointtype 7 pointsize 0.5 title '$corner'"
    }
    gnuplot [list \
        "set terminal pngcairo size 640,420" "set output '$png'" \
        "set datafile separator ','" "set grid" "set key bottom right" \
        "set xrange \[-63:3\]" "set yrange \[0:75\]" \
        "set xlabel 'Input level (dBFS), 122.07 Hz'" \
        "set ylabel 'SNDR (dB), 8192-point Hann FFT'" \
        "set title 'SNDR against input level, model'" \
        "set arrow from -63,54 to 3,54 nohead dashtype 2" \
        "plot [join $plots {, }]"]
}

proc datasheet_plots::spectrum_plot {run png} {
    set bits [run_file $run model typical [file join noisy sine.bits]]
    set scratch [file join /tmp hazlo_plots_[pid]]
    file mkdir $scratch
    spectrum::plot [file join $scratch spectrum.png] [read_bits $bits] \
        "Output spectrum, -3 dBFS at 122.07 Hz, model at typical, noise on"
    file rename -force [file join $scratch spectrum.png] $png
    file delete -force $scratch
}

# Model density error over DC input at each corner, with the transistor
# figures at +40 and -40 nA
proc datasheet_plots::dc_error {run png} {
    variable corners
    set scratch [file join /tmp hazlo_plots_[pid]]
    file mkdir $scratch
    set points [file join $scratch transistors.dat]
    set channel [open $points w]
    foreach corner $corners {
        foreach bench {modulator_dc modulator_dc_minus} sign {pos neg} level {40 -40} {
            set wave [read_wave [run_file $run $bench $corner stream.txt]]
            set samples [sample $wave v(clk_$sign) v(dout_$sign) [vdd_of $corner] 1e-6 $::bitstream::periods]
            set density [density [lmap sample $samples {lindex $sample 1}]]
            puts $channel [format "%d,%.4f" $level [expr {100.0 * ($density - $level / 100.0)}]]
        }
    }
    close $channel
    set plots {}
    foreach corner $corners {
        set csv [run_file $run model $corner dc_sweep.csv]
        lappend plots "'$csv' skip 1 using 1:2 with linespoints pointtype 7 pointsize 0.5 title 'model, $corner'"
    }
    lappend plots "'$points' using 1:2 with points pointtype 6 pointsize 1.2 title 'transistors, each corner'"
    gnuplot [list \
        "set terminal pngcairo size 640,420" "set output '$png'" \
        "set datafile separator ','" "set grid" "set key at 95,-0.9 right top" \
        "set xrange \[-100:100\]" "set yrange \[-3.5:3.5\]" \
        "set xlabel 'DC input I(INP) - I(INN) (nA)'" \
        "set ylabel 'Density error (%FS), 256-period window'" \
        "set title 'DC density error against input'" \
        "set arrow from -100,3 to 100,3 nohead dashtype 2" \
        "set arrow from -100,-3 to 100,-3 nohead dashtype 2" \
        "plot [join $plots {, }]"]
    file delete -force $scratch
}

proc datasheet_plots::vdd_of {corner} {
    dict get {typical 1.8 slow 1.62 fast 1.98} $corner
}

# 64-period running mean of the +40 nA modulator from EN, typical
proc datasheet_plots::wakeup {run png} {
    set wave [read_wave [run_file $run modulator_dc typical stream.txt]]
    set samples [sample $wave v(clk_pos) v(dout_pos) 1.8 1e-6 $::bitstream::periods]
    set ys [lmap sample $samples {lindex $sample 1}]
    set final [density $ys]
    set high [expr {$final + $::bitstream::band}]
    set low  [expr {$final - $::bitstream::band}]
    set scratch [file join /tmp hazlo_plots_[pid]]
    file mkdir $scratch
    set data [file join $scratch wakeup.dat]
    set channel [open $data w]
    set n $::bitstream::running
    for {set k [expr {$n - 1}]} {$k < [llength $ys]} {incr k} {
        set mean [expr {double([::tcl::mathop::+ {*}[lrange $ys [expr {$k - $n + 1}] $k]]) / $n}]
        puts $channel [format "%.6f %.5f" [expr {1e3 * ([lindex $samples $k 0] - 1e-6)}] $mean]
    }
    close $channel
    gnuplot [list \
        "set terminal pngcairo size 640,420" "set output '$png'" \
        "set grid" "set key off" "set xrange \[0:3.7\]" "set yrange \[0:0.6\]" \
        "set xlabel 'Time from EN (ms)'" \
        "set ylabel '64-period running mean of y'" \
        "set title 'Wake-up at +40 nA, transistors, typical'" \
        "set arrow from 0,$high to 3.7,$high nohead dashtype 2" \
        "set arrow from 0,$low to 3.7,$low nohead dashtype 2" \
        "set arrow from 1.0,0 to 1.0,0.6 nohead dashtype 3" \
        "plot '$data' using 1:2 with steps"]
    file delete -force $scratch
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc datasheet_plots::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: datasheet_plots.tcl RUN SWEEP OUT"
    }
    lassign $arguments run sweep out
    file mkdir $out
    sweep $sweep [file join $out sndr_sweep.png]
    spectrum_plot $run [file join $out spectrum.png]
    dc_error $run [file join $out dc_error.png]
    wakeup $run [file join $out wakeup.png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet_plots::main $argv} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
}
