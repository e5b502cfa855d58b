# tcltest: tclsh tests/trim.test
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
set cases [file join $root tests cases]

# Second-order response K/(w0^2 - w^2 + j w w0/Q) on a linear grid
proc response {f0 q gain start stop points} {
    set pi [expr {acos(-1)}]
    set w0 [expr {2.0 * $pi * $f0}]
    set rows {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$start + ($stop - $start) * $i / ($points - 1.0)}]
        set w [expr {2.0 * $pi * $f}]
        set a [expr {$w0 * $w0 - $w * $w}]
        set b [expr {$w * $w0 / $q}]
        set d [expr {$a * $a + $b * $b}]
        lappend rows [list $f [expr {$gain * $a / $d}] [expr {-$gain * $b / $d}]]
    }
    return $rows
}

proc write_rows {path rows} {
    set fh [open $path w]
    foreach row $rows {
        puts $fh [format " %.10e  %.10e %.10e " {*}$row]
    }
    close $fh
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set dir [makeDirectory trim_cases]

# pole extraction
test pole-positive {80 MHz, Q 40 recovered within 2%} -body {
    lassign [trim::pole [response 80e6 40 1e12 30e6 200e6 341]] f0 q
    list [near $f0 80e6 0.02] [near $q 40 0.02]
} -result {1 1}

test pole-negative {a right-half-plane pair reads a negative Q} -body {
    lassign [trim::pole [response 80e6 -40 1e12 30e6 200e6 341]] f0 q
    list [near $f0 80e6 0.02] [near $q -40 0.02]
} -result {1 1}

test pole-factor {Q 80 is not read as 40 or 160} -body {
    lassign [trim::pole [response 80e6 80 1e12 30e6 200e6 341]] f0 q
    near $q 80 0.02
} -result 1

test pole-inverted {an inverted response keeps the sign of Q} -body {
    lassign [trim::pole [response 61.3e6 55 -3e11 30e6 200e6 341]] f0 q
    list [near $f0 61.3e6 0.02] [near $q 55 0.02]
} -result {1 1}

test pole-file {the same through a wrdata file} -body {
    set path [write_rows [file join $dir ac_q40.txt] [response 92e6 40 1e12 30e6 200e6 341]]
    lassign [trim::pole_of_file $path] f0 q
    list [near $f0 92e6 0.02] [near $q 40 0.02]
} -result {1 1}

test pole-outside {no resonance in the sweep is an error} -body {
    trim::pole [response 250e6 40 1e12 30e6 200e6 341]
} -returnCodes error -match glob -result {*no resonance*}

test read-missing {a missing AC file is an error} -body {
    trim::read_ac [file join $dir absent.txt]
} -returnCodes error -match glob -result {*no AC data*}

test read-garbled {a garbled AC file is an error} -body {
    trim::read_ac [file join $cases res_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-columns {a row with two columns is an error} -body {
    trim::read_ac [file join $cases res_two_columns.txt]
} -returnCodes error -match glob -result {*expected frequency*}

test read-empty {an empty AC file is an error} -body {
    trim::read_ac [file join $cases res_empty.txt]
} -returnCodes error -match glob -result {*holds 0 points*}

# code picking
test nearest-rising {unequal distances, lower code nearer} -body {
    trim::nearest [dict create 12 {81.9e6 50} 13 {80.4e6 48} 14 {79.1e6 47}] 80e6
} -result 13

test nearest-falling {unequal distances, higher code nearer} -body {
    trim::nearest [dict create 14 {79.7e6 47} 13 {81.0e6 48} 12 {82.3e6 50}] 80e6
} -result 14

test bracket-pair {the two codes either side of 80 MHz} -body {
    trim::bracket [dict create 12 {82.3e6 50} 13 {80.9e6 48} 14 {79.4e6 31} 15 {78.0e6 45}] 80e6
} -result {13 14}

test bracket-q-low-second {lower Q of the pair when the second is lower} -body {
    trim::bracket_q [dict create 12 {82.3e6 50} 13 {80.9e6 48} 14 {79.4e6 31} 15 {78.0e6 20}] 80e6
} -result 31

test bracket-q-low-first {lower Q of the pair when the first is lower} -body {
    trim::bracket_q [dict create 12 {82.3e6 20} 13 {80.9e6 33} 14 {79.4e6 41} 15 {78.0e6 45}] 80e6
} -result 33

test bracket-q-negative {a negative Q in the pair is the lower} -body {
    trim::bracket_q [dict create 0 {84e6 -12} 1 {81e6 -30} 2 {79e6 60}] 80e6
} -result -30

test bracket-outside {a target beyond the bank returns the end code alone} -body {
    trim::bracket [dict create 0 {78e6 40} 1 {76e6 40} 2 {74e6 40}] 80e6
} -result 0

test step-known {81 and 79 MHz either side of 80 MHz are a 2.5% step} -body {
    format %.4f [trim::step_pct [dict create 12 {83e6 50} 13 {81e6 48} 14 {79e6 47} 15 {77e6 45}] 80e6]
} -result 2.5000

test step-first {of two unequal steps, the one around the target is read} -body {
    format %.4f [trim::step_pct [dict create 3 {84.1e6 40} 4 {80.4e6 38} 5 {76.8e6 36}] 82e6]
} -result 4.4985

test step-second {the same bank with the target in the other bracket} -body {
    format %.4f [trim::step_pct [dict create 3 {84.1e6 40} 4 {80.4e6 38} 5 {76.8e6 36}] 80e6]
} -result 4.5802

test step-outside {a target beyond the bank range has no step} -body {
    trim::step_pct [dict create 0 {78e6 40} 1 {76e6 40} 2 {74e6 40}] 80e6
} -returnCodes error -match glob -result {*no two codes*}

test step-empty {no poles is an error} -body {
    trim::step_pct [dict create] 80e6
} -returnCodes error -match glob -result {*no poles*}

test nearest-empty {no poles is an error} -body {
    trim::nearest [dict create] 80e6
} -returnCodes error -match glob -result {*no poles*}

# deck text
test deck-code13 {code 13 sets bits 0, 2 and 3} -body {
    set text [trim::deck "* prefix" /tmp/run "v(n2p,n2n)"]
    set start [string first "ac_code12.txt" $text]
    set block [string range $text $start [string first "ac_code13.txt" $text]]
    list [regexp {bit0=1} $block] [regexp {bit1=0} $block] [regexp {bit2=1} $block] \
        [regexp {bit3=1} $block] [regexp {bit4=0} $block]
} -result {1 1 1 1 1}

test deck-runs {one AC run a code} -body {
    regexp -all {\nac lin} [trim::deck "* prefix" /tmp/run "v(n2p,n2n)"]
} -result 32

test deck-codes {a code list gives one AC run each} -body {
    set text [trim::deck "* prefix" /tmp/run "v(n2p,n2n)" {0 31}]
    list [regexp -all {\nac lin} $text] [regexp {ac_code31.txt} $text] [regexp {ac_code01.txt} $text]
} -result {2 1 0}

test deck-options {options follow the prefix, before the control block} -body {
    set text [trim::deck "* prefix" /tmp/run "v(n2p,n2n)" {0} "noopiter gminsteps=0"]
    expr {[string first ".options noopiter gminsteps=0" $text] < [string first ".control" $text]}
} -result 1

# log screening
test log-klu-warning {a warned singular matrix passes} -body {
    trim::check_log "OSDI(Warning: singular matrix:  check node n.x#NOI\nNote: Dynamic gmin stepping completed" x.log
} -result {}

test log-singular {a singular matrix without the warning stops the trim} -body {
    trim::check_log "singular matrix:  check nodes a and b\nWarning: singular matrix: check node c" x.log
} -returnCodes error -match glob -result {*singular matrix*}

test log-timestep {timestep too small stops the trim} -body {
    trim::check_log "doAnalyses: TRAN:  Timestep too small" x.log
} -returnCodes error -match glob -result {*Timestep too small*}

# binary search on a made-up bank whose pole falls 1 MHz a code from f_top
proc fake_bank {f_top log code} {
    upvar #0 $log runs
    lappend runs $code
    return [list [expr {$f_top - 1e6 * $code}] 30.0]
}

test search-bracket {the search ends on the two codes either side of 80 MHz} -body {
    set ::runs {}
    set poles [trim::search [list fake_bank 100.5e6 ::runs] {} 80e6]
    list [trim::bracket $poles 80e6] [trim::nearest $poles 80e6] [llength $::runs]
} -result {{20 21} 21 7}

test search-low-end {a target near code 0 is bracketed by codes 0 and 1} -body {
    set ::runs {}
    trim::bracket [trim::search [list fake_bank 80.5e6 ::runs] {} 80e6] 80e6
} -result {0 1}

test search-high-end {a target near code 31 is bracketed by codes 30 and 31} -body {
    set ::runs {}
    trim::bracket [trim::search [list fake_bank 110.5e6 ::runs] {} 80e6] 80e6
} -result {30 31}

test search-outside {a target above code 0 stops after the end codes} -body {
    set ::runs {}
    set poles [trim::search [list fake_bank 79e6 ::runs] {} 80e6]
    list [lsort -integer [dict keys $poles]] [trim::bracket $poles 80e6]
} -result {{0 31} 0}

test search-extra {extra codes are run once, code 0 first} -body {
    set ::runs {}
    trim::search [list fake_bank 100.5e6 ::runs] {13 31} 80e6
    list [lindex $::runs 0] [llength [lsearch -all $::runs 13]] [llength [lsearch -all $::runs 31]]
} -result {0 1 1}

test search-outside-low {a target below code 31 stops after the end codes} -body {
    set ::runs {}
    set poles [trim::search [list fake_bank 100e6 ::runs] {} 60e6]
    list [lsort -integer [dict keys $poles]] [trim::bracket $poles 60e6]
} -result {{0 31} 31}

test search-failed-run {a code whose run fails stops the search} -body {
    trim::search {apply {{code} {if {$code == 15} {error "trim: no resonance inside the sweep"}; list [expr {100e6 - 1e6 * $code}] 30.0}}} {} 80e6
} -returnCodes error -match glob -result {*no resonance*}

# the start of the other codes follows code 0's operating point; trim::probe is stubbed
rename trim::probe trim::probe_real
proc trim::probe {prefix dir probe code options} {
    lappend ::probed [list $code $options]
    set text [expr {$code == 0 ? $::first_log : "Note: Dynamic gmin stepping completed"}]
    return [list [list 80e6 30.0] $text]
}

test measure-fallback {a transient start at code 0 carries over to the next codes} -body {
    set ::probed {}
    set ::first_log "Warning: source stepping failed\nNote: Transient op started"
    trim::measure p d v 0
    trim::measure p d v 7
    set ::probed
} -result {{0 {}} {7 {noopiter gminsteps=0 srcsteps=0}}}

test measure-direct {a direct operating point at code 0 leaves the defaults} -body {
    set ::probed {}
    set ::first_log "Note: Dynamic gmin stepping completed"
    trim::measure p d v 0
    trim::measure p d v 7
    set ::probed
} -result {{0 {}} {7 {}}}

rename trim::probe {}
rename trim::probe_real trim::probe

# the whole top level with its DAC held, from the circuit's own top level
proc top_level_text {} {
    set handle [open [file join $::root circuits dibra.sp] r]
    set text [read $handle]
    close $handle
    return $text
}

test held-top-level-ports {the held copy brings the DAC's six inputs out as ports} -body {
    set body [trim::held_top_level [top_level_text]]
    list [regexp -line {^\.subckt dibra_held .* vdd vss dp0 dp1 dp2 dn0 dn1 dn2$} $body] \
        [regexp -line {^xdac dp0 dp1 dp2 dn0 dn1 dn2 } $body] [regexp {qp0 qp1 qp2 qn0 qn1 qn2} $body] \
        [regexp -line {^\.ends dibra_held$} $body]
} -result {1 1 0 1}

test held-top-level-keeps-blocks {the held copy keeps the comparators and the wire loads} -body {
    set body [trim::held_top_level [top_level_text]]
    list [regexp -all -line {^xcmp[0-2] } $body] [regexp -all -line {^cw_} $body]
} -result [list 3 [regexp -all -line {^cw_} [lindex [regexp -inline {(?s)\.subckt dibra .*?\.ends dibra\M} [top_level_text]] 0]]]

test held-top-level-no-dac {a top level whose DAC is not driven from the comparators fails} -body {
    trim::held_top_level ".subckt dibra a b vdd vss\nxdac x y z vdd vss dac\n.ends dibra\n"
} -returnCodes error -result {trim: the top level has 0 DAC instances driven from the comparators, expected 1}

test held-top-level-none {text without the dibra subcircuit fails} -body {
    trim::held_top_level ".subckt other a b\n.ends other\n"
} -returnCodes error -result {trim: no dibra subcircuit in the top level}

test pole-error-steps {a pole half-way to the next code up reads half a step} -body {
    format %.4f [trim::pole_error_steps [dict create 13 {81.4e6 40} 14 {80.0e6 40} 15 {78.8e6 40}] 14 80.65e6]
} -result 0.5000

test pole-error-steps-end {at the end of the bank the one neighbour sets the step} -body {
    format %.4f [trim::pole_error_steps [dict create 30 {62.0e6 40} 31 {61.0e6 40}] 31 60.75e6]
} -result -0.2500

test pole-error-steps-alone {a code without neighbours in the table fails} -body {
    trim::pole_error_steps [dict create 14 {80.0e6 40}] 14 80.1e6
} -returnCodes error -result {trim: no neighbour of code 14 in the table}

test pole-error-steps-absent {a code missing from the table fails} -body {
    trim::pole_error_steps [dict create 13 {81.4e6 40}] 14 80.1e6
} -returnCodes error -result {trim: no pole for code 14 in the table}

test prefix-wire-loads {the trim deck places the top level's wire loads from circuits/dibra.sp} -body {
    set text [trim::resonator_prefix header.spice netlist.spice]
    list [regexp -line "^\\.include [file join $::root circuits dibra.sp]\$" $text] \
        [regexp -all -line {^xwires n1p n1n n2p n2n sp sn 0 loop_wires$} $text]
} -result {1 1}

test top-level-wire-loads {the top level places the same subcircuit on its loop nodes} -body {
    set text [top_level_text]
    list [regexp -all -line {^xwires n1p n1n n2p n2n sp sn vss loop_wires$} $text] \
        [regexp -all -line {^cw_(n1|n2|s)[pn] } [lindex [regexp -inline {(?s)\.subckt loop_wires .*?\.ends loop_wires} $text] 0]]
} -result {1 6}

removeDirectory trim_cases
cleanupTests
