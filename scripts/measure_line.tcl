package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval line {}

# Largest rise and fall of VOUT from t_step to the end of the run, against
# its mean over the 0.5 us before t_step, in mV.
proc line::deviation {times vout t_step} {
    measure::check_lengths $times $vout
    set start [expr {$t_step - 0.5e-6}]
    if {$start < [lindex $times 0] || $t_step >= [lindex $times end]} {
        error "line: the step at $t_step s leaves no level before it or no run after it"
    }
    set level [measure::mean $times $vout $start $t_step]
    set highest [measure::value_at $times $vout $t_step]
    set lowest $highest
    foreach t $times v $vout {
        if {$t <= $t_step} continue
        set highest [expr {max($highest, $v)}]
        set lowest [expr {min($lowest, $v)}]
    }
    dict create level $level above_mv [expr {($highest - $level) * 1e3}] \
        below_mv [expr {($level - $lowest) * 1e3}]
}
