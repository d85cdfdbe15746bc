#!/usr/bin/env tclsh
# usage: tclsh scripts/seq_spice.tcl NETLIST_JSON NETLIST CELL_SPICE OUTPUT
#        tclsh scripts/seq_spice.tcl --event NETLIST_JSON NETLIST CELL_SPICE LIBERTY OUTPUT

package require json
package require sha256
source [file join [file dirname [file normalize [info script]]] seq_views.tcl]

proc fail {message} {
    puts stderr "seq_spice: $message"
    exit 1
}

# subcircuit pins, in order, against the RTL port names
set pins {clk clk en en pgood pgood capless capless release rel ready ready}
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

# SPICE lines with their '+' continuations joined
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc cell_ports {path} {
    set ports [dict create]
    foreach line [spice_lines [read_text $path]] {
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

# Input pin capacitances of a Liberty file in fF, as a dict of CELL PIN.
proc liberty_caps {path} {
    set text [read_text $path]
    if {![regexp -line {^\s*capacitive_load_unit\s*\(\s*1\s*,\s*(pf|ff)\s*\)\s*;} $text -> unit]} {
        fail "no capacitive_load_unit of 1pf or 1ff in $path"
    }
    set scale [expr {$unit eq "pf" ? 1000.0 : 1.0}]
    set caps [dict create]
    set depth 0
    set cell ""
    set pin ""
    foreach line [split $text \n] {
        if {$depth == 1 && [regexp {^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)} $line -> name]} {
            set cell $name
        } elseif {$depth == 2 && $cell ne "" && [regexp {^\s*pin\s*\(\s*"?([^"\s)]+)"?\s*\)} $line -> name]} {
            set pin $name
        } elseif {$depth == 3 && $pin ne "" && [regexp {^\s*capacitance\s*:\s*([-+0-9.eE]+)\s*;} $line -> value]} {
            dict set caps $cell $pin [expr {$value * $scale}]
        }
        incr depth [expr {[regexp -all "\{" $line] - [regexp -all "\}" $line]}]
        if {$depth < 2} {set cell ""}
        if {$depth < 3} {set pin ""}
    }
    if {$depth != 0} {
        fail "unbalanced braces in $path"
    }
    if {[dict size $caps] == 0} {
        fail "no pin capacitance in $path"
    }
    return $caps
}

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    set name [string trim $name _]
    if {[regexp {^[0-9]} $name]} {
        set name n$name
    }
    return $name
}

# Yosys writes constants as the strings 0, 1, x and z, and numbers nets
# from 2, so the constants 0 and 1 read back as small numbers.
proc check_bit {bit where} {
    if {![string is integer -strict $bit] || $bit < 2} {
        fail "constant or unknown bit '$bit' on $where"
    }
}

proc read_netlist {json_path} {
    if {[catch {json::json2dict [read_text $json_path]} netlist]} {
        fail "cannot parse $json_path: $netlist"
    }
    if {![dict exists $netlist modules hazwake_seq]} {
        fail "no module hazwake_seq in $json_path"
    }
    return [dict get $netlist modules hazwake_seq]
}

# the net of each pin, by the pins' order
proc pin_bits {module} {
    global pins
    set rtl_ports [dict get $module ports]
    set wanted [lsort [dict values $pins]]
    if {[lsort [dict keys $rtl_ports]] ne $wanted} {
        fail "ports [lsort [dict keys $rtl_ports]] do not match $wanted"
    }
    set bits [dict create]
    set seen [dict create]
    dict for {pin port} $pins {
        set port_bits [dict get $rtl_ports $port bits]
        if {[llength $port_bits] != 1} {
            fail "port $port has [llength $port_bits] bits"
        }
        set bit [lindex $port_bits 0]
        check_bit $bit "port $port"
        if {[dict exists $seen $bit]} {
            fail "ports [dict get $seen $bit] and $pin share a net"
        }
        dict set seen $bit $pin
        dict set bits $pin $bit
    }
    return $bits
}

# fill and tap cells are left out of both views
proc logic_cells {module} {
    set cells {}
    dict for {cell_name cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {[seq_views::is_physical $type]} continue
        if {![dict exists $cell port_directions]} {
            fail "cell $type ($cell_name) has no port directions"
        }
        set directions [dict get $cell port_directions]
        dict for {port bits} [dict get $cell connections] {
            if {![dict exists $directions $port]} {
                fail "port $port of $type ($cell_name) has no direction"
            }
        }
        lappend cells $cell_name $cell
    }
    return $cells
}

proc is_buffer {cell} {
    expr {[dict get $cell port_directions] eq {A input X output}
        || [dict get $cell port_directions] eq {X output A input}}
}

proc write_view {json_path source_path cell_path out_path} {
    global pins supplies wire_base wire_per_pin names taken

    set module [read_netlist $json_path]
    set library [cell_ports $cell_path]
    set pin_bit [pin_bits $module]
    if {![file readable $source_path]} {
        fail "cannot read $source_path"
    }
    set source_hash [sha2::sha256 -hex -filename $source_path]

    set names [dict create]
    dict for {pin bit} $pin_bit {
        dict set names $bit $pin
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

    # cells
    set records {}
    set drivers [dict create]
    set pin_count [dict create]
    set by_index [dict create]
    set index 0
    foreach {cell_name cell} [logic_cells $module] {
        set type [dict get $cell type]
        if {![dict exists $library $type]} {
            fail "cell $type of $cell_name is not in $cell_path"
        }
        set directions [dict get $cell port_directions]
        set connections [dict get $cell connections]
        set order [dict get $library $type]
        dict for {port bits} $connections {
            if {$port ni $order || $port in $supplies} {
                fail "port $port of $type is not in its .subckt line"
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
        lappend records [list $index $nets $type $cell_name]
        dict set by_index $index $cell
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

    # Every instance keeps its routed name behind the x, except the flops
    # behind the output pins. Those are named after the pins (xrelease,
    # xready) with the routed name in a comment, so a bench can set their
    # storage nodes whatever the flow called them. The flow puts buffers
    # between a flop and its pin, so the name goes to the first cell back
    # from the pin that is not a buffer, which must be a flop.
    set instance_names [dict create]
    dict for {pin port} $pins {
        if {[dict get $module ports $port direction] ne "output"} continue
        set net $pin
        for {set step 0} {$step <= [llength $records]} {incr step} {
            set driving [expr {[dict exists $drivers $net] ? [dict get $drivers $net] : {}}]
            if {[llength $driving] != 1} {
                fail "net $net on the way to output pin $pin is driven by [llength $driving] cells"
            }
            set driver [lindex $driving 0]
            set cell [dict get $by_index $driver]
            if {![is_buffer $cell]} break
            set net [net_name [lindex [dict get $cell connections A] 0]]
        }
        if {![dict exists $cell connections CLK]} {
            fail "output pin $pin is not driven by a flop through buffers"
        }
        if {[dict exists $instance_names $driver]} {
            fail "output pins [dict get $instance_names $driver] and x$pin come from one flop"
        }
        dict set instance_names $driver x$pin
    }
    set instances {}
    set used [dict create]
    foreach record $records {
        lassign $record index nets type cell_name
        if {![regexp {^[A-Za-z0-9_]+$} $cell_name]} {
            fail "instance name $cell_name is no SPICE name"
        }
        if {[dict exists $instance_names $index]} {
            set name [dict get $instance_names $index]
            lappend instances "$name $nets $type \$ routed $cell_name"
        } else {
            set name x$cell_name
            lappend instances "$name $nets $type"
        }
        if {[dict exists $used [string tolower $name]]} {
            fail "two instances named $name"
        }
        dict set used [string tolower $name] 1
    }

    set lines [list \
        "* generated by make from $source_path (sha256 $source_hash), do not edit" \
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

# Event view: the routed netlist's cell on each pin at transistor level, the
# rest of the pin's input capacitance from the Liberty file, and the
# bridges and d_cosim vectors in the subcircuit's pin order. The routed
# netlist itself runs in Icarus behind the bridges.
proc write_event {json_path source_path cell_path liberty_path out_path} {
    global pins supplies

    set module [read_netlist $json_path]
    set pin_bit [pin_bits $module]
    set library [cell_ports $cell_path]
    set caps [liberty_caps $liberty_path]
    if {![file readable $source_path]} {
        fail "cannot read $source_path"
    }
    set source_hash [sha2::sha256 -hex -filename $source_path]

    set pin_of [dict create]
    dict for {pin bit} $pin_bit {
        dict set pin_of $bit $pin
    }
    set loads [dict create]
    set drivers [dict create]
    foreach {cell_name cell} [logic_cells $module] {
        set type [dict get $cell type]
        dict for {port bits} [dict get $cell connections] {
            if {[llength $bits] != 1 || ![dict exists $pin_of [lindex $bits 0]]} continue
            set pin [dict get $pin_of [lindex $bits 0]]
            if {[dict get $cell port_directions $port] eq "output"} {
                dict lappend drivers $pin [list $cell_name $cell]
            } else {
                if {![dict exists $caps $type $port]} {
                    fail "no capacitance of $type pin $port in $liberty_path"
                }
                dict lappend loads $pin [list $cell_name $cell [dict get $caps $type $port]]
            }
        }
    }

    # The first cell on an input pin, or the driver of an output pin, is
    # placed at transistor level. It must be a buffer, because the same cell
    # runs again in Icarus behind the bridge.
    set inputs {}
    set outputs {}
    set cell_lines {}
    set load_lines {}
    dict for {pin port} $pins {
        set direction [dict get $module ports $port direction]
        if {$direction eq "input"} {
            lappend inputs $pin
            if {![dict exists $loads $pin]} {
                fail "pin $pin reaches no cell"
            }
            lassign [lindex [dict get $loads $pin] 0] cell_name cell
            set rest 0.0
            foreach load [lrange [dict get $loads $pin] 1 end] {
                set rest [expr {$rest + [lindex $load 2]}]
            }
            if {$rest > 0.0} {
                lappend load_lines [format "cpin_%s %s VSS %.2ff" $pin $pin $rest]
            }
        } else {
            lappend outputs $pin
            set driving [expr {[dict exists $drivers $pin] ? [dict get $drivers $pin] : {}}]
            if {[llength $driving] != 1} {
                fail "output pin $pin is driven by [llength $driving] cells"
            }
            lassign [lindex $driving 0] cell_name cell
            if {[dict exists $loads $pin]} {
                fail "output pin $pin also drives a cell inside"
            }
        }
        set type [dict get $cell type]
        if {![is_buffer $cell]} {
            fail "pin $pin meets $type ($cell_name), which is no buffer"
        }
        if {![dict exists $library $type]} {
            fail "cell $type of $cell_name is not in $cell_path"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $cell_name]} {
            fail "instance name $cell_name is no SPICE name"
        }
        set nodes [dict create A ${pin}_cell X ${pin}_cell VDD VDD VSS VSS]
        dict set nodes [expr {$direction eq "input" ? "A" : "X"}] $pin
        set nets [lmap name [dict get $library $type] {
            if {![dict exists $nodes $name]} {
                fail "port $name of $type is not a buffer's"
            }
            dict get $nodes $name
        }]
        dict set cell_lines $pin "x$cell_name $nets $type"
    }

    set cells [lmap pin $inputs {string cat $pin _cell}]
    set digital_in [lmap pin $inputs {string cat $pin _d}]
    set digital_out [lmap pin $outputs {string cat $pin _d}]
    set analog_out [lmap pin $outputs {string cat $pin _cell}]

    set lines [list \
        "* generated by scripts/seq_spice.tcl from $source_path (sha256 $source_hash), do not edit" \
        ".subckt hazwake_seq [dict keys $pins] $supplies" \
        "" \
        "* input pins, each with the routed netlist's cell on it"]
    foreach pin $inputs {
        lappend lines [dict get $cell_lines $pin]
    }
    lappend lines {*}$load_lines
    lappend lines \
        "" \
        "* One threshold at vlogic/2 for both levels. A band between in_low and" \
        "* in_high gives an unknown state, which the flops count as an edge." \
        "aadc \[$cells\] \[$digital_in\] hazwake_seq_adc" \
        ".model hazwake_seq_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p" \
        "" \
        "* routed gate netlist in Icarus, ports in the order of its shell hazwake_seq_event" \
        "aseq \[$digital_in\] \[$digital_out\] hazwake_seq_logic" \
        "* the delay stands for the clock-to-output time of sg13g2_dfrbpq_1" \
        ".model hazwake_seq_logic d_cosim simulation=\"ivlng\" sim_args=\[\"hazwake_seq_event.vvp\"\] delay=250p" \
        "" \
        "adac \[$digital_out\] \[$analog_out\] hazwake_seq_dac" \
        ".model hazwake_seq_dac dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=50p t_fall=50p" \
        "" \
        "* output pins, each with the routed netlist's cell that drives it"
    foreach pin $outputs {
        lappend lines [dict get $cell_lines $pin]
    }
    lappend lines \
        "" \
        ".ends" \
        "" \
        "* With maxord=1, ngspice 45 writes past the end of a heap block in every run" \
        "* with an XSPICE bridge and later crashes, so the order is raised to 2 for" \
        "* the whole deck." \
        ".option maxord=2" \
        "" \
        "* The compiled netlist is linked into the run folder before the first" \
        "* analysis, because ngspice lowers the case of a path in sim_args and signoff" \
        "* and scripts/blockrun.tcl run in different folders. Icarus runs one" \
        "* simulation in a process, so a deck can hold one instance of this view and" \
        "* run one analysis." \
        ".control" \
        "shell ln -sf \$ROOT/build/hazwake_seq_event.vvp hazwake_seq_event.vvp" \
        ".endc"

    # rewritten only when it changes, so a committed copy keeps its time
    set text "[join $lines \n]\n"
    if {[file exists $out_path] && [read_text $out_path] eq $text} {
        puts "seq_spice: $out_path unchanged"
        return
    }
    file delete $out_path
    set channel [open $out_path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out_path.tmp $out_path
    puts "seq_spice: event view written to $out_path"
}

if {[lindex $argv 0] eq "--event"} {
    if {[llength $argv] != 6} {
        puts stderr "usage: seq_spice.tcl --event NETLIST_JSON NETLIST CELL_SPICE LIBERTY OUTPUT"
        exit 2
    }
    write_event {*}[lrange $argv 1 end]
} else {
    if {[llength $argv] != 4} {
        puts stderr "usage: seq_spice.tcl NETLIST_JSON NETLIST CELL_SPICE OUTPUT"
        exit 2
    }
    write_view {*}$argv
}
