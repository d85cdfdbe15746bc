package require Tcl 8.6

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ifnone \
        {^\S*/sg13g2_stdcell\.v:[0-9]+: sorry: ifnone with an edge-sensitive path is not supported\.$}
}

# log parsing

proc logic_bench::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The value of the one line "NAME = N" in a log, a count. Any other line
# that begins with the name is garbled.
proc logic_bench::count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
            error "garbled result line: $line"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no line '$name = N'"
    }
    if {[llength $values] > 1} {
        error "[llength $values] lines '$name = N'"
    }
    return $values
}

# A bench that stops on an error, $stop or $fatal never prints the
# simulator's own line for $finish.
proc logic_bench::finished {text simulator} {
    switch -- $simulator {
        icarus {set pattern {^\S+:[0-9]+: \$finish called at [0-9]+ \(}}
        verilator {set pattern {^- \S+:[0-9]+: Verilog \$finish$}}
        default {error "unknown simulator $simulator"}
    }
    if {![regexp -line $pattern $text]} {
        error "$simulator stopped before the bench's \$finish"
    }
}

# failed checks of the model bench, over both simulators
proc logic_bench::failures {icarus verilator} {
    finished $icarus icarus
    finished $verilator verilator
    expr {[count $icarus failures] + [count $verilator failures]}
}

# unknown outputs of the reset test, over the RTL and the gate netlist
proc logic_bench::unknown_outputs {rtl gates} {
    finished $rtl icarus
    finished $gates icarus
    expr {[count $rtl unknown_outputs] + [count $gates unknown_outputs]}
}

# The kit's cell models make Icarus print one "sorry" line for every specify
# path with ifnone on an edge. Those paths carry zero delays, so the lines
# are expected, and status 1 is accepted with them alone, because the status
# cannot tell them from errors.
proc logic_bench::gate_compile {status messages} {
    variable ifnone
    set lines [lsearch -all -inline -not -exact [split $messages \n] ""]
    foreach line $lines {
        if {![regexp $ifnone $line]} {
            error "unexpected message from the gate compile: $line"
        }
    }
    if {$status == 0 || ($status == 1 && [llength $lines] > 0)} {
        return
    }
    error "gate compile exit status $status"
}

# runs

# Runs a command in the folder with its output in log, and returns its exit
# status. A command killed by a signal is an error.
proc logic_bench::run {folder log args} {
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$args >& $log} message options]
    cd $here
    if {!$failed} {
        return 0
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {return [lindex $code 2]}
        CHILDKILLED {error "[lindex $args 0] killed by [lindex $code 2], see $log"}
        default {error "[lindex $args 0]: $message"}
    }
}

proc logic_bench::must {folder log args} {
    set status [run $folder $log {*}$args]
    if {$status != 0} {
        error "[lindex $args 0] exit status $status, see [file join $folder $log]"
    }
}

proc logic_bench::main {} {
    variable root
    global env

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic_bench]
    }
    set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
    set cells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set models [list [file join $cells sg13g2_udp.v] [file join $cells sg13g2_stdcell.v]]
    set netlist [file join $root build hazwake_seq_event.v]
    foreach path [list {*}$models $netlist] {
        if {![file isfile $path]} {
            error "no file $path"
        }
    }

    set model [file join $root rtl hazwake_ldo_model.sv]
    set sequencer [file join $root rtl hazwake_seq.sv]
    set bench [list [file join $root tb logic hazwake_logic_tb.sv] $model $sequencer]
    set reset [list [file join $root tb logic hazwake_reset_tb.sv] $model]

    file mkdir $folder
    foreach name {logic_icarus.vvp logic_icarus_compile.log logic_icarus.log
            verilator logic_verilator_compile.log logic_verilator.log
            reset_rtl.vvp reset_rtl_compile.log reset_rtl.log
            reset_gates.vvp reset_gates_compile.log reset_gates.log} {
        file delete -force [file join $folder $name]
    }

    # model bench in Icarus
    must $folder logic_icarus_compile.log iverilog -g2012 -Wall -s hazwake_logic_tb -o logic_icarus.vvp \
        {*}$bench
    must $folder logic_icarus.log vvp -n logic_icarus.vvp

    # the same bench in Verilator, one make job
    must $folder logic_verilator_compile.log verilator --binary --timing --no-sched-zero-delay -j 1 \
        --top-module hazwake_logic_tb --Mdir verilator {*}$bench
    must $folder logic_verilator.log [file join $folder verilator Vhazwake_logic_tb]

    # reset test on the RTL and on the gate netlist
    must $folder reset_rtl_compile.log iverilog -g2012 -Wall -s hazwake_reset_tb -o reset_rtl.vvp \
        {*}$reset $sequencer
    must $folder reset_rtl.log vvp -n reset_rtl.vvp
    set status [run $folder reset_gates_compile.log iverilog -g2012 -s hazwake_reset_tb -o reset_gates.vvp \
        {*}$models $netlist {*}$reset]
    gate_compile $status [read_file [file join $folder reset_gates_compile.log]]
    must $folder reset_gates.log vvp -n reset_gates.vvp

    set failures [failures [read_file [file join $folder logic_icarus.log]] \
        [read_file [file join $folder logic_verilator.log]]]
    set unknown [unknown_outputs [read_file [file join $folder reset_rtl.log]] \
        [read_file [file join $folder reset_gates.log]]]
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
