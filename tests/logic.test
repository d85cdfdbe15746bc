package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases logic]
source [file join $root tb logic_bench.tcl]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-logic-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    global cases
    logic_bench::read_file [file join $cases $name]
}

proc replaced {text from to} {
    if {[string first $from $text] < 0} {
        error "no '$from' to replace"
    }
    string map [list $from $to] $text
}

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The sequencer's source with one change, written to the scratch folder.
proc mutant {name from to} {
    global root
    write $name.sv [replaced [logic_bench::read_file [file join $root rtl hazwake_seq.sv]] $from $to]
}

# Runs a bench in Icarus with the given sequencer source and returns its log.
proc icarus {bench sequencer} {
    global root scratch
    set name [file rootname [file tail $sequencer]]_$bench
    set sources [list [file join $root tb logic $bench.sv] [file join $root rtl hazwake_ldo_model.sv] \
        $sequencer]
    logic_bench::must $scratch $name.compile.log iverilog -g2012 -s $bench -o $name.vvp {*}$sources
    logic_bench::must $scratch $name.log vvp -n $name.vvp
    logic_bench::read_file [file join $scratch $name.log]
}

proc failed_checks {text} {
    lmap {- check} [regexp -all -inline -line {^  (.*) failed in [0-9]+ samples or events$} $text] {set check}
}

# result lines

test count-known {the one result line} -body {
    list [logic_bench::count [case icarus.log] failures] [logic_bench::count [case reset.log] unknown_outputs]
} -result {3 2}

test count-missing {a log without the line fails} -body {
    logic_bench::count [replaced [case icarus.log] "failures = 3\n" ""] failures
} -returnCodes error -result {no line 'failures = N'}

test count-twice {two result lines fail} -body {
    logic_bench::count "[case icarus.log]failures = 0\n" failures
} -returnCodes error -result {2 lines 'failures = N'}

test count-garbled {a result line that is not a count fails} -body {
    lmap line {{failures = 3x} {failures = -1} {failures = 1.5} {failures =} {failures=3} {failures = 03}
            { failures = 3}} {
        list [catch {logic_bench::count [replaced [case icarus.log] "failures = 3" $line] failures} message] \
            $message
    }
} -result [lmap line {{failures = 3x} {failures = -1} {failures = 1.5} {failures =} {failures=3}
        {failures = 03} { failures = 3}} {list 1 "garbled result line: $line"}]

test count-name {a longer name is not the result} -body {
    logic_bench::count "failures_seen = 4\nfailures = 1\n" failures
} -result 1

# the simulators' own end lines

test finished-known {each simulator's $finish line} -body {
    logic_bench::finished [case icarus.log] icarus
    logic_bench::finished [case verilator.log] verilator
} -result {}

test finished-stopped {a log without $finish fails} -body {
    logic_bench::finished [replaced [case icarus.log] {$finish called} {$fatal called}] icarus
} -returnCodes error -result {icarus stopped before the bench's $finish}

test finished-swapped {one simulator's end line does not pass for the other} -body {
    list [catch {logic_bench::finished [case verilator.log] icarus}] \
        [catch {logic_bench::finished [case icarus.log] verilator}]
} -result {1 1}

# sums

test failures-sum {failures of both simulators add, in either order} -body {
    set icarus [case icarus.log]
    set verilator [case verilator.log]
    list [logic_bench::failures $icarus $verilator] \
        [logic_bench::failures [replaced $icarus "failures = 3" "failures = 1"] \
            [replaced $verilator "failures = 1" "failures = 3"]] \
        [logic_bench::failures [replaced $icarus "failures = 3" "failures = 0"] $verilator] \
        [logic_bench::failures $icarus [replaced $verilator "failures = 1" "failures = 0"]]
} -result {4 4 1 3}

test failures-missing {a missing or stopped simulator fails the sum} -body {
    set icarus [case icarus.log]
    set verilator [case verilator.log]
    list [catch {logic_bench::failures $icarus ""}] [catch {logic_bench::failures "" $verilator}] \
        [catch {logic_bench::failures $icarus [replaced $verilator "Verilog \$finish" "Verilog \$stop"]}]
} -result {1 1 1}

test unknown-sum {unknown outputs of the RTL and the gates add, in either order} -body {
    set two [case reset.log]
    set five [replaced $two "unknown_outputs = 2" "unknown_outputs = 5"]
    set none [replaced $two "unknown_outputs = 2" "unknown_outputs = 0"]
    list [logic_bench::unknown_outputs $two $five] [logic_bench::unknown_outputs $five $two] \
        [logic_bench::unknown_outputs $none $five] [logic_bench::unknown_outputs $two $none]
} -result {7 7 5 2}

test unknown-missing {a reset log without its line fails} -body {
    logic_bench::unknown_outputs [case reset.log] [replaced [case reset.log] "unknown_outputs = 2\n" ""]
} -returnCodes error -result {no line 'unknown_outputs = N'}

# gate compile messages

test gates-accepted {the cell models' ifnone lines alone, with status 0 or 1} -body {
    logic_bench::gate_compile 0 ""
    logic_bench::gate_compile 0 [case gates_compile.log]
    logic_bench::gate_compile 1 [case gates_compile.log]
} -result {}

test gates-rejected {any other message or status fails} -body {
    set ifnone [case gates_compile.log]
    list [catch {logic_bench::gate_compile 1 ""}] \
        [catch {logic_bench::gate_compile 2 $ifnone}] \
        [catch {logic_bench::gate_compile 1 "${ifnone}build/hazwake_seq.v:12: syntax error\n"}] \
        [catch {logic_bench::gate_compile 0 \
            "build/hazwake_seq.v:40: error: Unknown module type: sg13g2_nokit_1\n"}]
} -result {1 1 1 1}

# runs

test run-missing-tool {a simulator that is not there fails} -body {
    logic_bench::must $scratch missing.log nokit-simulator
} -returnCodes error -match glob -result {*nokit-simulator*}

test run-status {a non-zero exit status fails} -body {
    set script [write exit.tcl "puts started\nexit 3\n"]
    logic_bench::must $scratch exit.log [info nameofexecutable] $script
} -returnCodes error -match glob -result {*exit status 3*}

test run-killed {a simulator killed by a signal fails} -body {
    logic_bench::must $scratch killed.log sh -c {kill -9 $$}
} -returnCodes error -match glob -result {sh killed by SIGKILL*}

test bench-no-kit {the bench prints no figure and exits non-zero without the cell models} -body {
    set saved [array get env]
    set env(PDK_ROOT) [file join $scratch nokit]
    set env(SIGNOFF_DIR) [file join $scratch nokit_run]
    set code [catch {exec [info nameofexecutable] [file join $root tb logic_bench.tcl] \
        > [file join $scratch nokit.out] 2> [file join $scratch nokit.err]}]
    foreach name {PDK_ROOT SIGNOFF_DIR} {
        unset env($name)
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        }
    }
    list $code [logic_bench::read_file [file join $scratch nokit.out]] \
        [string match "*nokit*sg13g2_udp.v*" [logic_bench::read_file [file join $scratch nokit.err]]]
} -result {1 {} 1}

# The model bench on the sequencer as it is, and on changed copies. The
# release time is counted from EN rising by hand: two edges through the
# reset synchroniser and 72 of the count, so 73.25 us with EN 750 ns after an
# edge, 73.01 us with EN 10 ns before one and 73.99 us 10 ns after, and 16
# of the count in the capless frames, so 17.25 us. The VIN peaks are the
# model's limits plus its 20 uA of bias, and the settled outputs its load
# line at 1 mA and 20 mA with the divider. Thirteen frames of twelve checks.
test bench-known {known figures and no failed check} -body {
    set log [icarus hazwake_logic_tb [file join $root rtl hazwake_seq.sv]]
    list [logic_bench::count $log failures] [failed_checks $log] \
        [regexp -all -inline -line {^frame (?:normal|en_10ns_\w+|capless_normal|capless_load_20ma): rel at [0-9.]+ us} $log] \
        [regexp -all -inline -line {^frame (?:normal|pgood_drop): VIN current peak [0-9.]+ mA$} $log] \
        [regexp -all -inline -line {^frame (?:normal|load_20ma): VOUT settled at [0-9.]+ V$} $log] \
        [regexp -inline -line {^checks made: [0-9]+$} $log]
} -result [list 0 {} \
    [list {frame normal: rel at 73.250 us} {frame en_10ns_before_edge: rel at 73.010 us} \
        {frame en_10ns_after_edge: rel at 73.990 us} {frame capless_normal: rel at 17.250 us} \
        {frame capless_load_20ma: rel at 17.250 us}] \
    [list {frame normal: VIN current peak 35.420 mA} {frame pgood_drop: VIN current peak 51.020 mA}] \
    [list {frame normal: VOUT settled at 1.2010 V} {frame load_20ma: VOUT settled at 1.1982 V}] \
    [list {checks made: 156}]]

test bench-release-without-pgood {a release on the count alone is caught where VIN comes late} -body {
    set log [icarus hazwake_logic_tb [mutant release_on_count \
        "else if (count_done && pgood_stable) rel <= 1'b1;" "else if (count_done) rel <= 1'b1;"]]
    list [logic_bench::count $log failures] [failed_checks $log]
} -result {2 {{vin_late: rel after two clocks of pgood} {capless_vin_late: rel after two clocks of pgood}}}

test bench-late-count {a count of 80 puts READY past 80 us} -body {
    set log [icarus hazwake_logic_tb [mutant count_80 "RELEASE_COUNT = 72" "RELEASE_COUNT = 80"]]
    list [logic_bench::count $log failures] [failed_checks $log]
} -result [list 6 [lmap frame {normal en_low_600ns en_low_5us pgood_drop
        en_10ns_before_edge en_10ns_after_edge} {
    set check "$frame: READY within 80 us of EN rising"
}]]

test bench-capless-ignored {a sequencer that ignores the strap is caught in the capless frames} -body {
    set log [icarus hazwake_logic_tb [mutant capless_ignored \
        "if (!reset_sync\[1\]) capless_mode <= capless;" "if (!reset_sync\[1\]) capless_mode <= 1'b0;"]]
    list [logic_bench::count $log failures] [failed_checks $log]
} -result [list 3 [lmap frame {capless_normal capless_en_low_5us capless_pgood_drop} {
    set check "$frame: READY within 25 us of EN rising"
}]]

test bench-release-kept {a release kept through EN low is caught in every frame} -body {
    set log [icarus hazwake_logic_tb [mutant release_kept \
        "if (!reset_n) rel <= 1'b0;" "if (!reset_n) rel <= rel === 1'b1;"]]
    list [logic_bench::count $log failures] [failed_checks $log]
} -result [list 13 [lmap frame {normal en_low_600ns en_low_5us vin_late load_20ma pgood_drop
        en_10ns_before_edge en_10ns_after_edge capless_normal capless_en_low_5us capless_vin_late
        capless_load_20ma capless_pgood_drop} {
    set check "$frame: rel and READY low one clock after EN falling"
}]]

test reset-unknown {a release that resets to x is counted after reset} -body {
    set log [icarus hazwake_reset_tb [mutant release_unknown \
        "if (!reset_n) rel <= 1'b0;" "if (!reset_n) rel <= 1'bx;"]]
    expr {[logic_bench::count $log unknown_outputs] > 100}
} -result 1

test reset-known {the sequencer as it is has no unknown output} -body {
    logic_bench::count [icarus hazwake_reset_tb [file join $root rtl hazwake_seq.sv]] unknown_outputs
} -result 0

file delete -force $scratch
cleanupTests
