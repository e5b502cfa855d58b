# Tests of the CPU record of a sign-off run
package require tcltest
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. scripts cpu_time.tcl]

proc write_log {folder seconds} {
    file mkdir [file dirname $folder]
    set handle [open $folder w]
    puts $handle "Circuit: test\nTotal elapsed time (seconds) = $seconds\n"
    close $handle
}

proc record {top} {
    return [exec tclsh $::script $top]
}

proc row {text bench} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $bench} {
            return [lrange $line 1 end]
        }
    }
    return {}
}

set top [makeDirectory cpu_cases]

test slowest-first {the slowest corner is found when it is listed first} -setup {
    file delete -force $top/a
    write_log $top/a/spec/modulator/ff_cold/modulator.log 900
    write_log $top/a/spec/modulator/tt/trim/trim.log 60
    write_log $top/a/spec/modulator/tt/modulator.log 600
} -body {
    row [record $top/a] modulator
} -result {2 26.00 15.00 ff_cold}

test slowest-last {the slowest corner is found when it is listed last, with its trim added} -setup {
    file delete -force $top/b
    write_log $top/b/spec/modulator/ff_cold/modulator.log 600
    write_log $top/b/spec/modulator/tt/trim/trim.log 360
    write_log $top/b/spec/modulator/tt/modulator.log 600
} -body {
    row [record $top/b] modulator
} -result {2 26.00 16.00 tt}

test total {benches add up to the total} -setup {
    file delete -force $top/c
    write_log $top/c/spec/comparator/tt/run.log 30
    write_log $top/c/spec/stability/tt/run.log 90
} -body {
    row [record $top/c] total
} -result {2.00}

test no-logs {a folder without ngspice logs fails} -setup {
    file delete -force $top/d
    file mkdir $top/d
} -body {
    record $top/d
} -returnCodes error -match glob -result {*no ngspice log*}

test missing {a missing folder fails} -body {
    record $top/none
} -returnCodes error -match glob -result {*no ngspice log*}

cleanupTests
