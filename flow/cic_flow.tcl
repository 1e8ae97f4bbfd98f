# ------------------------------------------------------------------------------
# cic_flow.tcl   CIC decimator through ORFS, slack and routing figures
# ------------------------------------------------------------------------------

namespace eval cic_flow {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable platform sky130hd
    variable design   hazlo_cic
    variable cores    2
    variable corners  {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

proc cic_flow::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

# The detailed router writes its report even when it is clean (then empty),
# and its log ends each pass with the count. Both must be read and agree.
proc cic_flow::route_violations {report log} {
    set listed [regexp -all -line {^\s*violation type:} [read_text $report "detailed routing report"]]
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} \
        [read_text $log "detailed routing log"]]
    if {[llength $counts] == 0} {
        error "no violation count in $log"
    }
    set logged [lindex $counts end]
    if {$logged != $listed} {
        error "the routing log ends with $logged violations, the report lists $listed"
    }
    return $listed
}

# One figure printed as name = number by flow/cic_corner.tcl
proc cic_flow::corner_figure {log name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" [read_text $log "timing log"]]
    if {[llength $found] != 2 || ![regexp {^-?[0-9]+(\.[0-9]+)?$} [lindex $found 1]]} {
        error "no single $name in $log"
    }
    return [lindex $found 1]
}

# ------------------------------------------------------------------------------
# Flow and timing
# ------------------------------------------------------------------------------

proc cic_flow::main {arguments} {
    global env
    variable root
    variable platform
    variable design
    variable cores
    variable corners

    if {$arguments ni {{} -keep}} {
        error "usage: tclsh flow/cic_flow.tcl ?-keep?"
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            error "$name is not set to a folder"
        }
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }

    set work    [file join $root build flow]
    set results [file join $work results $platform $design base]
    set reports [file join $work reports $platform $design base]
    set logs    [file join $work logs $platform $design base]
    # The previous build is removed unless -keep is given, so that every
    # figure comes from this run.
    if {$arguments ne "-keep"} {
        foreach folder {results reports logs objects} {
            file delete -force [file join $work $folder $platform $design]
        }
        file delete -force {*}[glob -nocomplain [file join $work timing_*.log]]
    }
    file mkdir $work

    # Yosys and abc write their scratch files to TMPDIR.
    set env(TMPDIR) /tmp
    set flow_log [file join $work flow.log]
    set started [clock seconds]
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=$cores OR_SEED=1 finish >& $flow_log}]} {
        error "the flow failed; see $flow_log"
    }
    puts "flow: [expr {[clock seconds] - $started}] s, log in $flow_log"

    set odb  [file join $results 6_final.odb]
    set spef [file join $results 6_final.spef]
    foreach {path what} [list $odb "final database" $spef "final parasitics"] {
        if {![file isfile $path] || [file size $path] == 0} {
            error "no $what: $path"
        }
    }

    set violations [route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]

    # One corner loaded at a time
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set worst [dict create]
    foreach {corner liberty} $corners {
        set env(CIC_LIBERTY) [file join $library $liberty]
        set env(CIC_ODB)     $odb
        set env(CIC_SPEF)    $spef
        set env(CIC_SDC)     [file join $root flow hazlo_cic.sdc]
        set corner_log [file join $work timing_$corner.log]
        if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow cic_corner.tcl] \
                >& $corner_log}]} {
            error "timing at the $corner corner failed; see $corner_log"
        }
        foreach name {setup_slack_ns hold_slack_ns} {
            set value [corner_figure $corner_log $name]
            puts "$corner: $name $value"
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
    }

    set area [regexp -inline -line {^Design area ([0-9.]+) um\^2} [read_text $corner_log "timing log"]]
    if {[llength $area] != 2} {
        error "no design area in $corner_log"
    }
    puts "cell_area_um2 = [lindex $area 1]"
    puts "setup_slack_ns = [dict get $worst setup_slack_ns]"
    puts "hold_slack_ns = [dict get $worst hold_slack_ns]"
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cic_flow::main $argv} message]} {
        puts stderr "cic_flow: $message"
        exit 1
    }
}
