package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval capless {}

# highest value at or after t_from, the start interpolated
proc capless::peak_after {times values t_from} {
    measure::check_lengths $times $values
    if {$t_from > [lindex $times end]} {
        error "peak_after: $t_from is after the run"
    }
    set peak [measure::value_at $times $values $t_from]
    foreach t $times v $values {
        if {$t > $t_from && $v > $peak} {
            set peak $v
        }
    }
    return $peak
}

# The strap shifter's output must sit low before EN and high from settle
# after EN to the end of the run, or the run is not the mode it claims.
proc capless::check_strap {times strap t_en high settle} {
    measure::check_lengths $times $strap
    set t_on [expr {$t_en + $settle}]
    if {$t_on >= [lindex $times end]} {
        error "the run ends before the capless strap has settled"
    }
    foreach t $times v $strap {
        if {$t < $t_en && $v > 0.1 * $high} {
            error "the capless strap is high before EN ([format %.3g $v] V at [format %.3g $t] s)"
        }
        if {$t >= $t_on && $v < 0.9 * $high} {
            error "the capless strap is low after EN ([format %.3g $v] V at [format %.3g $t] s)"
        }
    }
}

# Wake-up figures of the capless mode on top of measure::wake: the highest
# VOUT after EN, EN to READY and the settled VOUT. VOUT must start
# discharged.
proc capless::wake {times en vout ready iin strap vlogic vin {edge first}} {
    set figures [measure::wake $times $en $vout $ready $iin $vlogic $edge]
    dict set figures vout_peak_v failed
    dict set figures ready_time_us failed
    dict set figures vout_settled_v failed
    if {![dict exists $figures t_en]} {
        return $figures
    }
    set t_en [dict get $figures t_en]

    set start [measure::value_at $times $vout $t_en]
    if {abs($start) > 12e-3} {
        error "VOUT is not discharged at EN ([format %.4g $start] V)"
    }
    check_strap $times $strap $t_en $vin 2e-6

    dict set figures vout_peak_v [peak_after $times $vout $t_en]
    set t_ready [measure::rising_crossing $times $ready [expr {$vlogic / 2.0}] $t_en]
    if {$t_ready ne ""} {
        dict set figures ready_time_us [expr {($t_ready - $t_en) * 1e6}]
    }
    if {[dict exists $figures vout_span] && [dict get $figures vout_span] < 1e-3} {
        dict set figures vout_settled_v [dict get $figures vout_settled]
    }
    return $figures
}

# The settled VOUT of the capless wake-up must lie within low and high.
# An output that never settled fails as well, because the check cannot run.
proc capless::check_settled {figures low high} {
    set settled [dict get $figures vout_settled_v]
    if {$settled eq "failed"} {
        error "VOUT has not settled at the end of the run"
    }
    if {$settled < $low || $settled > $high} {
        error "settled VOUT [format %.4f $settled] V is outside $low to $high V"
    }
}
