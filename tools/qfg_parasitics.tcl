# ------------------------------------------------------------------------------
# qfg_parasitics.tcl   Extracted capacitance of each QFG gate
# ------------------------------------------------------------------------------

namespace eval qfg_parasitics {
    # typical cap_mim_m3_1 model: area and perimeter terms
    variable area_ff      2.0
    variable perimeter_ff 0.19
    variable gates        {g00 g10b g10o g20b g20o g21b g21o}
}

proc qfg_parasitics::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number scale]} {
        error "not a number: $text"
    }
    if {$scale eq {}} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $scale]}]
}

# A piece of a net with wire resistance (NET__piece) is the net itself.
proc qfg_parasitics::net {name} {
    regsub {__.*$} [string tolower $name] {} name
    return $name
}

# The subcircuit's MIM units {top bottom fF} and wiring capacitors {a b fF}
proc qfg_parasitics::read_netlist {path cell} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # cards, continuation lines joined
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $cards] > 0} {
            lset cards end 1 "[lindex $cards end 1] $rest"
        } elseif {![regexp {^\s*(\*|$)} $line]} {
            lappend cards [list $number $line]
        }
    }

    set inside 0
    set found 0
    set units {}
    set wires {}
    set nets [dict create]
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {$cell eq {} || [string equal -nocase [lindex $words 1] $cell]}]
            incr found $inside
            if {$inside} {
                foreach port [lrange $words 2 end] {
                    dict set nets [net $port] 1
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[catch {
            if {[string match c* $first]} {
                if {[llength $words] < 4} {
                    error "a capacitor needs two nodes and a value"
                }
                lappend wires [list [net [lindex $words 1]] [net [lindex $words 2]] \
                    [expr {1e15 * [value [lindex $words 3]]}]]
                dict set nets [net [lindex $words 1]] 1
                dict set nets [net [lindex $words 2]] 1
            } elseif {[string match x* $first] && [regexp -nocase {cap_mim_m3_1} $line]} {
                set size [dict create]
                foreach word [lrange $words 3 end] {
                    if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key text]} {
                        dict set size [string tolower $key] $text
                    }
                }
                foreach key {w l} {
                    if {![dict exists $size $key]} {
                        error "a MIM unit needs w and l"
                    }
                }
                set w [value [dict get $size w]]
                set l [value [dict get $size l]]
                variable area_ff
                variable perimeter_ff
                lappend units [list [net [lindex $words 1]] [net [lindex $words 2]] \
                    [expr {$area_ff * $w * $l + $perimeter_ff * 2 * ($w + $l)}]]
            }
        } message]} {
            error "line $number: $message: $line"
        }
    }
    if {$found == 0} {
        error "no subcircuit [expr {$cell eq {} ? {} : "$cell "}]in $path"
    }
    return [list $units $wires [dict keys $nets]]
}

# Wiring capacitance between one gate net and another net, in fF
proc qfg_parasitics::coupling_to {gate other wires} {
    set sum 0.0
    foreach wire $wires {
        lassign $wire a b farads
        if {($a eq $gate && $b eq $other) || ($b eq $gate && $a eq $other)} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

# {c_in extra on_inputs inputs} of one gate net, in fF: the mean of its two
# inputs, all wiring capacitance on it, the part of that on its input nets,
# and for each input net {mim wiring}
proc qfg_parasitics::gate {gate units wires} {
    set inputs [dict create]
    foreach unit $units {
        lassign $unit top bottom farads
        if {$bottom eq $gate} {
            set sum [expr {[dict exists $inputs $top] ? [dict get $inputs $top] : 0.0}]
            dict set inputs $top [expr {$sum + $farads}]
        }
    }
    if {[dict size $inputs] != 2} {
        error "gate $gate has [dict size $inputs] MIM input nets, expected 2"
    }
    set extra 0.0
    set on_inputs 0.0
    set on_net [dict create]
    foreach wire $wires {
        lassign $wire a b farads
        if {$a eq $gate && $b ne $gate} {
            set other $b
        } elseif {$b eq $gate && $a ne $gate} {
            set other $a
        } else {
            continue
        }
        set extra [expr {$extra + $farads}]
        if {[dict exists $inputs $other]} {
            set on_inputs [expr {$on_inputs + $farads}]
            set sum [expr {[dict exists $on_net $other] ? [dict get $on_net $other] : 0.0}]
            dict set on_net $other [expr {$sum + $farads}]
        }
    }
    set c_in [expr {([::tcl::mathop::+ {*}[dict values $inputs]]) / 2.0}]
    set per_input [dict create]
    dict for {net mim} $inputs {
        set wiring [expr {[dict exists $on_net $net] ? [dict get $on_net $net] : 0.0}]
        dict set per_input $net [list $mim $wiring]
    }
    return [list $c_in $extra $on_inputs $per_input]
}

# An input net's name without the half's own suffix, so that the two halves
# of a pair compare input by input (inp and inn are both in)
proc qfg_parasitics::role {net half} {
    if {[string length $net] > 1 && [string index $net end] eq $half} {
        return [string range $net 0 end-1]
    }
    return $net
}

proc qfg_parasitics::main {arguments} {
    variable gates
    if {[llength $arguments] == 0 || [llength $arguments] % 2 == 0} {
        error "usage: qfg_parasitics.tcl NETLIST ?-cell NAME? ?-gates {g00 g10b ...}? ?-device {g00 FF ...}?\
            ?-nets {clr tie tieb}?"
    }
    set options [dict create -cell {} -gates $gates -device {} -nets {}]
    foreach {key text} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $text
    }

    # gate capacitance of each device in fF, from the transistor model
    set device [dict create]
    set text [dict get $options -device]
    if {[catch {llength $text} count] || $count % 2 != 0} {
        error "-device needs pairs of a gate and a capacitance in fF"
    }
    foreach {stem farads} $text {
        if {![string is double -strict $farads] || $farads < 0} {
            error "-device: not a capacitance in fF: $farads"
        }
        dict set device [string tolower $stem] $farads
    }
    lassign [read_netlist [lindex $arguments 0] [dict get $options -cell]] units wires nets

    # nets whose coupling to each gate is broken out, P against N
    set others [lmap name [dict get $options -nets] {string tolower $name}]
    foreach other $others {
        if {$other ni $nets} {
            error "-nets: the subcircuit has no net $other"
        }
    }

    foreach stem [dict get $options -gates] {
        set stem [string tolower $stem]
        set coupling [dict create]
        foreach half {p n} {
            lassign [gate $stem$half $units $wires] c_in extra on_inputs inputs
            puts [format "%s%s_c_in_ff = %.4f" $stem $half $c_in]
            puts [format "%s%s_extra_ff = %.4f" $stem $half $extra]
            puts [format "%s%s_on_inputs_ff = %.4f" $stem $half $on_inputs]
            set $half $extra
            if {![dict exists $device $stem]} {
                continue
            }

            # w of each input: its MIM and wiring over all that the gate carries
            set total [expr {2.0 * $c_in + $extra + [dict get $device $stem]}]
            puts [format "%s%s_total_ff = %.4f" $stem $half $total]
            dict for {net values} $inputs {
                lassign $values mim wiring
                dict set coupling $half [role $net $half] [expr {($mim + $wiring) / $total}]
            }
            foreach role [lsort [dict keys [dict get $coupling $half]]] {
                puts [format "%s%s_w_%s = %.5f" $stem $half $role [dict get $coupling $half $role]]
            }
        }
        puts [format "%s_extra_pn_ff = %.4f" $stem [expr {$p - $n}]]
        foreach other $others {
            set to_p [coupling_to ${stem}p $other $wires]
            set to_n [coupling_to ${stem}n $other $wires]
            puts [format "%sp_to_%s_ff = %.4f" $stem $other $to_p]
            puts [format "%sn_to_%s_ff = %.4f" $stem $other $to_n]
            puts [format "%s_to_%s_pn_ff = %.4f" $stem $other [expr {$to_p - $to_n}]]
        }
        if {[dict exists $coupling p] && [dict exists $coupling n]} {
            foreach role [lsort [dict keys [dict get $coupling p]]] {
                if {[dict exists $coupling n $role]} {
                    set difference [expr {[dict get $coupling p $role] - [dict get $coupling n $role]}]
                    puts [format "%s_w_%s_pn = %.5f" $stem $role $difference]
                }
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {qfg_parasitics::main $argv} message]} {
        puts stderr "qfg_parasitics: $message"
        exit 1
    }
}
