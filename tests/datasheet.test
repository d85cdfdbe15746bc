package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts datasheet_table.tcl]
set cases tests/cases/datasheet

test rows-order {included rows first, then the configuration's own} -body {
    lmap row [datasheet::rows $cases/demo.toml] {dict get $row name}
} -result {wake_up phase_margin model_agreement psrr}

test rows-corners {a list of corners is read as a list} -body {
    dict get [lindex [datasheet::rows $cases/demo.toml] 2] corners
} -result tt

test csv-quoted {a quoted field keeps its commas} -body {
    datasheet::csv_fields {phase_margin,"tt, iload=0",73.5,deg,schematic}
} -result {phase_margin {tt, iload=0} 73.5 deg schematic}

test table-known {ranges per corner, limits and sources} -body {
    split [datasheet::table [list $cases/demo.toml] $cases/results] \n
} -result {{| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |} |---|---|---|---|---|---|---| {| wake_up | wake.t_wake_us | at most 80 us | 36.78 | 35.87 | 42.21 | schematic, extracted pass array |} {| phase_margin | loop.pm_deg | at least 45 deg | 55.25 to 73.5 | 59.3 |  | schematic, extracted pass array |} {| model_agreement | model.wake_error_pct | 0 to 10 % | 1.223 |  |  | model against schematic |} {| psrr | psrr.psrr_db | at least 40 (stretch) | 58.7 |  |  | schematic, extracted pass array |}}

test cell-orders {the range is the same in both orders of unequal values} -body {
    list [datasheet::cell {55.25 73.5}] [datasheet::cell {73.5 55.25}]
} -result {{55.25 to 73.5} {55.25 to 73.5}}

test values-garbled {a value that is not a number fails} -body {
    datasheet::values $cases/results/demo/spec/garbled.csv
} -returnCodes error -match glob -result {*not a number in: wake_up,tt,thirty,us,schematic}

test values-missing {a run without values fails} -body {
    datasheet::table [list $cases/demo.toml] $cases/none
} -returnCodes error -match glob -result {no file *values.csv}

test table-pending {a row without values is written as none only when it is pending} -body {
    set lines [split [datasheet::table [list $cases/demo.toml] $cases/results_nopsrr $cases/pending_psrr] \n]
    lindex $lines end
} -result {| psrr | psrr.psrr_db | at least 40 (stretch) | none | none | none | no value, pending |}

test table-not-pending {a row without values that the pending list does not hold fails} -body {
    datasheet::table [list $cases/demo.toml] $cases/results_nopsrr $cases/pending_other
} -returnCodes error -result {no value of row psrr in demo}

test table-no-pending {without a pending list a row without values fails} -body {
    datasheet::table [list $cases/demo.toml] $cases/results_nopsrr
} -returnCodes error -result {no value of row psrr in demo}

test pending-missing {a pending list that is not there fails} -body {
    datasheet::pending_rows $cases/no_such_pending
} -returnCodes error -match glob -result {*no_such_pending*}

test replace-markers {the table goes between the markers, the rest stays} -body {
    set text "head\n$datasheet::begin\nold\n$datasheet::end\ntail\n"
    datasheet::replace $text "| a |" "the run"
} -result "head\n$datasheet::begin\nValues from the run.\n\n| a |\n\n$datasheet::end\ntail\n"

test replace-no-markers {a datasheet without markers fails} -body {
    datasheet::replace "head\ntail\n" "| a |" "the run"
} -returnCodes error -result {the datasheet has no table markers}

cleanupTests
