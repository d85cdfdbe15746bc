#!/usr/bin/env tclsh
# usage: tclsh scripts/seq_spice.tcl NETLIST_JSON CELL_SPICE OUTPUT

package require json

proc fail {message} {
    puts stderr "seq_spice: $message"
    exit 1
}

# subcircuit pins, in order, against the RTL port names
set pins {clk clk en en pgood pgood release rel ready ready}
set supplies {VDD VSS}

# wire loads
set wire_base 1.0
set wire_per_pin 1.0

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cell_ports {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set names {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0} break
                lappend names $word
            }
            dict set ports $name $names
        }
    }
    if {[dict size $ports] == 0} {
        fail "no .subckt line in $path"
    }
    return $ports
}

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return [string trim $name _]
}

# Yosys writes constants as the strings 0, 1, x and z, and numbers nets
# from 2, so the constants 0 and 1 read back as small numbers.
proc check_bit {bit where} {
    if {![string is integer -strict $bit] || $bit < 2} {
        fail "constant or unknown bit '$bit' on $where"
    }
}

if {[llength $argv] != 3} {
    puts stderr "usage: seq_spice.tcl NETLIST_JSON CELL_SPICE OUTPUT"
    exit 2
}
lassign $argv json_path cell_path out_path

if {[catch {json::json2dict [read_text $json_path]} netlist]} {
    fail "cannot parse $json_path: $netlist"
}
if {![dict exists $netlist modules hazwake_seq]} {
    fail "no module hazwake_seq in $json_path"
}
set module [dict get $netlist modules hazwake_seq]
set library [cell_ports $cell_path]

# ports
set rtl_ports [dict get $module ports]
set wanted [lsort [dict values $pins]]
if {[lsort [dict keys $rtl_ports]] ne $wanted} {
    fail "ports [lsort [dict keys $rtl_ports]] do not match $wanted"
}
set names [dict create]
dict for {pin port} $pins {
    set bits [dict get $rtl_ports $port bits]
    if {[llength $bits] != 1} {
        fail "port $port has [llength $bits] bits"
    }
    check_bit [lindex $bits 0] "port $port"
    if {[dict exists $names [lindex $bits 0]]} {
        fail "ports [dict get $names [lindex $bits 0]] and $pin share a net"
    }
    dict set names [lindex $bits 0] $pin
}

# Internal nets take a scalar name where there is one, then a bit of a
# vector, so probes can use the RTL names.
set taken [dict create]
foreach pin [concat [dict keys $pins] $supplies] {
    dict set taken [string tolower $pin] 1
}
set candidates {}
dict for {name net} [dict get $module netnames] {
    if {[dict get $net hide_name]} continue
    set bits [dict get $net bits]
    if {[llength $bits] == 1} {
        lappend candidates [list 0 $name [lindex $bits 0]]
    } else {
        set index 0
        foreach bit $bits {
            lappend candidates [list 1 "${name}_$index" $bit]
            incr index
        }
    }
}
foreach candidate [lsort -index 1 [lsort -integer -index 0 $candidates]] {
    lassign $candidate rank name bit
    if {![string is integer -strict $bit] || [dict exists $names $bit]} continue
    set name [spice_name $name]
    if {$name eq "" || [dict exists $taken [string tolower $name]]} continue
    dict set names $bit $name
    dict set taken [string tolower $name] 1
}
proc net_name {bit} {
    global names taken
    if {![dict exists $names $bit]} {
        set name n$bit
        while {[dict exists $taken [string tolower $name]]} {
            append name _
        }
        dict set names $bit $name
        dict set taken [string tolower $name] 1
    }
    return [dict get $names $bit]
}

# cells
set records {}
set drivers [dict create]
set pin_count [dict create]
set index 0
dict for {cell_name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $library $type]} {
        fail "cell $type of $cell_name is not in $cell_path"
    }
    if {![dict exists $cell port_directions]} {
        fail "cell $type ($cell_name) has no port directions"
    }
    set directions [dict get $cell port_directions]
    set connections [dict get $cell connections]
    set order [dict get $library $type]
    dict for {port bits} $connections {
        if {$port ni $order || $port in $supplies} {
            fail "port $port of $type is not in its .subckt line"
        }
        if {![dict exists $directions $port]} {
            fail "port $port of $type ($cell_name) has no direction"
        }
    }
    set nets {}
    foreach port $order {
        if {$port in $supplies} {
            lappend nets $port
            continue
        }
        if {![dict exists $connections $port]} {
            fail "port $port of $type ($cell_name) is not connected"
        }
        set bits [dict get $connections $port]
        if {[llength $bits] != 1} {
            fail "port $port of $type ($cell_name) has [llength $bits] bits"
        }
        set bit [lindex $bits 0]
        check_bit $bit "$type ($cell_name) port $port"
        set net [net_name $bit]
        lappend nets $net
        dict incr pin_count $net
        if {[dict get $directions $port] eq "output"} {
            dict lappend drivers $net $index
        }
    }
    lappend records [list $index $nets $type]
    incr index
}
if {[llength $records] == 0} {
    fail "module hazwake_seq has no cells"
}

# every pin must reach a cell
dict for {pin port} $pins {
    if {![dict exists $pin_count $pin]} {
        fail "pin $pin reaches no cell"
    }
}

# The cells that drive the output pins are named after them (xrelease,
# xready), so a bench can set their storage nodes whatever the synthesis
# order. The others are numbered in the netlist's order.
set instance_names [dict create]
dict for {pin port} $pins {
    if {[dict get $rtl_ports $port direction] ne "output"} continue
    set driving [expr {[dict exists $drivers $pin] ? [dict get $drivers $pin] : {}}]
    if {[llength $driving] != 1} {
        fail "output pin $pin is driven by [llength $driving] cells"
    }
    dict set instance_names [lindex $driving 0] x$pin
}
set instances {}
foreach record $records {
    lassign $record index nets type
    set name x[expr {$index + 1}]
    if {[dict exists $instance_names $index]} {
        set name [dict get $instance_names $index]
    }
    lappend instances "$name $nets $type"
}

set lines [list \
    "* generated by make from rtl/hazwake_seq.sv, do not edit" \
    ".subckt hazwake_seq [dict keys $pins] $supplies"]
lappend lines {*}$instances
lappend lines "* wire loads estimated at $wire_base fF plus $wire_per_pin fF a pin"
foreach net [lsort -dictionary [dict keys $pin_count]] {
    set load [expr {$wire_base + $wire_per_pin * [dict get $pin_count $net]}]
    lappend lines "cw_$net $net VSS [format %g $load]f"
}
lappend lines ".ends hazwake_seq"

# a failed run must leave no output behind
file delete $out_path
set temporary $out_path.tmp
set channel [open $temporary w]
puts $channel [join $lines \n]
close $channel
file rename -force $temporary $out_path
puts "seq_spice: [llength $instances] cells written to $out_path"
