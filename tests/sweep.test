# tcltest: tclsh tests/sweep.test
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts sweep.tcl]
set cases [file join $root tests cases]

test figures-known {every figure of a post log, with its value} -body {
    set figures [sweep::figures [file join $cases sweep_post.log]]
    list [dict get $figures im3_dbc] [dict get $figures im3_noaux_dbc] [dict get $figures gm_in_us]
} -result {-88.51 -76.69 102.2}

test figures-garbled {a value that is not a number fails} -body {
    sweep::figures [file join $cases sweep_garbled.log]
} -returnCodes error -match glob -result {*unexpected line 'im3_noaux_dbc = minus eighty'}

test figures-empty {a log with no figure fails} -body {
    sweep::figures [file join $cases sweep_empty.log]
} -returnCodes error -match glob -result {*holds no figures}

test figures-missing {a missing log fails} -body {
    sweep::figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {no figures in *}

test figure-absent {a figure the run did not print fails} -body {
    sweep::figure [dict create im3_dbc -80] gm_in_us "tt"
} -returnCodes error -result {tt printed no gm_in_us}

test summary-corners {per-corner figures from signoff sim's output} -body {
    set handle [open [file join $cases sweep_summary.txt] r]
    set summary [sweep::summary [read $handle] transconductor]
    close $handle
    list [dict keys $summary] [dict get $summary ss_hot im3_dbc] [dict get $summary tt im3_noaux_dbc]
} -result {{tt ss_hot} -69.5 -77.72}

test summary-garbled {a figure that is not a number fails} -body {
    set handle [open [file join $cases sweep_summary_garbled.txt] r]
    set text [read $handle]
    close $handle
    sweep::summary $text transconductor
} -returnCodes error -match glob -result {*unexpected figure 'im3_dbc=nan-ish'}

test summary-other-bench {lines of another bench are not taken} -body {
    dict size [sweep::summary "comparator tt: decision_ns=0.3" transconductor]
} -result 0

test verdicts-lines {row verdicts with their text, in the order printed} -body {
    set handle [open [file join $cases sweep_summary.txt] r]
    set verdicts [sweep::verdicts [read $handle]]
    close $handle
    list [llength $verdicts] [lindex $verdicts 1]
} -result {2 {input_im3_stretch {met on the schematic} {-69.5 dBc (at most -50) at ss_hot; 2 values from -80.34 to -69.5}}}

test least-either-order {the smallest figure wins in either order} -body {
    set low [list 2 [dict create im3_dbc -90.0]]
    set high [list 1 [dict create im3_dbc -80.0]]
    list [sweep::least [list $low $high] im3_dbc] [sweep::least [list $high $low] im3_dbc]
} -result {{2 -90.0} {2 -90.0}}

test least-empty {no points fails} -body {
    sweep::least {} im3_dbc
} -returnCodes error -result {no points to compare}

test best-worst-either-order {the candidate with the greatest least figure wins in either order} -body {
    set steady [list 2.5 {4.0 1.9 6.7}]
    set peaky [list 5.0 {14.4 -0.9 10.0}]
    list [sweep::best_worst [dict create {*}$steady {*}$peaky]] [sweep::best_worst [dict create {*}$peaky {*}$steady]]
} -result {{2.5 1.9} {2.5 1.9}}

test best-worst-empty {no candidates fails} -body {
    sweep::best_worst {}
} -returnCodes error -result {no candidates to compare}

test best-worst-no-figures {a candidate without figures fails} -body {
    sweep::best_worst [dict create 1.0 {}]
} -returnCodes error -result {candidate 1.0 has no figures}

test table-shape {a row of the wrong width fails} -body {
    sweep::table {a b} {{1 2} {3}}
} -returnCodes error -match glob -result {*has 1 cells for 2 columns}

test table-text {header, rule and rows} -body {
    sweep::table {a b} {{1 2}}
} -result "| a | b |\n|---|---|\n| 1 | 2 |"

test finish-writes {a record is written and a run without a result fails the sweep} -body {
    set path [file join $root build tests finish.md]
    file mkdir [file dirname $path]
    set script "source [file join $root scripts sweep.tcl]; sweep::finish $path {{# Title} {} row} demo 2 {runs without a result}"
    set status [catch {exec tclsh << $script} output]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    list $status [string match "demo: wrote $path, 2 runs without a result*" $output] $text
} -result {1 1 {# Title

row}}

cleanupTests
