namespace eval flow_reports {
    variable scripts [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
}

proc flow_reports::read_file {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Worst slack of each check and corner in report_checks output, as a dict
# of setup_CORNER and hold_CORNER. Every corner named must have both.
proc flow_reports::slacks {text corners} {
    if {![regexp -line {^\s*time 1ns\s*$} $text]} {
        error "timing report: no time unit of 1ns"
    }
    if {[regexp -line {^No paths found} $text]} {
        error "timing report: a check found no paths"
    }

    set starts [regexp -all -indices -line -inline {^Startpoint: } $text]
    if {![llength $starts]} {
        error "timing report: no paths"
    }
    lappend starts [list [string length $text] {}]

    set found {}
    for {set k 0} {$k < [llength $starts] - 1} {incr k} {
        set from [lindex $starts $k 0]
        set to [expr {[lindex $starts [expr {$k + 1}] 0] - 1}]
        set path [string range $text $from $to]
        set label "timing report: path [expr {$k + 1}]"

        if {![regexp -line {^Path Type: (max|min)\s*$} $path -> type]} {
            error "$label has no path type"
        }
        if {![regexp -line {^Corner: (\S+)\s*$} $path -> corner]} {
            error "$label has no corner"
        }
        if {$corner ni $corners} {
            error "$label is at corner $corner, not one of $corners"
        }
        if {[regexp -all -line {slack \(} $path] != 1} {
            error "$label has no single slack line"
        }
        if {![regexp -line {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $path -> slack verdict]} {
            error "$label: slack line not parsed"
        }
        if {($verdict eq "MET") != ($slack >= 0)} {
            error "$label: slack $slack marked $verdict"
        }

        set key [expr {$type eq "max" ? "setup" : "hold"}]_$corner
        if {![dict exists $found $key] || $slack < [dict get $found $key]} {
            dict set found $key $slack
        }
    }

    set result {}
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $found ${check}_$corner]} {
                error "timing report: no $check path at corner $corner"
            }
            dict set result ${check}_$corner [dict get $found ${check}_$corner]
        }
    }
    return $result
}

proc flow_reports::worst {values} {
    if {![llength $values]} {
        error "no values"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Violations in the detailed router's report, which must agree with the
# count that the router logged last.
proc flow_reports::route_violations {report log} {
    set count 0
    set expect violation
    set number {-?\d+(?:\.\d+)?}
    set line_number 0
    foreach line [split $report \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$expect ne "violation"} {
                error "route report: line $line_number starts a violation before the last one ends"
            }
            incr count
            set expect srcs
        } elseif {$expect eq "srcs" && [regexp {^\s+srcs:} $line]} {
            set expect bbox
        } elseif {$expect eq "bbox" && [regexp "^\\s+bbox = \\($number, $number\\) - \\($number, $number\\) on Layer \\S+\\s*\$" $line]} {
            set expect violation
        } else {
            error "route report: line $line_number not parsed: $line"
        }
    }
    if {$expect ne "violation"} {
        error "route report: the last violation is cut short"
    }

    set logged [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $log]
    if {![llength $logged]} {
        error "route log: no count of violations"
    }
    set last [lindex $logged end]
    if {$last != $count} {
        error "route log counts $last violations, its report $count"
    }
    return $count
}

# Nets with antenna violations, from the messages of one check_antennas.
proc flow_reports::antenna_violations {log} {
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$} $log]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$} $log]
    if {[llength $nets] != 2 || [llength $pins] != 2} {
        error "antenna log: not exactly one count of nets and one of pins"
    }
    set nets [lindex $nets 1]
    set pins [lindex $pins 1]
    if {($nets == 0) != ($pins == 0)} {
        error "antenna log: $nets nets but $pins pins"
    }
    return $nets
}

# The text must hold the one module named, as the flow writes it.
proc flow_reports::netlist_module {text name} {
    set modules [regexp -all -inline -line {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\(} $text]
    if {[llength $modules] != 2 || [lindex $modules 1] ne $name} {
        error "routed netlist: not exactly one module $name"
    }
    if {![regexp -line {^\s*endmodule\s*$} $text]} {
        error "routed netlist: module $name has no end"
    }
}

proc flow_reports::sha256 {path} {
    package require sha256
    if {![file exists $path]} {
        error "no file $path"
    }
    sha2::sha256 -hex -filename $path
}

# The routed netlist must be the file that the sequencer's views were
# written from: equal byte for byte to the build's copy, and held by both
# views instance for instance, less fill and tap.
proc flow_reports::check_netlist {routed build event_view} {
    set reference [file join $build hazwake_seq.v]
    if {[sha256 $routed] ne [sha256 $reference]} {
        error "the routed netlist $routed differs from $reference, from which the views were written"
    }
    variable scripts
    source [file join $scripts seq_views.tcl]
    seq_views::check $reference [file join $build hazwake_seq_event.v] [file join $build hazwake_seq.spice] \
        $event_view
}
