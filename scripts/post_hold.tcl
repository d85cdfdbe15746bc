source [file join [file dirname [info script]] measure_capless.tcl]

# hold_K.dat holds time, v(vin), v(xdut.boost_b) and v(xdut.pull) of case K
measure::main {
    if {[llength $argv] != 1 || ![regexp {^[1-9][0-9]*$} [lindex $argv 0]]} {
        error "usage: post_hold.tcl CASE_COUNT"
    }
    set count [lindex $argv 0]
    set folder [measure::environment SIGNOFF_DIR]

    # every case is read and counted before anything is printed
    set counts {}
    for {set k 1} {$k <= $count} {incr k} {
        set table [measure::read_table [file join $folder hold_$k.dat] \
            {time v(vin) v(xdut.boost_b) v(xdut.pull)}]
        set times [dict get $table time]
        set vin [dict get $table v(vin)]
        lappend counts [list [capless::firings $times [dict get $table v(xdut.boost_b)] $vin falling] \
            [capless::firings $times [dict get $table v(xdut.pull)] $vin rising]]
    }

    set worst -1
    set k 0
    foreach pair $counts {
        incr k
        lassign $pair boost pull
        puts "boost_firings = $boost"
        puts "pull_firings = $pull"
        if {$boost + $pull > $worst} {
            set worst [expr {$boost + $pull}]
            set worst_case $k
        }
    }
    puts "window_firings = $worst"
    puts "firings_case = $worst_case"
}
