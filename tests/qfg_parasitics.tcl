# ------------------------------------------------------------------------------
# qfg_parasitics.tcl   Tests of the QFG gate capacitance report
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools qfg_parasitics.tcl]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]
set tolerance 1e-4
set passed 0
set failed 0

proc case {name body} {
    global passed failed
    if {[catch {uplevel #0 $body} message]} {
        puts "FAIL  $name: $message"
        incr failed
    } else {
        puts "PASS  $name"
        incr passed
    }
}

# {code figures stderr}
proc run {args} {
    global tclsh tool
    set code 0
    set stderr {}
    if {[catch {exec $tclsh $tool {*}$args} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
            set stderr $output
            set output {}
        } elseif {[lindex $status 0] ne "NONE"} {
            error "cannot run $tool: $output"
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unexpected output line: $line"
        }
        dict set figures $name $value
    }
    return [dict create code $code figures $figures stderr $stderr]
}

proc expect_pass {result expected} {
    global tolerance
    if {[dict get $result code] != 0} {
        error "exit code [dict get $result code]: [dict get $result stderr]"
    }
    set figures [dict get $result figures]
    if {[lsort [dict keys $figures]] ne [lsort [dict keys $expected]]} {
        error "printed {$figures}, expected {$expected}"
    }
    dict for {name value} $expected {
        if {abs([dict get $figures $name] - $value) > $tolerance} {
            error "$name = [dict get $figures $name], expected $value"
        }
    }
}

proc expect_fail {result message} {
    if {[dict get $result code] != 1} {
        error "exit code [dict get $result code], expected 1"
    }
    if {[dict size [dict get $result figures]] != 0} {
        error "printed figures on a failure: [dict get $result figures]"
    }
    if {[string first $message [dict get $result stderr]] < 0} {
        error "stderr \"[dict get $result stderr]\" does not hold \"$message\""
    }
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# Two pairs, one with more wiring on P and one with more on N, so that a
# swapped difference or a dropped unit shows.
case known_pairs {
    expect_pass [run [file join $cases qfg_small.spice] -gates {g1 g2}] {
        g1p_c_in_ff 207.6 g1p_extra_ff 6.75 g1p_on_inputs_ff 6.5
        g1n_c_in_ff 209.5 g1n_extra_ff 4.5  g1n_on_inputs_ff 4.0
        g1_extra_pn_ff 2.25
        g2p_c_in_ff 207.6 g2p_extra_ff 1.0  g2p_on_inputs_ff 0.0
        g2n_c_in_ff 207.6 g2n_extra_ff 3.0  g2n_on_inputs_ff 1.0
        g2_extra_pn_ff -2.0
    }
}

case named_cell {
    expect_pass [run [file join $cases qfg_small.spice] -cell QFG_SMALL -gates g2] {
        g2p_c_in_ff 207.6 g2p_extra_ff 1.0 g2p_on_inputs_ff 0.0
        g2n_c_in_ff 207.6 g2n_extra_ff 3.0 g2n_on_inputs_ff 1.0
        g2_extra_pn_ff -2.0
    }
}

# g1 with 20 fF of device capacitance: each input's MIM and wiring over the
# gate's total, and the halves compared input by input (inp against inn)
case device_coupling {
    expect_pass [run [file join $cases qfg_small.spice] -gates g1 -device {g1 20}] {
        g1p_c_in_ff 207.6 g1p_extra_ff 6.75 g1p_on_inputs_ff 6.5
        g1p_total_ff 441.95 g1p_w_avss 0.48105 g1p_w_in 0.47313
        g1n_c_in_ff 209.5 g1n_extra_ff 4.5  g1n_on_inputs_ff 4.0
        g1n_total_ff 443.5  g1n_w_avss 0.47711 g1n_w_in 0.47666
        g1_extra_pn_ff 2.25 g1_w_avss_pn 0.00394 g1_w_in_pn -0.00353
    }
}

# A gate left out of -device gets no coupling lines
case device_for_one_gate {
    expect_pass [run [file join $cases qfg_small.spice] -gates {g1 g2} -device {g2 0}] {
        g1p_c_in_ff 207.6 g1p_extra_ff 6.75 g1p_on_inputs_ff 6.5
        g1n_c_in_ff 209.5 g1n_extra_ff 4.5  g1n_on_inputs_ff 4.0
        g1_extra_pn_ff 2.25
        g2p_c_in_ff 207.6 g2p_extra_ff 1.0  g2p_on_inputs_ff 0.0
        g2p_total_ff 416.2 g2p_w_in 0.49880 g2p_w_x1 0.49880
        g2n_c_in_ff 207.6 g2n_extra_ff 3.0  g2n_on_inputs_ff 1.0
        g2n_total_ff 418.2 g2n_w_in 0.49641 g2n_w_x1 0.49880
        g2_extra_pn_ff -2.0 g2_w_in_pn 0.00239 g2_w_x1_pn 0.0
    }
}

# Wiring from each gate to named nets, P against N: g1p has 0.25 fF to X1P
# and 5 fF to AVSS, g1n none to X1P and 4 fF to AVSS
case named_nets {
    expect_pass [run [file join $cases qfg_small.spice] -gates g1 -nets {X1P avss}] {
        g1p_c_in_ff 207.6 g1p_extra_ff 6.75 g1p_on_inputs_ff 6.5
        g1n_c_in_ff 209.5 g1n_extra_ff 4.5  g1n_on_inputs_ff 4.0
        g1_extra_pn_ff 2.25
        g1p_to_x1p_ff 0.25 g1n_to_x1p_ff 0.0 g1_to_x1p_pn_ff 0.25
        g1p_to_avss_ff 5.0 g1n_to_avss_ff 4.0 g1_to_avss_pn_ff 1.0
    }
}

# A net that the subcircuit does not have is an error, not a zero
case unknown_net {
    expect_fail [run [file join $cases qfg_small.spice] -gates g1 -nets {clk}] "the subcircuit has no net clk"
}

case device_odd_list {
    expect_fail [run [file join $cases qfg_small.spice] -gates g1 -device {g1}] "-device needs pairs"
}

case device_bad_value {
    expect_fail [run [file join $cases qfg_small.spice] -gates g1 -device {g1 20f}] "not a capacitance in fF: 20f"
}

case missing_file {
    expect_fail [run [file join $cases no_such_netlist.spice] -gates g1] "no such file"
}

case garbled_value {
    expect_fail [run [file join $cases qfg_garbled.spice] -gates g1] "line 22: not a number: 1,0f"
}

case mim_without_width {
    expect_fail [run [file join $cases qfg_no_width.spice] -gates g1] "line 12: a MIM unit needs w and l"
}

case gate_without_inputs {
    expect_fail [run [file join $cases qfg_small.spice] -gates g3] "gate g3p has 0 MIM input nets"
}

case missing_cell {
    expect_fail [run [file join $cases qfg_small.spice] -cell other -gates g1] "no subcircuit other"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
