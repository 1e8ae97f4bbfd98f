# ------------------------------------------------------------------------------
# spectrum.tcl   SNDR and harmonics of a bit stream
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bitstream.tcl]

namespace eval spectrum {
    namespace path ::bitstream

    # 8192 points at 100 kHz: bins of 12.207 Hz, so 122.07 Hz is bin 10 and
    # the band to 781.25 Hz ends at bin 64. A coherent tone under a periodic
    # Hann window fills its own bin and one on each side; DC fills bins 0
    # and 1, which are left out of the band.
    variable points 8192
    variable tone   10
    variable band   64
    variable first  2
}

# ------------------------------------------------------------------------------
# Transform
# ------------------------------------------------------------------------------

# In-place radix-2 FFT of real and imaginary lists; the length is a power of 2
proc spectrum::fft {re im} {
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        error "FFT length $n is not a power of 2"
    }

    # bit-reversed order
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} {
            incr j -$k
            set k [expr {$k >> 1}]
        }
        incr j $k
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size >> 1}]
        set step [expr {-2.0 * $pi / $size}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos($step * $m)}]
            set wi [expr {sin($step * $m)}]
            for {set a $m} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Power of bins 0 to n/2 of the Hann-windowed sequence
proc spectrum::power {ys} {
    set n [llength $ys]
    set pi [expr {acos(-1)}]
    set re {}
    set index 0
    foreach y $ys {
        lappend re [expr {$y * 0.5 * (1.0 - cos(2.0 * $pi * $index / $n))}]
        incr index
    }
    lassign [fft $re [lrepeat $n 0.0]] re im
    set result {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend result [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc spectrum::lobe {power centre} {
    ::tcl::mathop::+ {*}[lrange $power $centre-1 $centre+1]
}

proc spectrum::decibels {ratio} {
    if {$ratio <= 0} {
        error "no power where a power is needed"
    }
    return [expr {10.0 * log10($ratio)}]
}

# {sndr hd2 hd3} in dB and dBc of the last points values of ys
proc spectrum::figures {ys} {
    variable points
    variable tone
    variable band
    variable first
    if {[llength $ys] < $points} {
        error "stream has [llength $ys] values, need $points"
    }
    set power [power [lrange $ys end-[expr {$points - 1}] end]]
    set signal [lobe $power $tone]
    set total [::tcl::mathop::+ {*}[lrange $power $first $band]]
    set hd2 [decibels [expr {[lobe $power [expr {2 * $tone}]] / $signal}]]
    set hd3 [decibels [expr {[lobe $power [expr {3 * $tone}]] / $signal}]]
    return [list [decibels [expr {$signal / ($total - $signal)}]] $hd2 $hd3]
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

# One bit (0 or 1) a line, mapped to -1 and +1
proc spectrum::read_bits {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set ys {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "0"} {
            lappend ys -1
        } elseif {$line eq "1"} {
            lappend ys 1
        } else {
            error "$path line $number: not a bit: $line"
        }
    }
    return $ys
}

proc spectrum::write_bits {path ys} {
    set channel [open $path w]
    foreach y $ys {
        puts $channel [expr {$y > 0 ? 1 : 0}]
    }
    close $channel
}

# Spectrum in dBFS (a full-scale sine reads 0 dBFS) against frequency, by
# gnuplot
proc spectrum::plot {path ys title} {
    variable points
    set power [power [lrange $ys end-[expr {$points - 1}] end]]
    set full [expr {($points / 4.0) ** 2}]
    set data [file rootname $path].dat
    set channel [open $data w]
    for {set k 1} {$k < [llength $power]} {incr k} {
        puts $channel [format "%.6g %.6g" [expr {$k * 1e5 / $points}] \
            [expr {10.0 * log10(max([lindex $power $k], 1e-30) / $full)}]]
    }
    close $channel
    set script [join [list \
        "set terminal pngcairo size 800,500" \
        "set output '$path'" \
        "set logscale x" \
        "set xrange \[10:50000\]" \
        "set yrange \[-160:10\]" \
        "set xlabel 'Frequency (Hz)'" \
        "set ylabel 'Power (dBFS, Hann, $points points)'" \
        "set title '$title'" \
        "set arrow from 781.25,-160 to 781.25,10 nohead dashtype 2" \
        "plot '$data' using 1:2 with lines notitle"] \n]
    exec gnuplot << $script
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc spectrum::main {arguments} {
    variable points
    if {[llength $arguments] == 0} {
        error "usage: spectrum.tcl FILE ?-bits? ?-clock COLUMN -dout COLUMN -enable SECONDS\
            -skip PERIODS? ?-overload COLUMN? ?-vdd VOLTS? ?-write BITS? ?-plot PNG -title TEXT?"
    }
    set vdd [default_vdd]
    if {$vdd eq {}} {
        set vdd none
    }
    set options [options [lrange $arguments 1 end] \
        [list -clock v(clk) -dout v(dout) -enable 1e-6 -skip 100 -vdd $vdd \
            -overload none -write none -plot none -title spectrum] \
        {-bits} {-enable -skip}]
    set path [lindex $arguments 0]

    if {[dict get $options -bits] && [dict get $options -overload] ne "none"} {
        error "-overload needs a waveform, not -bits"
    }
    if {[dict get $options -bits]} {
        set ys [read_bits $path]
    } else {
        set skip [dict get $options -skip]
        if {![is_number [dict get $options -vdd]]} {
            error "no -vdd given and SIGNOFF_VDD is not set"
        }
        set wave [read_wave $path]
        set samples [sample $wave [dict get $options -clock] [dict get $options -dout] \
            [dict get $options -vdd] [dict get $options -enable] [expr {$skip + $points}]]
        set ys [lmap sample [lrange $samples $skip end] {lindex $sample 1}]
        # every clear of the overload detector, skipped periods included,
        # must follow a run long enough for it; how often it acted
        overload $wave $options $samples
    }
    lassign [figures $ys] sndr hd2 hd3
    puts [format "sndr_db = %.2f" $sndr]
    puts [format "hd2_dbc = %.2f" $hd2]
    puts [format "hd3_dbc = %.2f" $hd3]

    if {[dict get $options -write] ne "none"} {
        write_bits [dict get $options -write] $ys
    }
    if {[dict get $options -plot] ne "none"} {
        plot [dict get $options -plot] $ys [dict get $options -title]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
}
