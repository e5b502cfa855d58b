# tcltest: tclsh tests/spectrum_record.test
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts spectrum_record.tcl]
set cases [file join $root tests cases]
file mkdir [file join $root build tests]
set table [file join $root build tests spectrum_table.md]

# the recorded row's fields after the date, and whether the script exited 0
proc record {args} {
    global script table
    file delete $table
    set ok [expr {![catch {exec tclsh $script {*}$args}]}]
    set handle [open $table r]
    set text [string trim [read $handle]]
    close $handle
    return [list [lrange [split $text |] 2 end-1] $ok]
}

test ran-columns {a run's figures land in the table's order} -body {
    lassign [record [file join $cases spectrum_ran.txt] tt -6 $table abc1234] fields ok
    list [lmap field $fields {string trim $field}] $ok
} -result {{abc1234 tt -6 14 47.31 58.02 -51.84 -49.2 -6.41 4.0512 ran} 1}

test ran-model-code {the present bench's line, with the model's figures first, records the model's code and the transistors' figures} -body {
    lassign [record [file join $cases spectrum_ran_model.txt] tt -6 $table abc1234] fields ok
    list [lmap field $fields {string trim $field}] $ok
} -result {{abc1234 tt -6 14 48.29 50.37 -52.23 -52.86 -6.15 4.0513 ran} 1}

test failed-run {a run without figures is recorded as failed, with its reason, and fails} -body {
    lassign [record [file join $cases spectrum_failed.txt] ss_hot -2 $table abc1234] fields ok
    list [string trim [lindex $fields 3]] [string match {*failed:*exited with 1*} [lindex $fields end]] $ok
} -result {- 1 0}

test table-middle {a row goes at the end of the runs table, above a later section} -body {
    set handle [open $table w]
    puts $handle "# Runs\n\n| Date | Commit |\n|---|---|\n| old | row |\n\n## Later section\n\ntext"
    close $handle
    exec tclsh $script [file join $cases spectrum_ran_model.txt] tt -6 $table abc1234
    set handle [open $table r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [lindex $lines 4] [string match {| * | abc1234 | tt | -6 | 14 |*} [lindex $lines 5]] [lindex $lines 6] [lindex $lines end]
} -result {{| old | row |} 1 {} text}

test missing-output {a missing output file fails} -body {
    exec tclsh $script [file join $cases no_such.txt] tt -6 $table abc1234
} -returnCodes error -match glob -result {*no_such.txt*}

test usage {too few arguments fail} -body {
    exec tclsh $script tt -6
} -returnCodes error -match glob -result {usage:*}

cleanupTests
