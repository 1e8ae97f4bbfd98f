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
    start $folder $deck $header $netlist $edits
    return [finish $folder $deck $expected]
}

# Starts one deck in folder in the background, on one thread like every
# run, and returns the id of its shell; finish waits for it. A run writes
# its exit status to the file status when it ends.
proc blocks::start {folder deck header netlist {edits {}}} {
    file mkdir $folder
    file delete [file join $folder status]
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel [compose $deck $header $netlist $edits]
    close $channel
    return [exec sh -c "cd '$folder' && { ngspice -b run.sp > run.log 2>&1; echo \$? > status; }" &]
}

# Ends a run that start began and that a failure elsewhere left unread:
# the shell of that run, by its id, and its ngspice
proc blocks::stop {pid} {
    catch {exec pkill -P $pid}
    catch {exec kill $pid}
}

# Waits for the run that start began in folder, then reads it as simulate
# does. signoff's time limit of the bench bounds the wait.
proc blocks::finish {folder deck {expected {}}} {
    set done [file join $folder status]
    while {![file exists $done] || [file size $done] == 0} {
        after 2000
    }
    set status [string trim [join [read_lines $done] ""]]
    set log [file join $folder run.log]
    set output [join [read_lines $log] \n]
    if {$status ne "0"} {
        error "ngspice failed on $deck with exit status $status (see $log)"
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
