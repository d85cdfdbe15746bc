#!/usr/bin/env tclsh
# usage: tclsh scripts/model_bench.tcl
#
# Command bench of signoff, once for each corner. It takes the model's
# parameters from block runs of the corner's netlist, runs the model's
# wake-up with the sequencer in Icarus and the transistors' wake-up with the
# sequencer's event view, and prints both and their difference.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] cases.tcl]

# as in benches/wake.sp and benches/model/enable.sp
set t_en 2.25e-6
set r_load 1.2e3
set c_out 1e-6

proc table {name columns} {
    measure::read_table [file join $::folder $name] $columns
}

proc figure {text name} {
    set values [dict get [dict create {*}[cases::figures $text]] $name]
    measure::number $values
}

proc wake_time {path} {
    set columns {time v(en) v(vout) v(ready) iin}
    set data [measure::read_table $path $columns]
    set wake [measure::wake {*}[lmap column $columns {dict get $data $column}] $::vlogic]
    dict get $wake t_wake_us
}

measure::main {
    set root [pwd]
    set folder [measure::environment SIGNOFF_DIR]
    set vlogic [measure::number [measure::environment SIGNOFF_VLOGIC]]
    set vin [measure::number [measure::environment SIGNOFF_VDD]]

    # crossover, phase margin and load line at 0, 1 and 20 mA
    set columns {frequency real(loop_gain) imag(loop_gain)}
    foreach load {0 1m 20m} {
        file delete [file join $folder main.dat]
        set text [cases::run benches/loop.sp iload=$load,adaptive=0 loop_$load]
        dict set vreg $load [figure $text vreg]
        set data [table main.dat $columns]
        set loop [measure::phase_margin {*}[lmap column $columns {dict get $data $column}]]
        if {[dict get $loop ugf_khz] eq "failed"} {
            error "no crossover at $load"
        }
        dict set crossover $load [expr {[dict get $loop ugf_khz] * 1e3}]
        dict set margin $load [dict get $loop pm_deg]
        file rename -force [file join $folder main.dat] [file join $folder loop_$load.dat]
    }

    # bias start, limit levels and handover
    cases::run benches/model/enable.sp "" enable
    set columns {time v(en) v(vout) icharge iin idiv}
    set data [table enable.dat $columns]
    set waves [lmap column $columns {dict get $data $column}]
    set enable [measure::enable_step {*}$waves $vlogic $r_load {10e-6 12e-6 14.5e-6 16e-6 46e-6 48e-6}]
    set divider [expr {[dict get $enable r_divider_kohm] * 1e3}]
    set line [measure::load_line 1e-3 [dict get $vreg 1m] 20e-3 [dict get $vreg 20m] $divider]
    lassign $waves times en vout icharge iin
    set handover [measure::handover $times $vout $iin 17e-6 42e-6 [dict get $vreg 1m] $c_out]

    # drawn pass array
    set r_on [figure [cases::run benches/pass_ron.sp "" pass_ron] ron_ohm]

    # model's wake-up
    set parameters [dict create \
        T_ENABLE [expr {[dict get $enable t_enable_us] * 1e-6}] \
        I_INRUSH [expr {[dict get $enable i_inrush_ma] * 1e-3}] \
        G_INRUSH [expr {[dict get $enable g_inrush_ms] * 1e-3}] \
        I_LIMIT [expr {[dict get $enable i_limit_ma] * 1e-3}] \
        TAU_HANDOVER [expr {[dict get $handover tau_handover_us] * 1e-6}] \
        R_ON $r_on \
        V_REG [dict get $line v_reg] \
        R_OUT [dict get $line r_out] \
        R_DIVIDER $divider \
        F_CROSS_0 [dict get $crossover 0] \
        F_CROSS_1 [dict get $crossover 1m] \
        F_CROSS_20 [dict get $crossover 20m] \
        PM_0 [dict get $margin 0] \
        PM_1 [dict get $margin 1m] \
        PM_20 [dict get $margin 20m] \
        VIN $vin VLOGIC $vlogic RLOAD $r_load T_EN $t_en T_STOP 400e-6]
    set options [lmap {name value} $parameters {
        format -Phazwake_ldo_model_wake_tb.%s=%.9g $name $value
    }]
    set sources [lmap file {tb/hazwake_ldo_model_wake_tb.sv rtl/hazwake_ldo_model.sv rtl/hazwake_seq.sv} {
        file join $root $file
    }]
    cd $folder
    exec iverilog -g2012 -o model_wake.vvp {*}$options {*}$sources 2>@1
    exec vvp -n model_wake.vvp > model_wake.log 2>@1
    cd $root
    set t_model [wake_time [file join $folder model_wake.dat]]

    # transistors' wake-up, which stops 25 us after READY as in the wake
    # bench, with tstop long enough for the model's as its bound
    set t_stop [expr {max(160e-6, ceil(($t_en + 1.5e-6 * $t_model + 20e-6) / 10e-6) * 10e-6)}]
    cases::run benches/wake.sp tstop=[format %.0fu [expr {$t_stop * 1e6}]] wake
    set t_transistors [wake_time [file join $folder wake.dat]]

    measure::report [dict create \
        t_enable_us [dict get $enable t_enable_us] \
        inrush_ma [dict get $enable i_inrush_ma] \
        limit_ma [dict get $enable i_limit_ma] \
        overshoot_mv [dict get $handover overshoot_mv] \
        tau_handover_us [dict get $handover tau_handover_us] \
        r_on_ohm $r_on \
        r_out_mohm [expr {[dict get $line r_out] * 1e3}] \
        crossover_0_khz [expr {[dict get $crossover 0] / 1e3}] \
        crossover_1_khz [expr {[dict get $crossover 1m] / 1e3}] \
        crossover_20_khz [expr {[dict get $crossover 20m] / 1e3}] \
        pm_0_deg [dict get $margin 0] \
        pm_1_deg [dict get $margin 1m] \
        pm_20_deg [dict get $margin 20m] \
        wake_model_us $t_model \
        wake_transistors_us $t_transistors \
        wake_error_pct [measure::wake_error $t_model $t_transistors]] {
            t_enable_us inrush_ma limit_ma overshoot_mv tau_handover_us r_on_ohm r_out_mohm
            crossover_0_khz crossover_1_khz crossover_20_khz pm_0_deg pm_1_deg pm_20_deg
            wake_model_us wake_transistors_us wake_error_pct
        }
}
