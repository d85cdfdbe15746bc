#!/usr/bin/env tclsh
# usage: tclsh scripts/seq_views.tcl --verilog ROUTED OUTPUT
#        tclsh scripts/seq_views.tcl --check ROUTED EVENT_VERILOG TRANSISTOR_VIEW EVENT_VIEW

package require Tcl 8.6
package require sha256

namespace eval seq_views {
    # The flow's FILL_CELLS (fill and decap) and any well tap carry no logic.
    variable physical {sg13g2_fill_* sg13g2_decap_* *tap*}
}

proc seq_views::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc seq_views::is_physical {type} {
    variable physical
    foreach pattern $physical {
        if {[string match $pattern $type]} {
            return 1
        }
    }
    return 0
}

# Statements of the one module hazwake_seq in a structural netlist, each
# with the offsets of its first and last character. Comments are blanked
# first, so a ';' in a comment does not end a statement.
proc seq_views::statements {text} {
    regsub -all {//[^\n]*} $text {} bare
    regsub -all {/\*.*?\*/} $bare {} bare
    set modules [regexp -all -inline {(?:^|\n)\s*module\s+(\S+?)\s*\(} $bare]
    if {[llength $modules] != 2 || [lindex $modules 1] ne "hazwake_seq"} {
        error "not exactly one module hazwake_seq"
    }
    if {![regexp -indices {\n\s*endmodule\s*$} $bare end]} {
        error "module hazwake_seq has no endmodule at the end"
    }
    set result {}
    set start 0
    set stop [lindex $end 0]
    while {[set semicolon [string first ";" $bare $start]] >= 0 && $semicolon < $stop} {
        lappend result [list [string range $bare $start $semicolon] $start $semicolon]
        set start [expr {$semicolon + 1}]
    }
    if {[string trim [string range $bare $start $stop]] ne ""} {
        error "text after the last statement"
    }
    return $result
}

# instance name to cell type, in the netlist's order
proc seq_views::verilog_instances {text} {
    set instances [dict create]
    foreach statement [statements $text] {
        set body [string trim [lindex $statement 0]]
        if {[regexp {^(module|input|output|inout|wire|assign)\M} $body]} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(.*\)\s*;$} $body -> type name]} {
            error "statement not understood: [string range $body 0 79]"
        }
        set name [string trimleft $name \\]
        if {[dict exists $instances $name]} {
            error "instance $name twice"
        }
        dict set instances $name $type
    }
    if {[dict size $instances] == 0} {
        error "no instances"
    }
    return $instances
}

# The routed netlist less its fill and tap instances, as the flow wrote it,
# under a first line that names the routed file by its hash.
proc seq_views::write_verilog {routed out} {
    set text [read_file $routed]
    set hash [sha2::sha256 -hex -filename $routed]
    set kept ""
    set from 0
    set dropped 0
    foreach statement [statements $text] {
        lassign $statement body first last
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+\S+\s*\(} $body -> type] && [is_physical $type]} {
            append kept [string range $text $from [expr {$first - 1}]]
            set from [expr {$last + 1}]
            incr dropped
        }
    }
    append kept [string range $text $from end]
    file delete $out
    set channel [open $out.part w]
    puts $channel "// generated from $routed (sha256 $hash) less $dropped fill and tap cells, do not edit"
    puts -nonewline $channel $kept
    close $channel
    file rename -force $out.part $out
}

# Routed instance of each line of a SPICE view: the line's name less its
# x, or the name after '$ routed' where a bench needs a fixed name.
proc seq_views::spice_instances {text} {
    set instances [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+hazwake_seq\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} continue
        if {[regexp {^x(\S+)\s.*\s(\S+)\s+\$\s+routed\s+(\S+)\s*$} $line -> short type name]} {
        } elseif {[regexp {^x(\S+)\s.*\s(\S+)\s*$} $line -> name type]} {
        } else {
            error "instance line not understood: $line"
        }
        if {[dict exists $instances $name]} {
            error "routed instance $name twice"
        }
        dict set instances $name $type
    }
    return $instances
}

proc seq_views::source_hash {text what} {
    if {![regexp {^(?://|\*) generated [^\n]*?\(sha256 ([0-9a-f]{64})\)} $text -> hash]} {
        error "$what does not name the netlist that it was written from"
    }
    return $hash
}

proc seq_views::compare {what got wanted} {
    dict for {name type} $wanted {
        if {![dict exists $got $name]} {
            error "$what lacks routed instance $name ($type)"
        }
        if {[dict get $got $name] ne $type} {
            error "$what has $name as [dict get $got $name], the routed netlist as $type"
        }
    }
    dict for {name type} $got {
        if {![dict exists $wanted $name]} {
            error "$what has $name ($type), which is no routed logic instance"
        }
    }
}

# Both views must be written from the routed netlist given, hold exactly
# its instances less fill and tap, and the event view's pin cells must be
# routed instances of the same cell.
proc seq_views::check {routed event_verilog transistor event_view} {
    set hash [sha2::sha256 -hex -filename $routed]
    set wanted [dict create]
    dict for {name type} [verilog_instances [read_file $routed]] {
        if {![is_physical $type]} {
            dict set wanted $name $type
        }
    }

    set text [read_file $event_verilog]
    if {[source_hash $text $event_verilog] ne $hash} {
        error "$event_verilog was written from another netlist than $routed"
    }
    compare $event_verilog [verilog_instances $text] $wanted

    set text [read_file $transistor]
    if {[source_hash $text $transistor] ne $hash} {
        error "$transistor was written from another netlist than $routed"
    }
    compare $transistor [spice_instances $text] $wanted

    set text [read_file $event_view]
    if {[source_hash $text $event_view] ne $hash} {
        error "$event_view was written from another netlist than $routed"
    }
    set pins [spice_instances $text]
    if {[dict size $pins] == 0} {
        error "$event_view has no pin cells"
    }
    dict for {name type} $pins {
        if {![dict exists $wanted $name] || [dict get $wanted $name] ne $type} {
            error "$event_view has pin cell $name ($type), which is no routed instance of that cell"
        }
    }
    return [dict size $wanted]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode eq "--verilog" && [llength $argv] == 3} {
        set status [catch {seq_views::write_verilog {*}[lrange $argv 1 end]} message]
    } elseif {$mode eq "--check" && [llength $argv] == 5} {
        set status [catch {seq_views::check {*}[lrange $argv 1 end]} message]
        if {!$status} {
            puts "seq_views: both views hold the $message logic instances of [lindex $argv 1]"
        }
    } else {
        puts stderr "usage: seq_views.tcl --verilog ROUTED OUTPUT | --check ROUTED EVENT_VERILOG TRANSISTOR_VIEW EVENT_VIEW"
        exit 2
    }
    if {$status} {
        puts stderr "seq_views: $message"
        exit 1
    }
}
