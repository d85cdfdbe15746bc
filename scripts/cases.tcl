# Decks of a command bench: signoff's header and netlist, the kit's standard
# cells, then the deck's own lines with the corner's vdd and vlogic.

namespace eval cases {}

proc cases::fail {message} {
    error $message
}

proc cases::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cases::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# names of the subcircuits that signoff's netlist defines
proc cases::netlist_cells {path} {
    set names {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# The top netlist is read in without its own .include lines, and a deck's
# include of a leaf cell is dropped, because the leaf cells come from
# signoff's netlist, extracted where there is a layout.
proc cases::top_netlist {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s} $line]} continue
        lappend lines $line
    }
    return [join $lines \n]
}

proc cases::deck_body {deck root cells} {
    set folder [file dirname [file normalize $deck]]
    set top [file join $root spice hazwake_ldo.spice]
    set lines [split [read_text $deck] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            set path [file normalize [file join $folder $path]]
            if {$path eq $top} {
                lappend body [top_netlist $path]
                continue
            }
            if {[string tolower [file rootname [file tail $path]]] in $cells} {
                continue
            }
            set line ".include $path"
        }
        lappend body [string map [list {$ROOT} $root] $line]
    }
    return [list [lindex $lines 0] [join $body \n]]
}

# Writes DECK with the parameters of CASE (NAME=VALUE,...) as NAME.sp in the
# bench's folder, runs ngspice there and returns its log. Any error line or
# a stopped run fails.
proc cases::run {deck case name} {
    check $case
    set root [pwd]
    set folder [environment SIGNOFF_DIR]
    set netlist [environment SIGNOFF_NETLIST]
    set cells [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    lassign [deck_body $deck $root [netlist_cells $netlist]] title body

    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [expr {$case eq "" ? $title : "$title, [string map {, {, }} $case]"}]
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include $netlist"
    puts $channel ".include $cells"
    puts $channel $body
    puts $channel ".param vdd=[environment SIGNOFF_VDD] vlogic=[environment SIGNOFF_VLOGIC]"
    foreach assignment [mode_parameters] {
        puts $channel ".param $assignment"
    }
    if {$case ne ""} {
        foreach assignment [split $case ,] {
            puts $channel ".param $assignment"
        }
    }
    puts $channel ".end"
    close $channel

    set ::env(ROOT) $root
    set log [file join $folder $name.log]
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" < /dev/null > "$3" 2>&1} sh $folder $path $log
    }]
    set text [read_text $log]
    if {$status} {
        fail "ngspice stopped in $name ($case), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line] || [regexp -nocase {timestep too small|simulation\(s\) aborted} $line]} {
            fail "$name ($case): [string trim $line]"
        }
    }
    return $text
}

# lines of a log that print NAME = NUMBER, as name and value pairs in order
proc cases::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
            lappend figures $figure $value
        }
    }
    return $figures
}

# A row's output mode reaches a command bench as SIGNOFF_CAPLESS and
# SIGNOFF_COUT, ahead of the case's own parameters.
proc cases::mode_parameters {} {
    set assignments {}
    foreach name {capless cout} {
        set variable SIGNOFF_[string toupper $name]
        if {![info exists ::env($variable)]} continue
        set value $::env($variable)
        if {![regexp {^[0-9.eE+-]+[a-zA-Z]*$} $value]} {
            fail "$variable is not a number: '$value'"
        }
        lappend assignments $name=$value
    }
    return $assignments
}

proc cases::check {case} {
    if {$case ne "" && ![regexp {^[A-Za-z_]\w*=[^,=\s]+(,[A-Za-z_]\w*=[^,=\s]+)*$} $case]} {
        fail "not NAME=VALUE,...: $case"
    }
}
