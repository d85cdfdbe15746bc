package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval release {}

# mean over the 0.5 us before t_ramp
proc release::level_before {times values t_ramp} {
    measure::check_lengths $times $values
    set start [expr {$t_ramp - 0.5e-6}]
    if {$start < [lindex $times 0] || $t_ramp >= [lindex $times end]} {
        error "release: the ramp at $t_ramp s leaves no level before it or no run after it"
    }
    measure::mean $times $values $start $t_ramp
}

# The load current must go from below low before the ramp to above high after
# it for a load-on case, and the other way for a release, so that cases given
# in the wrong order fail instead of measuring the wrong edge.
proc release::check_load {times load t_ramp t_end direction} {
    set before [level_before $times $load $t_ramp]
    if {$t_end <= $t_ramp || $t_end >= [lindex $times end]} {
        error "release: the ramp end at $t_end s is not inside the run after $t_ramp s"
    }
    set after [measure::mean $times $load $t_end [lindex $times end]]
    set rise [expr {$direction eq "on" ? $after - $before : $before - $after}]
    if {$rise < 10e-3} {
        set name [expr {$direction eq "on" ? "rise" : "fall"}]
        error "release: the load does not $name by 10 mA over the ramp\
            ([format %.3g $before] A to [format %.3g $after] A)"
    }
}

# lowest or highest VOUT from the ramp's start to the end of the run
proc release::extreme {times vout t_ramp pick} {
    set value [measure::value_at $times $vout $t_ramp]
    foreach t $times v $vout {
        if {$t > $t_ramp} {
            set value [expr {$pick eq "lowest" ? min($value, $v) : max($value, $v)}]
        }
    }
    return $value
}

# Undershoot of VOUT below its level before the ramp, from the ramp's start to
# the end of the run, in mV.
proc release::load_on {times vout load t_ramp t_end} {
    measure::check_lengths $times $vout $load
    check_load $times $load $t_ramp $t_end on
    set level [level_before $times $vout $t_ramp]
    set lowest [extreme $times $vout $t_ramp lowest]
    dict create level $level undershoot_mv [expr {($level - $lowest) * 1e3}]
}

# Overshoot of VOUT over its level before the ramp, in mV, and the time from
# the ramp's end to the last entry into the band of share around no_load,
# in us. The settling time is 0 when VOUT stays in the band from the ramp's
# end, and failed when it is outside the band at the end of the run.
proc release::release {times vout load t_ramp t_end no_load {share 0.01}} {
    measure::check_lengths $times $vout $load
    check_load $times $load $t_ramp $t_end off
    set level [level_before $times $vout $t_ramp]
    set highest [extreme $times $vout $t_ramp highest]

    set low [expr {(1.0 - $share) * $no_load}]
    set high [expr {(1.0 + $share) * $no_load}]
    lassign [measure::window $times $vout $t_end [lindex $times end]] window_times window_values
    set last ""
    set index 0
    foreach v $window_values {
        if {$v < $low || $v > $high} {
            set last $index
        }
        incr index
    }
    if {$last eq ""} {
        set settle 0.0
    } elseif {$last == [llength $window_times] - 1} {
        set settle failed
    } else {
        set v0 [lindex $window_values $last]
        set bound [expr {$v0 > $high ? $high : $low}]
        set entry [measure::level_time [lindex $window_times $last] $v0 \
            [lindex $window_times $last+1] [lindex $window_values $last+1] $bound]
        set settle [expr {($entry - $t_end) * 1e6}]
    }
    dict create level $level overshoot_mv [expr {($highest - $level) * 1e3}] settle_us $settle
}
