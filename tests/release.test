package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts measure_release.tcl]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-release-[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs a post script as signoff does and returns its exit code and output.
proc post {script folder arguments} {
    global root env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) $folder
    set here [pwd]
    cd $root
    set channel [open |[list [info nameofexecutable] scripts/$script {*}$arguments 2>@1] r]
    set output [string trimright [read $channel] \n]
    set code [catch {close $channel} message options]
    cd $here
    array unset env SIGNOFF_*
    array set env $saved
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    list $code $output
}

# Figures printed as NAME = VALUE, in order, numbers within a relative tolerance.
proc figures {output expected {tolerance 1e-4}} {
    set lines [split [string trim $output] \n]
    if {[llength $lines] != [llength $expected] / 2} {
        return "printed: $output"
    }
    foreach line $lines {name value} $expected {
        if {![regexp {^(\w+) = (\S+)$} $line -> printed_name printed_value] || $printed_name ne $name} {
            return "line: $line"
        }
        if {$value eq "failed" || $printed_value eq "failed"} {
            if {$value ne $printed_value} {
                return "line: $line, expected $value"
            }
        } elseif {abs($printed_value - $value) > $tolerance * max(abs($value), 1e-3)} {
            return "line: $line, expected $value"
        }
    }
    return ok
}

# A folder with the given files as release_1.dat and release_2.dat.
proc cases_in {name args} {
    set path [file join $::scratch $name]
    file mkdir $path
    set k 0
    foreach source $args {
        file copy -force $source [file join $path release_[incr k].dat]
    }
    return $path
}

proc rounded {figures names} {
    lmap name $names {
        set value [dict get $figures $name]
        if {$value ne "failed"} {
            set value [format %.4f $value]
        }
        set value
    }
}

set good [file join $cases release_good]
lassign [lmap k {1 2} {file join $good release_$k.dat}] load_on_file release_file

# The load-on case sits at 1.2 V, dips 70 mV by the ramp's end at 2 us and
# rises 5 mV over its level at 4 us. The release case sits at 1.19 V, dips
# 5 mV, peaks 40 mV over at 1.8 us and falls from 1.22 V at 4 us to 1.2 V at
# 8 us, through 1.212 V at 5.6 us.
set times {0 0.5e-6 1e-6 1.1e-6 1.8e-6 2e-6 4e-6 8e-6 21e-6}
set vout {1.19 1.19 1.19 1.185 1.23 1.225 1.22 1.2 1.2}
set off {20e-3 20e-3 20e-3 18e-3 4e-3 0 0 0 0}
set on [lmap i $off {expr {20e-3 - $i}}]

# release::load_on and release::release

test load-on {undershoot below the level before the ramp, not the later rise} -body {
    set figures [release::load_on {0 0.5e-6 1e-6 1.5e-6 2e-6 3e-6 4e-6 6e-6} \
        {1.2 1.2 1.2 1.16 1.13 1.19 1.205 1.195} {0 0 0 10e-3 20e-3 20e-3 20e-3 20e-3} 1e-6 2e-6]
    rounded $figures {level undershoot_mv}
} -result {1.2000 70.0000}

test release {overshoot over the level before the ramp, and the entry into the no-load band after the ramp's end} -body {
    rounded [release::release $times $vout $off 1e-6 2e-6 1.2] {level overshoot_mv settle_us}
} -result {1.1900 40.0000 3.6000}

test release-band {the band is centred on the no-load level given, not on the release's own level} -body {
    rounded [release::release $times $vout $off 1e-6 2e-6 1.19] {settle_us}
} -result {5.6200}

test release-below {a last exit below the band enters through its lower edge} -body {
    set dip {1.19 1.19 1.19 1.185 1.23 1.21 1.17 1.2 1.2}
    rounded [release::release $times $dip $off 1e-6 2e-6 1.2] {overshoot_mv settle_us}
} -result {40.0000 4.4000}

test release-in-band {an output in the band from the ramp's end settles at 0} -body {
    set small {1.19 1.19 1.19 1.185 1.22 1.205 1.2 1.2 1.2}
    rounded [release::release $times $small $off 1e-6 2e-6 1.2] {overshoot_mv settle_us}
} -result {30.0000 0.0000}

test release-unsettled {an output outside the band at the end of the run gives no settling time} -body {
    set stuck {1.19 1.19 1.19 1.185 1.23 1.225 1.22 1.22 1.215}
    rounded [release::release $times $stuck $off 1e-6 2e-6 1.2] {settle_us}
} -result {failed}

test release-load-rises {a release whose load rises fails} -body {
    release::release $times $vout $on 1e-6 2e-6 1.2
} -returnCodes error -match glob -result {release: the load does not fall by 10 mA over the ramp*}

test load-on-load-falls {a load-on case whose load falls fails} -body {
    release::load_on $times $vout $off 1e-6 2e-6
} -returnCodes error -match glob -result {release: the load does not rise by 10 mA over the ramp*}

test release-early {a ramp with no level before it fails} -body {
    release::release $times $vout $off 0.2e-6 2e-6 1.2
} -returnCodes error -match glob -result {release: the ramp at 0.2e-6 s leaves no level before it*}

test release-end {a ramp end outside the run fails} -body {
    release::release $times $vout $off 1e-6 30e-6 1.2
} -returnCodes error -match glob -result {release: the ramp end at 30e-6 s is not inside the run*}

# post_release.tcl

test post-release {known answer from both cases} -body {
    lassign [post post_release.tcl $good {1u 2u}] code output
    list $code [figures $output {no_load_v 1.2 load_on_undershoot_mv 70 release_overshoot_mv 40
        release_settle_us 3.6}]
} -result {0 ok}

test post-release-swapped {cases in the wrong order fail} -body {
    post post_release.tcl [cases_in swapped $release_file $load_on_file] {1u 2u}
} -match glob -result {1 {Error: release: the load does not rise by 10 mA over the ramp*}}

test post-release-unsettled {a release still outside the band at the end prints failed} -body {
    lassign [post post_release.tcl [file join $cases release_unsettled] {1u 2u}] code output
    list $code [figures $output {no_load_v 1.2 load_on_undershoot_mv 70 release_overshoot_mv 40
        release_settle_us failed}]
} -result {0 ok}

test post-release-missing {a missing case fails} -body {
    post post_release.tcl [cases_in missing $load_on_file] {1u 2u}
} -match glob -result {1 {Error: no file *release_2.dat}}

test post-release-garbled {a garbled line fails} -body {
    post post_release.tcl [file join $cases release_garbled] {1u 2u}
} -match glob -result {1 {Error: *release_2.dat line 6 has 2 fields*}}

test post-release-usage {both ramp times are required} -body {
    post post_release.tcl $good 1u
} -result {1 {Error: usage: post_release.tcl RAMP_START RAMP_END}}

test post-release-number {a ramp time that is not a number fails} -body {
    post post_release.tcl $good {1u two}
} -result {1 {Error: not a number: two}}

file delete -force $scratch
cleanupTests
