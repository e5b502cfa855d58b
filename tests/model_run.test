# tcltest: tclsh tests/model_run.test
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_run.tcl]
set params [file join $root tests cases params_tt_design.txt]
set dir [makeDirectory model_run_cases]
# without Icarus the record tests are skipped, which the test runner counts as failed
testConstraint icarus [expr {[auto_execok iverilog] ne ""}]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# worst of the notches
test worst-first {the largest magnitude is found when it comes first, with its sign} -body {
    model::worst {-1.31 0.38 0.5}
} -result -1.31

test worst-last {the largest magnitude is found when it comes last} -body {
    model::worst {0.38 0.5 -1.31}
} -result -1.31

test worst-positive {a positive worst keeps its sign} -body {
    list [model::worst {-0.2 1.1}] [model::worst {1.1 -0.2}]
} -result {1.1 1.1}

test worst-empty {no values is an error} -body {
    model::worst {}
} -returnCodes error -result {worst of no values}

# notch against 80 MHz from the parameter file
test notch-above {code 14 of the tt file sits 0.3825% above 80 MHz} -body {
    format %.4f [model::notch_pct $params 14]
} -result 0.3825

test notch-below {code 16 sits 2.925% below, not above} -body {
    format %.3f [model::notch_pct $params 16]
} -result -2.925

test notch-no-code {a code missing from the file is an error} -body {
    set path [write_file $dir/short.txt "code 0 1.0e8 -30\ncode 1 9.9e7 -40\n"]
    model::notch_pct $path 5
} -returnCodes error -match glob -result {no pole for code 5*}

test notch-garbled {a pole that is not a number is an error} -body {
    set path [write_file $dir/garbled.txt "code 5 8.0e7x 50\n"]
    model::notch_pct $path 5
} -returnCodes error -match glob -result {no pole for code 5*}

# figures printed by the bench tops
test figure-read {a figure is read by its whole name} -body {
    list [model::figure "final_code = 14\nsettle_us = 33.6797\n" settle_us] \
         [model::figure "mean_code_after_done = -0.25\n" mean_code_after_done]
} -result {33.6797 -0.25}

test figure-missing {a missing figure is an error} -body {
    model::figure "final_code = 14\n" settle_us
} -returnCodes error -result {no settle_us in the output of the model}

test figure-garbled {a figure that is not a number is an error} -body {
    model::figure "settle_us = nan?\n" settle_us
} -returnCodes error -result {no settle_us in the output of the model}

# Icarus runs
test icarus-fatal {a fatal message fails the run even with a zero exit} -body {
    model::icarus [list echo "FATAL: dibra_params: no loop_delay_s"] "a run"
} -returnCodes error -match glob -result {a run failed: FATAL*}

test icarus-time {each run adds its elapsed time} -body {
    set model::icarus_seconds 0.0
    model::icarus [list sleep 0.2] "a pause"
    expr {$model::icarus_seconds >= 0.19 && $model::icarus_seconds < 2.0}
} -result 1

# parameter writer
test design-params-count {the writer needs 32 codes} -body {
    model::write_design_params $dir/few.txt tt {{8e7 50} {7.9e7 50}}
} -returnCodes error -match glob -result {*32 codes needed, 2 given}

# records of the model at a fixed code
test record-codes {a record holds the asked number of codes, each -3, -1, +1 or +3} -constraints icarus -body {
    set image [model::compile $dir/record record_tb]
    lassign [model::record $image $params $dir/record 14 0.2 80e6 32 64] path codes
    set levels [lsort -unique -integer $codes]
    list [llength $codes] [expr {[llength [lsearch -all -inline -not -regexp $levels {^(-3|-1|1|3)$}]] == 0}]
} -result {64 1}

test tone-record {the transistor bench's tone record is 256 codes} -constraints icarus -body {
    set image [model::compile $dir/record record_tb]
    lassign [model::tone_record $image $params $dir/record 14 -6 80e6] path codes
    llength $codes
} -result 256

test record-missing-params {a missing parameter file fails the record} -constraints icarus -body {
    set image [model::compile $dir/record record_tb]
    model::record $image $dir/none.txt $dir/record 14 0.2 80e6 32 64
} -returnCodes error -match glob -result {record at code 14 failed:*cannot open*}

# the bench scripts on a copy of the project with one file broken
proc broken_copy {name file} {
    global root dir
    set copy [file join $dir $name]
    file delete -force $copy
    file mkdir $copy
    foreach folder {model testbench scripts rtl tests} {
        file copy [file join $root $folder] $copy
    }
    set handle [open [file join $copy $file] a]
    puts $handle "module broken ("
    close $handle
    return $copy
}

proc run_bench {copy script} {
    set failed [catch {exec env SIGNOFF_DIR=[file join $copy out] tclsh [file join $copy scripts $script] 2>@1} output]
    return [list $failed [regexp -line {^\w+ = } $output]]
}

test rtl-bench-compile {rtl_bench fails with no figures when the logic does not compile} -constraints icarus -body {
    run_bench [broken_copy rtl_broken rtl/calibration.sv] rtl_bench.tcl
} -result {1 0}

test model-compile {a model that does not compile fails the compile step} -constraints icarus -setup {
    set kept $model::root
    set model::root [broken_copy model_broken model/sum_amp.sv]
} -body {
    model::compile [file join $dir model_broken out] record_tb
} -cleanup {
    set model::root $kept
} -returnCodes error -match glob -result {iverilog of record_tb failed:*}

test model-bench-no-corner {the model bench fails with no figures without the corner's files} -body {
    set failed [catch {exec env -u SIGNOFF_HEADER SIGNOFF_DIR=[file join $dir model_out] \
        tclsh [file join $root scripts model.tcl] 2>@1} output]
    list $failed [regexp -line {^\w+ = } $output] [string match *SIGNOFF_HEADER* $output]
} -result {1 0 1}

cleanupTests
