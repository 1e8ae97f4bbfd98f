# ------------------------------------------------------------------------------
# model.tcl   Tests of the model driver, its fits and its runs
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model.tcl]
source [file join $root tools transfer.tcl]
set suite model
source [file join $root tests harness.tcl]

set scratch [file join /tmp hazlo_model_[pid]]
file mkdir $scratch

proc write_wave {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Block figures of a made-up corner whose constants are known by hand
proc block_figures {} {
    dict create \
        loop       {gain0_mv_per_na 0.1 a0 2.5 delay0_t 0.4 leak0_per_period -0.01} \
        lag        {tau_10na_us 20 tau_25na_us 8 tau_60na_us 3.3333333333 tau_125na_us 1.6
                    tau_210na_us 0.95238095238 i_10na 10 i_25na 25 i_60na 60 i_125na 125 i_210na 210} \
        dac        {idac_na 100 ib0p_na 60 ib0n_na 60 it10p_na 50 it20p_na 20 it21p_na 10
                    ic1_na 50 ic2_na 30} \
        offset     {offset_na 1.5 dac_zero_na 99 dac_one_na 101} \
        comparator {td_ns 100} \
        transfer   {transfer_gain 0.45 curve2 0.001 curve3 -0.002 dac_zero_slope 0 dac_one_slope 0
                    mirror_fixed_us 0.5 mirror_constant 40e-15 scale_v 0.1 limit1 2 limit2 2.5} \
        noise      {noise_density_pa 1.5}
}

try {

    # --------------------------------------------------------------------------
    # Fits
    # --------------------------------------------------------------------------

    case least_squares_cubic {
        set rows {}
        set values {}
        foreach x {-2 -1 -0.5 0 0.5 1 2 3} {
            lappend rows [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}]]
            lappend values [expr {0.3 - 1.5 * $x + 0.25 * $x * $x + 2.0 * $x * $x * $x}]
        }
        foreach got [transfer::least_squares $rows $values] want {0.3 -1.5 0.25 2.0} {
            expect_near coefficient $got $want 1e-9
        }
    }

    case least_squares_too_few {
        expect_error {transfer::least_squares {{1 0 0} {1 1 1}} {1 2}} "2 points for 3 coefficients"
    }

    case least_squares_singular {
        expect_error {transfer::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} "singular"
    }

    case trapezoid_mean {
        set wave [bitstream::read_wave [write_wave [file join $scratch ramp.txt] "time v(a)" \
            {{0 0} {1e-6 1} {3e-6 3} {4e-6 4}}]]
        expect_near mean [transfer::mean $wave v(a) 0.5e-6 3.5e-6] 2.0 1e-12
        expect_error {transfer::mean $wave v(a) 0.5e-6 5e-6} "no samples"
    }

    case settling_exponential {
        set times {}
        set values {}
        for {set k 0} {$k <= 2000} {incr k} {
            lappend times [expr {$k * 10e-9}]
            lappend values [expr {$k * 10e-9 < 1e-6 ? 2.0 : 2.0 + 3.0 * (1.0 - exp(-($k * 10e-9 - 1e-6) / 2e-6))}]
        }
        expect_near rising [transfer::settling $times $values 1e-6 2.0 5.0] 2e-6 2e-8
        set falling [lmap value $values {expr {7.0 - $value}}]
        expect_near falling [transfer::settling $times $falling 1e-6 5.0 2.0] 2e-6 2e-8
        expect_error {transfer::settling $times $values 1e-6 2.0 9.0} "never reached"
    }

    # the larger step departs first; both orders of the steps
    case state_edge {
        expect_near edge [transfer::edge {0 0.1 0.2 0.3} {0.05 0.07 0.11 0.35}] 0.21666666667 1e-9
        expect_near edge [transfer::edge {0 0.1 0.2 0.3} {0.05 0.03 -0.01 -0.25}] 0.21666666667 1e-9
        expect_near edge [transfer::edge {0 0.1 0.2} {0 0.05 0.15}] 0.15 1e-9
        expect_error {transfer::edge {0 0.1 0.2} {0 0.01 0.02}} "within 0.1 of the law"
    }

    case transfer_missing_file {
        expect_error {transfer::main [list [file join $scratch none.txt] -stage1 1 -stage2 1 -discharge 1]} \
            "no such file"
    }

    case transfer_garbled_file {
        set path [write_wave [file join $scratch garbled.txt] "time v(sense)" {{0 0} {1e-6 x}}]
        expect_error {transfer::main [list $path -stage1 1 -stage2 1 -discharge 1]} "not a number"
    }

    # --------------------------------------------------------------------------
    # Constants
    # --------------------------------------------------------------------------

    case node_constant_exact {
        lassign [model::node_constant [dict get [block_figures] lag]] constant worst
        expect_near K $constant 200e-15 1e-20
        expect_near worst $worst 0.0 1e-9
    }

    case node_constant_negative {
        set lag [dict replace [dict get [block_figures] lag] tau_60na_us -1]
        expect_error {model::node_constant $lag} "the lag testbench gives"
    }

    # T1 = a T / DIRECT, T2 = scale T^2 / (i_r T1 k), mirror by difference
    case constants_by_hand {
        set constants [model::constants [block_figures]]
        expect_near DIRECT [dict get $constants DIRECT] 2.0 1e-12
        expect_near T1 [dict get $constants T1] 12.5e-6 1e-15
        set reset [expr {60e-9 + 0.25 * (99e-9 + 101e-9)}]
        expect_near T2 [dict get $constants T2] [expr {0.1 * 1e-10 / ($reset * 12.5e-6 * 1e5)}] 1e-12
        expect_near CMFB2 [dict get $constants CMFB2] 3.0 1e-12
        expect_near I_OFFSET [dict get $constants I_OFFSET] 1.5e-9 1e-18
        expect_near I_DAC_ONE [dict get $constants I_DAC_ONE] 101e-9 1e-18
        set node_lag [expr {0.5 * 200e-15 * (1.0 / 60e-9 + 1.0 / 159e-9)}]
        set diode_lag [expr {0.5 * 40e-15 * $reset / 50e-9 * (1.0 / 60e-9 + 1.0 / 159e-9)}]
        expect_near TAU_MIRROR [dict get $constants TAU_MIRROR] \
            [expr {4e-6 - 100e-9 - $node_lag - $diode_lag}] 1e-12
        expect_near NOISE_DENSITY [dict get $constants NOISE_DENSITY] 1.5e-12 1e-20
    }

    case constants_delay_too_short {
        set figures [block_figures]
        dict set figures loop delay0_t 0.1
        expect_error {model::constants $figures} "excess delay"
    }

    case constants_missing_figure {
        set figures [block_figures]
        dict unset figures noise
        expect_error {model::constants $figures} "noise"
    }

    # --------------------------------------------------------------------------
    # Spectrum with known noise
    # --------------------------------------------------------------------------

    # A coherent tone of amplitude A under a periodic Hann window fills three
    # bins with 1.5 (A N / 4)^2, and white noise of variance s^2 puts
    # s^2 3N / 8 in every bin, so the 60 band bins besides the tone give
    # SNDR = A^2 N / (240 s^2): 49.31 dB for A = 0.5 and s = 0.01.
    case spectrum_known_noise {
        expr {srand(7)}
        set ys {}
        for {set k 0} {$k < 8192} {incr k} {
            set noise [expr {0.01 * sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}]
            lappend ys [expr {0.5 * sin(6.283185307179586 * 10 * $k / 8192.0) + $noise}]
        }
        lassign [spectrum::figures $ys] sndr
        expect_near sndr $sndr [expr {10.0 * log10(0.25 * 8192 / (240 * 1e-4))}] 1.0
    }

    case spectrum_tone_in_wrong_bin {
        set ys {}
        for {set k 0} {$k < 8192} {incr k} {
            lappend ys [expr {0.5 * sin(6.283185307179586 * 14 * $k / 8192.0)}]
        }
        lassign [spectrum::figures $ys] sndr
        if {$sndr > 0} {
            error "a tone in bin 11 reads $sndr dB"
        }
    }

    # --------------------------------------------------------------------------
    # Model runs
    # --------------------------------------------------------------------------

    # The specification's loop at +0.4 of full scale converts within 0.5 %FS
    case ideal_model_density {
        set folder [file join $scratch ideal]
        set wave [file join $folder dout.txt]
        model::run $folder $model::ideal [dict create LEVEL 40e-9 PERIODS 366 \
            BITS [file join $folder dout.bits] WAVE $wave]
        set samples [bitstream::sample [bitstream::read_wave $wave] v(clk) v(dout) 1.8 1e-6 366]
        set density [bitstream::density [lmap sample $samples {lindex $sample 1}]]
        expect_near density $density 0.4 0.005
    }

    # A DAC 10 % weak on both sides reads 0.4 / 0.9
    case weak_dac_density {
        set folder [file join $scratch weak]
        set wave [file join $folder dout.txt]
        set constants [dict replace $model::ideal I_DAC_ZERO 90e-9 I_DAC_ONE 90e-9]
        model::run $folder $constants [dict create LEVEL 40e-9 PERIODS 366 \
            BITS [file join $folder dout.bits] WAVE $wave]
        set samples [bitstream::sample [bitstream::read_wave $wave] v(clk) v(dout) 1.8 1e-6 366]
        set density [bitstream::density [lmap sample $samples {lindex $sample 1}]]
        expect_near density $density [expr {0.4 / 0.9}] 0.005
    }

    case model_unwritable_record {
        expect_error {model::run [file join $scratch bad] $model::ideal \
            [dict create PERIODS 10 BITS [file join $scratch none dout.bits]]} "the model run failed"
    }

    case model_unknown_constant {
        expect_error {model::run [file join $scratch unknown] [dict replace $model::ideal T3 1.0] \
            [dict create PERIODS 10 BITS [file join $scratch unknown dout.bits]]} "iverilog"
    }

} finally {
    file delete -force $scratch
}

finish
