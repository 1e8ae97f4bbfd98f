# ------------------------------------------------------------------------------
# model.tcl   Model constants from block testbenches, and model runs
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]
source [file join $here spectrum.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period     10e-6
    variable full_scale 100e-9

    # -3 dBFS at 122.07 Hz, bin 10 of 8192 points, after 100 periods of
    # wake-up
    variable sine_amplitude 70.711e-9
    variable sine_frequency 122.0703125
    variable sine_periods   8292

    # the specification's loop filter with an ideal node, mirror, DAC and
    # quantiser: H(s) = (1 + 1.5 sT) / (sT)^2
    variable ideal {
        I_B0 60e-9 I_DAC_ZERO 100e-9 I_DAC_ONE 100e-9 I_OFFSET 0.0
        DAC_ZERO_SLOPE 0.0 DAC_ONE_SLOPE 0.0 K_NODE 1e-21 I_T10 50e-9 K_MIRROR 1e-21
        TAU_MIRROR 1e-12
        T1 10e-6 T2 10e-6 DIRECT 1.5 CMFB1 1.0 CMFB2 2.5 LEAK 0.0
        CURVE2 0.0 CURVE3 0.0 LIMIT1 20.0 LIMIT2 20.0 T_D 0.0 NOISE_DENSITY 0.0
    }
}

# ------------------------------------------------------------------------------
# Block testbenches
# ------------------------------------------------------------------------------

# The loop_filter testbench (0 nA) without its doubled pulse, which does
# not bear on the constants: started in the background, then read
proc model::loop_filter_start {folder header netlist} {
    variable root
    set edits {
        {^xw0 [^\n]*\n\+[^\n]*\n} {}
        {^set zero = \( a0 b0 c0 d0 w0 \)$} {set zero = ( a0 b0 c0 d0 )}
    }
    return [blocks::start $folder [file join $root tb loop_filter.spice] $header $netlist $edits]
}

proc model::loop_filter_finish {folder} {
    variable root
    blocks::finish $folder [file join $root tb loop_filter.spice]
    set arguments [list [file join $folder response.txt] -height 0.2 -reference {0 r0}]
    foreach copy {a0 b0 c0 d0} start {355e-6 365e-6 375e-6 385e-6} {
        lappend arguments -pulse [list 0 $copy $start]
    }
    return [blocks::tool loop_response.tcl $arguments]
}

# Every block testbench that the model takes a constant from, at one corner.
# The loop_filter testbench (five copies of the extracted loop filter, 1.5
# GB) runs beside the small ones and the transfer testbench (1.1 GB); the
# lag testbench (ten copies, 2.1 GB) runs after it, so that a model bench
# holds at most about 2.6 GB.
proc model::measure {folder header netlist} {
    set loop [file join $folder loop_filter]
    set pid [loop_filter_start $loop $header $netlist]
    if {[catch {measure_rest $folder $header $netlist} figures options]} {
        blocks::stop $pid
        return -options $options $figures
    }
    dict set figures loop [loop_filter_finish $loop]
    dict set figures lag [blocks::simulate [file join $folder lag] \
        [file join $model::root tb lag.spice] $header $netlist {} \
        {tau_10na_us tau_25na_us tau_60na_us tau_125na_us tau_210na_us
         i_10na i_25na i_60na i_125na i_210na}]
    return $figures
}

proc model::measure_rest {folder header netlist} {
    variable root
    set figures [dict create]
    foreach {name expected} {
        dac        {idac_na ib0p_na ib0n_na it10p_na it20p_na it21p_na ic1_na ic2_na}
        offset     {offset_na dac_zero_na dac_one_na}
        comparator {td_ns}
    } {
        dict set figures $name [blocks::simulate [file join $folder $name] \
            [file join $root tb $name.spice] $header $netlist {} $expected]
    }

    set dac [dict get $figures dac]
    blocks::simulate [file join $folder transfer] [file join $root tb transfer.spice] $header $netlist
    dict set figures transfer [blocks::tool transfer.tcl [list \
        [file join $folder transfer transfer.txt] \
        -stage1 [expr {1e-9 * [dict get $dac it10p_na]}] \
        -stage2 [expr {1e-9 * [dict get $dac ic2_na]}] \
        -discharge [expr {1e-9 * [dict get $dac ic1_na]}]]]

    dict set figures noise [noise [file join $folder noise] $header $netlist]
    return $figures
}

# The noise testbench runs its own decks in a folder of its own
proc model::noise {folder header netlist} {
    variable root
    file mkdir $folder
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set log [file join $folder noise.log]
    set status [catch {exec tclsh [file join $root tools noise.tcl] >& $log} message]
    set ::env(SIGNOFF_DIR) $saved
    if {$status} {
        error "the noise testbench failed (see $log): $message"
    }
    return [blocks::figures [join [blocks::read_lines $log] \n]]
}

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

# K of the input node, K dI/dt = I (I_sense - I), from tau = K / I at the
# lag testbench's currents, fitted in relative error
proc model::node_constant {lag} {
    set sum 0.0
    set squares 0.0
    set points {}
    foreach current {10 25 60 125 210} {
        set tau [expr {1e-6 * [dict get $lag tau_${current}na_us]}]
        set node [expr {1e-9 * [dict get $lag i_${current}na]}]
        if {$tau <= 0 || $node <= 0} {
            error "the lag testbench gives tau $tau s at $node A"
        }
        set ratio [expr {1.0 / ($tau * $node)}]
        set sum [expr {$sum + $ratio}]
        set squares [expr {$squares + $ratio * $ratio}]
        lappend points $ratio
    }
    set constant [expr {$sum / $squares}]
    set worst [tcl::mathfunc::max {*}[lmap ratio $points {expr {abs(1.0 - $constant * $ratio)}}]]
    return [list $constant $worst]
}

# Model parameters from the block figures
proc model::constants {figures} {
    variable period
    set loop     [dict get $figures loop]
    set dac      [dict get $figures dac]
    set offset   [dict get $figures offset]
    set transfer [dict get $figures transfer]
    set noise    [dict get $figures noise]

    set bias       [expr {0.5e-9 * ([dict get $dac ib0p_na] + [dict get $dac ib0n_na])}]
    set dac_zero   [expr {1e-9 * [dict get $offset dac_zero_na]}]
    set dac_one    [expr {1e-9 * [dict get $offset dac_one_na]}]
    set reset      [expr {$bias + 0.25 * ($dac_zero + $dac_one)}]
    set t_d        [expr {1e-9 * [dict get $figures comparator td_ns]}]
    lassign [node_constant [dict get $figures lag]] node node_error

    # The loop's excess delay less the input node, the mirror's diode and t_d
    # is the mirror's fixed lag. The lags are taken at the two node currents
    # of the loop at 0 nA, I_B0 and I_B0 + I_DAC, and added as delays.
    set bias10 [expr {1e-9 * [dict get $dac it10p_na]}]
    set diode [dict get $transfer mirror_constant]
    set low [expr {$bias}]
    set high [expr {$bias + $dac_zero}]
    set node_lag [expr {0.5 * $node * (1.0 / $low + 1.0 / $high)}]
    set diode_lag [expr {0.5 * $diode * $reset / $bias10 * (1.0 / $low + 1.0 / $high)}]
    set mirror [expr {[dict get $loop delay0_t] * $period - $t_d - $node_lag - $diode_lag}]
    if {$mirror <= 0} {
        error [format "the loop's excess delay %.3g T is less than the lags of the node (%.3g us),\
            the mirror's diode (%.3g us) and t_d" [dict get $loop delay0_t] \
            [expr {1e6 * $node_lag}] [expr {1e6 * $diode_lag}]]
    }

    # T1 and T2 from a and k: a T = DIRECT T1, k = (nU_T / w) T^2 / (i_r T1 T2)
    set direct [expr {[dict get $dac it20p_na] / [dict get $dac it21p_na]}]
    set t1 [expr {[dict get $loop a0] * $period / $direct}]
    set gain [expr {1e6 * [dict get $loop gain0_mv_per_na]}]
    set t2 [expr {[dict get $transfer scale_v] * $period * $period / ($reset * $t1 * $gain)}]

    return [dict create \
        I_B0           $bias \
        I_DAC_ZERO     $dac_zero \
        I_DAC_ONE      $dac_one \
        I_OFFSET       [expr {1e-9 * [dict get $offset offset_na]}] \
        DAC_ZERO_SLOPE [dict get $transfer dac_zero_slope] \
        DAC_ONE_SLOPE  [dict get $transfer dac_one_slope] \
        K_NODE         $node \
        I_T10          $bias10 \
        K_MIRROR       $diode \
        TAU_MIRROR     $mirror \
        T1             $t1 \
        T2             $t2 \
        DIRECT         $direct \
        CMFB1          [expr {[dict get $dac ic1_na] / [dict get $dac it10p_na]}] \
        CMFB2          [expr {[dict get $dac ic2_na] / [dict get $dac it21p_na]}] \
        LEAK           [dict get $loop leak0_per_period] \
        CURVE2         [dict get $transfer curve2] \
        CURVE3         [dict get $transfer curve3] \
        LIMIT1         [dict get $transfer limit1] \
        LIMIT2         [dict get $transfer limit2] \
        T_D            $t_d \
        NOISE_DENSITY  [expr {1e-12 * [dict get $noise noise_density_pa]}] \
        node_fit_pct   [expr {100.0 * $node_error}] \
        mirror_fixed_bench_us [dict get $transfer mirror_fixed_us]]
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

# Compiles the model with constants and stimulus as parameters, runs it in
# Icarus and returns the DOUT bits (0 and 1) at the falling CLK edges
proc model::run {folder constants stimulus} {
    variable root
    file mkdir $folder
    set arguments [list iverilog -g2012 -o [file join $folder model.vvp]]
    dict for {name value} [dict merge $constants $stimulus] {
        if {![string is upper [string index $name 0]]} {
            continue
        }
        if {[string is double -strict $value]} {
            lappend arguments -Phazlo_model_bench.$name=$value
        } else {
            lappend arguments "-Phazlo_model_bench.$name=\"$value\""
        }
    }
    lappend arguments [file join $root model hazlo_model_bench.sv] \
        [file join $root model hazlo_modulator.sv]
    if {[catch {exec -ignorestderr {*}$arguments 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && vvp -n model.vvp -none"} output]} {
        error "the model run failed: $output"
    }
    set figures [blocks::figures $output]
    if {![dict exists $figures periods]} {
        error "the model run printed no periods: $output"
    }
    return $figures
}

proc model::sine {folder constants seed noise} {
    variable sine_amplitude
    variable sine_frequency
    variable sine_periods
    if {!$noise} {
        dict set constants NOISE_DENSITY 0.0
    }
    set stimulus [dict create AMPLITUDE $sine_amplitude FREQUENCY $sine_frequency \
        PERIODS $sine_periods SEED $seed BITS [file join $folder sine.bits]]
    set result [run $folder $constants $stimulus]
    set ys [spectrum::read_bits [file join $folder sine.bits]]
    if {[llength $ys] != $sine_periods} {
        error "the model wrote [llength $ys] bits, not $sine_periods"
    }
    return [list {*}[spectrum::figures $ys] [dict get $result overload_clears]]
}

# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

proc model::print {figures} {
    dict for {name value} $figures {
        puts [format "%-21s = %.6g" $name $value]
    }
}

# Density error of the model against DC input, without noise, by the
# measurement of modulator_dc, written as CSV for the datasheet
proc model::dc_sweep {folder constants path} {
    dict set constants NOISE_DENSITY 0.0
    set channel [open $path w]
    puts $channel "input_na,density_error_pct"
    for {set level -90} {$level <= 90} {incr level 10} {
        set run [file join $folder dc_$level]
        set wave [file join $run dout.txt]
        run $run $constants [dict create LEVEL [expr {$level * 1e-9}] PERIODS 366 \
            BITS [file join $run dout.bits] WAVE $wave]
        set samples [bitstream::sample [bitstream::read_wave $wave] v(clk) v(dout) 1.8 1e-6 366]
        set density [bitstream::density [lmap sample $samples {lindex $sample 1}]]
        puts $channel [format "%d,%.4f" $level [expr {100.0 * ($density - $level / 100.0)}]]
    }
    close $channel
}

# The block figures behind the constants, for the record
proc model::print_blocks {figures} {
    foreach {block names} {
        loop     {gain0_mv_per_na a0 delay0_t leak0_per_period}
        transfer {transfer_residual_pct scale_v limit1_v limit2_v mirror_fixed_us mirror_fit_pct}
        noise    {noise_pa_rms switch_share_pct gain_error_pct}
    } {
        foreach name $names {
            set label [expr {[string match ${block}_* $name] ? $name : "${block}_$name"}]
            puts [format "%-21s = %.6g" $label [dict get $figures $block $name]]
        }
    }
}

proc model::main {} {
    set folder  [blocks::environment SIGNOFF_DIR]
    set header  [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]

    set figures [measure [file join $folder blocks] $header $netlist]
    print_blocks $figures
    set constants [constants $figures]
    print $constants

    lassign [sine [file join $folder quiet] $constants 1 0] sndr hd2 hd3 clears
    puts [format "sndr_quiet_db    = %.2f" $sndr]
    puts [format "hd2_quiet_dbc    = %.2f" $hd2]
    puts [format "hd3_quiet_dbc    = %.2f" $hd3]
    lassign [sine [file join $folder noisy] $constants 1 1] sndr hd2 hd3 clears
    puts [format "hd2_dbc          = %.2f" $hd2]
    puts [format "hd3_dbc          = %.2f" $hd3]
    puts [format "overload_clears  = %d" $clears]
    dc_sweep [file join $folder dc] $constants [file join $folder dc_sweep.csv]
    puts "note: the noise is an estimate from .noise, which holds the clocked circuit at one operating point"
    puts [format "sndr_db          = %.2f" $sndr]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
