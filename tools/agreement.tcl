# ------------------------------------------------------------------------------
# agreement.tcl   Model against transistors on DC bit density
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval agreement {
    # the inputs and record of modulator_dc
    variable levels  {40e-9 -40e-9}
    variable periods 366
}

# Density of a model run at one DC input, by the measurement of
# modulator_dc: DOUT at the falling CLK edges after EN, triangular weights
# over the last 256 periods
proc agreement::model_density {folder constants level} {
    variable periods
    dict set constants NOISE_DENSITY 0.0
    set wave [file join $folder dout.txt]
    set stimulus [dict create LEVEL $level PERIODS $periods \
        BITS [file join $folder dout.bits] WAVE $wave]
    model::run $folder $constants $stimulus
    return [bitstream::density [stream $wave v(clk) v(dout) 1.8]]
}

# DOUT at the falling edges; with q and ovl, every bit must also agree with
# Q and with DOUT after t_d, and every clear must follow a long run, as
# modulator_dc checks
proc agreement::stream {path clock dout vdd {q {}} {ovl {}}} {
    variable periods
    return [lindex [bitstream::record $path $clock $dout $vdd 1e-6 $periods $q $ovl] 0]
}

# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

proc agreement::main {} {
    variable levels
    set folder  [blocks::environment SIGNOFF_DIR]
    set header  [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    set vdd     [blocks::environment SIGNOFF_VDD]

    # the transistors: modulator_dc and modulator_dc_minus as they stand,
    # side by side and beside the block testbenches and the model runs
    set runs {}
    foreach sign {pos neg} name {modulator_dc modulator_dc_minus} {
        set run [file join $folder transistors_$sign]
        set deck [file join $model::root tb $name.spice]
        lappend runs $sign $run $deck [blocks::start $run $deck $header $netlist]
    }
    if {[catch {model_side $folder} models options]} {
        foreach {sign run deck pid} $runs {
            blocks::stop $pid
        }
        return -options $options $models
    }
    foreach {sign run deck pid} $runs {
        if {[catch {blocks::finish $run $deck} message options]} {
            foreach {other - - id} $runs {
                blocks::stop $id
            }
            return -options $options $message
        }
    }
    foreach level $levels sign {pos neg} {
        set run [file join $folder transistors_$sign]
        set ys [stream [file join $run stream.txt] v(clk_$sign) v(dout_$sign) $vdd v(x$sign.q) \
            v(ovl_$sign)]
        set seen [bitstream::density $ys]
        set tag [expr {$level > 0 ? "plus" : "minus"}]
        set fitted [dict get $models $level fitted]
        set ideal [dict get $models $level ideal]
        puts [format "transistor_density_%s = %.5f" $tag $seen]
        puts [format "model_density_%s      = %.5f" $tag $fitted]
        puts [format "ideal_density_%s      = %.5f" $tag $ideal]
        puts [format "ideal_delta_pct       = %.4f" [expr {100.0 * ($ideal - $seen)}]]
        dict for {name moved} [dict get $models $level moved] {
            puts [format "moved_by_%s_%s_pct = %.4f" $name $tag [expr {100.0 * ($fitted - $moved)}]]
        }
        puts [format "density_delta_pct     = %.4f" [expr {100.0 * ($fitted - $seen)}]]
    }
    puts "note: the model runs without its noise, as the transistor transient has none"
}

# The block testbenches, the constants, and the model's densities at each
# level: the fitted model, the ideal one, and the fitted one with each
# constant in turn set to its ideal value
proc agreement::model_side {folder} {
    variable levels
    set header  [blocks::environment SIGNOFF_HEADER]
    set netlist [blocks::environment SIGNOFF_NETLIST]
    set figures [model::measure [file join $folder blocks] $header $netlist]
    model::print_blocks $figures
    set constants [model::constants $figures]
    model::print $constants

    set models [dict create]
    foreach level $levels {
        set tag [expr {$level > 0 ? "plus" : "minus"}]
        dict set models $level fitted [model_density [file join $folder fitted_$tag] $constants $level]
        dict set models $level ideal [model_density [file join $folder ideal_$tag] $model::ideal $level]
        foreach name {I_DAC_ZERO I_DAC_ONE I_OFFSET DAC_ZERO_SLOPE DAC_ONE_SLOPE K_NODE
                TAU_MIRROR LEAK CURVE2 CURVE3 T_D} {
            set changed [dict replace $constants $name [dict get $model::ideal $name]]
            dict set models $level moved $name \
                [model_density [file join $folder ${name}_$tag] $changed $level]
        }
    }
    return $models
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::main} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
