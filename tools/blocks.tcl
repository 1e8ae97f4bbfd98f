# ------------------------------------------------------------------------------
# blocks.tcl   Block testbenches run inside a command bench
# ------------------------------------------------------------------------------

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The deck's title line is replaced, the corner's header and the cells come
# first, and the project's own files that it includes by relative path are
# written in place, because each deck runs in a folder of its own and an
# included file names its own includes from the project's root.
proc blocks::compose {deck header netlist {edits {}}} {
    if {![file isfile $deck]} {
        error "no such deck: $deck"
    }
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "no such file: $path"
        }
    }
    set lines [read_lines $deck]
    set text [list "[lindex $lines 0] (command bench)" \
        ".include \"$header\"" ".include \"$netlist\""]
    lappend text {*}[expand [lrange $lines 1 end] {}]
    set text [join $text \n]
    foreach {pattern replacement} $edits {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "$deck: no line matches $pattern"
        }
    }
    return $text
}

proc blocks::read_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc blocks::expand {lines seen} {
    variable root
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
            && [file pathtype $path] eq "relative"} {
            set full [file join $root $path]
            if {$full in $seen} {
                error "$path includes itself"
            }
            if {![file isfile $full]} {
                error "no such include: $full"
            }
            lappend result "* ---- $path"
            lappend result {*}[expand [read_lines $full] [list {*}$seen $full]]
            continue
        }
        lappend result $line
    }
    return $result
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Runs one deck in folder and returns the figures it printed as a dict. An
# ngspice error, a missing figure or a non-zero exit stops the bench.
proc blocks::simulate {folder deck header netlist {edits {}} {expected {}}} {
    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel [compose $deck $header $netlist $edits]
    close $channel

    set log [file join $folder run.log]
    set status [catch {exec -ignorestderr sh -c \
        "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck (see $log): $message"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\b|^\s*ERROR\b|\serror:} $line]} {
            error "ngspice reported an error on $deck (see $log): [string trim $line]"
        }
    }
    set figures [figures $output]
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "$deck printed no $name (see $log)"
        }
    }
    return $figures
}

# "name = number" lines of a log; a later line wins
proc blocks::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Runs a Tcl tool of the project and returns the figures that it printed
proc blocks::tool {script arguments} {
    variable root
    set status [catch {exec -ignorestderr tclsh [file join $root tools $script] {*}$arguments} output]
    if {$status} {
        error "$script failed: $output"
    }
    return [figures $output]
}

proc blocks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this under signoff"
    }
    return $::env($name)
}
