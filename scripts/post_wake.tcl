source [file join [file dirname [info script]] measure_capless.tcl]

# SIGNOFF_CAPLESS, the bench's strap parameter, adds the capless mode's
# figures and checks that the strap shifter followed it.
measure::main {
    if {$argv ni {{} --last-enable}} {
        error "usage: post_wake.tcl ?--last-enable?"
    }
    set edge [expr {$argv eq "--last-enable" ? "last" : "first"}]
    set folder [measure::environment SIGNOFF_DIR]
    set vlogic [measure::number [measure::environment SIGNOFF_VLOGIC]]
    set strap [expr {[info exists env(SIGNOFF_CAPLESS)] && $env(SIGNOFF_CAPLESS) ne ""
        ? [measure::number $env(SIGNOFF_CAPLESS)] > 0.5 : 0}]

    set columns {time v(en) v(vout) v(ready) iin}
    if {$strap} {
        lappend columns v(xdut.xcore.cl_hv)
        set vin [measure::number [measure::environment SIGNOFF_VDD]]
    }
    set table [measure::read_table [file join $folder wake.dat] $columns]
    set waveforms [lmap column $columns {dict get $table $column}]
    if {$strap} {
        # the settled output is checked after the figures are printed
        set figures [capless::wake {*}$waveforms $vlogic $vin $edge]
        measure::report $figures {t_wake_us ready_margin_us iin_peak_ma vout_peak_v ready_time_us vout_settled_v}
        capless::check_settled $figures 1.152 1.248
    } else {
        measure::report [measure::wake {*}$waveforms $vlogic $edge] {t_wake_us ready_margin_us iin_peak_ma}
    }
}
