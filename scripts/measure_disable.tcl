package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure_capless.tcl]

namespace eval disable {}

# First time at or after from where the waveform falls through level, or an
# empty string.
proc disable::falling_crossing {times values level {from -Inf}} {
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne "" && $t >= $from && $previous_value > $level && $v <= $level} {
            set crossing [measure::level_time $previous_time $previous_value $t $v $level]
            if {$crossing >= $from} {
                return $crossing
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return ""
}

# Figures of the output after EN falls: the highest VOUT and VIN current
# from then on, and the time from EN to the last fall of VOUT through level.
# VOUT must be above level when EN falls, and a run that ends with VOUT
# still above it gives no discharge time.
proc disable::off {times en vout iin vlogic {level 10e-3}} {
    measure::check_lengths $times $en $vout $iin
    set t_off [falling_crossing $times $en [expr {$vlogic / 2.0}]]
    if {$t_off eq ""} {
        error "EN does not fall"
    }
    set start [measure::value_at $times $vout $t_off]
    if {$start <= $level} {
        error "VOUT is not up when EN falls ([format %.4g $start] V)"
    }

    set figures [dict create t_off $t_off \
        off_peak_v [capless::peak_after $times $vout $t_off] \
        off_iin_ma [expr {[capless::peak_after $times $iin $t_off] * 1e3}] \
        discharge_us failed]

    if {[lindex $vout end] >= $level} {
        return $figures
    }
    set index [llength $vout]
    while {[incr index -1] > 0 && [lindex $vout $index-1] < $level} {}
    set t_low [measure::level_time [lindex $times $index-1] [lindex $vout $index-1] \
        [lindex $times $index] [lindex $vout $index] $level]
    dict set figures discharge_us [expr {($t_low - $t_off) * 1e6}]
    return $figures
}
