package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set work [file join $root build model_test]
file delete -force $work
file mkdir $work

# the model's wake-up with the sequencer, as the model bench runs it
proc model_wake {tag args} {
    set folder [file join $::work $tag]
    file mkdir $folder
    set options [lmap {name value} $args {format -Phazwake_ldo_model_wake_tb.%s=%s $name $value}]
    set sources [lmap file {tb/hazwake_ldo_model_wake_tb.sv rtl/hazwake_ldo_model.sv rtl/hazwake_seq.sv} {
        file join $::root $file
    }]
    exec sh -c {cd "$1" && shift && iverilog -g2012 -o wake.vvp "$@" && vvp -n wake.vvp > wake.log} \
        sh $folder {*}$options {*}$sources
    set columns {time v(en) v(vout) v(ready) iin}
    set data [measure::read_table [file join $folder model_wake.dat] $columns]
    measure::wake {*}[lmap column $columns {dict get $data $column}] 1.2
}

proc near {value expected tolerance} {
    if {$value eq "failed"} {
        return failed
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# 1.2 V on 1 uF at 35.4 mA less the bleed and the 1 mA load, after 2.3 us
test model-typical {the typical wake-up, and READY after VOUT is in band} -body {
    set wake [model_wake typical]
    list [near [dict get $wake t_wake_us] [expr {2.3 + 1.2e-6 / (35.4e-3 - 1.25e-3 * 0.6 - 1e-3) * 1e6}] 2.0] \
        [expr {[dict get $wake ready_margin_us] > 0}] \
        [near [dict get $wake vout_settled] 1.2009 0.001]
} -result {ok 1 ok}

# The planted fault ilim_mirror_length brings the inrush level of the limit
# bench from 35.1 mA to 12.1 mA at tt; the model then misses 80 us.
test model-inrush-fault {the faulted inrush level moves the model's wake-up past 80 us} -body {
    set wake [model_wake fault I_INRUSH 12.1e-3 T_STOP 300e-6]
    list [near [dict get $wake t_wake_us] [expr {2.3 + 1.2e-6 / (12.1e-3 - 1.25e-3 * 0.6 - 1e-3) * 1e6}] 8.0] \
        [expr {[dict get $wake t_wake_us] > 80}]
} -result {ok 1}

test model-no-vin {no VIN, no wake-up} -body {
    dict get [model_wake no_vin VIN 0.0] t_wake_us
} -result failed

cleanupTests
