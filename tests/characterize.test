# Tests of the characterization's parsing and arithmetic
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts characterize.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set folder [makeDirectory characterize_cases]

# figures

test figures-known {figures are read by name, whatever else the log holds} -body {
    set log "Doing analysis\ngm_in_re = 1.042E-04\nnoise line\ngm_in_im = -3.1e-07\n"
    characterize::figures $log {gm_in_re gm_in_im}
} -result {gm_in_re 1.042E-04 gm_in_im -3.1e-07}

test figures-missing {a figure that the log lacks is an error} -body {
    characterize::figures "gm_in_re = 1e-4\n" {gm_in_re gm_in_im}
} -returnCodes error -result {characterize: no gm_in_im in the log}

test figures-garbled {a figure that is not a number is an error} -body {
    characterize::figures "gm_in_re = 1e-4x\n" {gm_in_re}
} -returnCodes error -match glob -result {*gm_in_re is not a number*}

test figures-nan {a figure that is not a number in ngspice's sense is an error} -body {
    characterize::figures "sum1_re = nan\n" {sum1_re}
} -returnCodes error -match glob -result {*sum1_re is not a number*}

# columns

test columns-known {wrdata columns are read by position under the given names} -body {
    set path [write_file $folder/known.txt "v-sweep gate current\n-0.5 -0.49 -5e-5\n0 0 0\n0.5 0.49 5e-5\n"]
    set columns [characterize::read_columns $path {sweep gate current}]
    list [dict get $columns gate] [dict get $columns current]
} -result {{-0.49 0 0.49} {-5e-5 0 5e-5}}

test columns-ragged {a short row is an error} -body {
    set path [write_file $folder/ragged.txt "v-sweep gate current\n-0.5 -0.49 -5e-5\n0 0\n0.5 0.49 5e-5\n"]
    characterize::read_columns $path {sweep gate current}
} -returnCodes error -match glob -result {*ragged row*}

test columns-garbled {a non-numeric entry is an error} -body {
    set path [write_file $folder/garbled.txt "v-sweep gate current\n-0.5 -0.49 -5e-5\n0 nan? 0\n0.5 0.49 5e-5\n"]
    characterize::read_columns $path {sweep gate current}
} -returnCodes error -match glob -result {*non-numeric*}

test columns-empty {a file with a header alone is an error} -body {
    set path [write_file $folder/empty.txt "v-sweep gate current\n"]
    characterize::read_columns $path {sweep gate current}
} -returnCodes error -match glob -result {*too few rows*}

test columns-missing {a missing file is an error} -body {
    characterize::read_columns $folder/absent.txt {sweep gate current}
} -returnCodes error -match glob -result {*cannot read*}

# nodesets

test nodesets-known {node voltages become nodesets, device-internal nodes and branches do not} -body {
    characterize::nodesets "b0 = 0.0000000000e+00\nxres.n1p = 6.0e-01\nn.xbias.xmn0.nsg13_lv_nmos#gp = 0.1\nvdd#branch = -1e-3\n"
} -result {{.nodeset v(b0)=0.0000000000e+00} {.nodeset v(xres.n1p)=6.0e-01}}

test nodesets-empty {an operating point without node voltages is an error} -body {
    characterize::nodesets "Error: no such vector\n"
} -returnCodes error -match glob -result {*no node voltages*}

# complex figures

test signed-negative {the magnitude takes the sign of the real part} -body {
    characterize::signed -3.0 4.0
} -result -5.0

test signed-positive {a positive real part gives a positive figure} -body {
    characterize::signed 3.0 -4.0
} -result 5.0

test single-pole-known {gain and pole come back from one sample of k / (1 + j f / fp)} -body {
    # k = -1.25, fp = 500 MHz at 80 MHz: H = k (1 - j x) / (1 + x^2) with x = 0.16
    set x 0.16
    set real [expr {-1.25 / (1 + $x * $x)}]
    set imaginary [expr {1.25 * $x / (1 + $x * $x)}]
    lassign [characterize::single_pole 80e6 $real $imaginary] gain pole
    list [near $gain -1.25 1e-9] [near $pole 500e6 1.0]
} -result {1 1}

test single-pole-lead {a sample that leads has no pole} -body {
    characterize::single_pole 80e6 -1.0 -0.1
} -returnCodes error -match glob -result {*no lag*}

# waveforms

test value-at-known {values are interpolated linearly between samples} -body {
    near [characterize::value_at {0 1e-9 2e-9} {0.0 1.0 3.0} 1.5e-9] 2.0 1e-12
} -result 1

test value-at-outside {a time outside the record is an error} -body {
    characterize::value_at {0 1e-9 2e-9} {0.0 1.0 3.0} 2.5e-9
} -returnCodes error -match glob -result {*outside the record*}

test crossing-rise {a rising crossing after the start time is interpolated} -body {
    # 0, 1, 2, 1, 0, 1, 2 V at 1 ns steps: 1.5 V rises at 1.5 ns and again at 5.5 ns
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9}
    set values {0 1 2 1 0 1 2}
    list [near [characterize::crossing $times $values 1.5 rise 0] 1.5e-9 1e-18] \
        [near [characterize::crossing $times $values 1.5 rise 2e-9] 5.5e-9 1e-18]
} -result {1 1}

test crossing-fall {a falling crossing is not taken for a rising one} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    near [characterize::crossing $times {0 1 2 1 0} 0.5 fall 0] 3.5e-9 1e-18
} -result 1

test crossing-none {a level never crossed is an error} -body {
    characterize::crossing {0 1e-9 2e-9} {0 1 2} 3.0 rise 0
} -returnCodes error -match glob -result {*no rise through 3.0*}

# DAC and loop delay

test units-known {units are half the change from the base cycle, bit 1 against bit 0} -body {
    # the base has every bit at 1; each main unit sinks 15 uA from node 1 while its bit is 1,
    # each direct cell lowers (sp - sn) by 14 mV, each tone cell raises it by 34 mV
    set settled [dict create \
        base_tones {current 45e-6 summing 0.0} \
        tone0 {current 45e-6 summing 0.068} \
        tone1 {current 45e-6 summing 0.070} \
        base {current -45e-6 summing -0.042} \
        direct0 {current -15e-6 summing -0.014} \
        direct1 {current -15e-6 summing -0.014} \
        direct2 {current -15e-6 summing -0.012}]
    lassign [characterize::unit_values $settled] units direct tones
    set result {}
    foreach value [concat $units $direct $tones] expected {-15e-6 -15e-6 -15e-6 -0.014 -0.014 -0.015 0.034 0.035} {
        lappend result [near $value $expected 1e-12]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test loop-delay-known {the delay runs from half a period after ck rises to the step's midpoint} -body {
    # ck rises through 0.6 V at 1.1 ns, so the falling edge is due at 2.6625 ns; the current
    # falls from +45 uA to -45 uA between 2.8 and 3.0 ns, its midpoint at 2.9 ns
    set times {0 1.0e-9 1.2e-9 2.8e-9 3.0e-9 4.0e-9}
    set ck {0.0 0.0 1.2 1.2 1.2 1.2}
    set current {45e-6 45e-6 45e-6 45e-6 -45e-6 -45e-6}
    near [characterize::loop_delay $times $ck $current 1.2 3.125e-9 0.5e-9 45e-6 -45e-6] 0.2375e-9 1e-15
} -result 1

test loop-delay-rising-step {a rising step is timed the same way} -body {
    set times {0 1.0e-9 1.2e-9 2.8e-9 3.0e-9 4.0e-9}
    set ck {0.0 0.0 1.2 1.2 1.2 1.2}
    set current {-45e-6 -45e-6 -45e-6 -45e-6 45e-6 45e-6}
    near [characterize::loop_delay $times $ck $current 1.2 3.125e-9 0.5e-9 -45e-6 45e-6] 0.2375e-9 1e-15
} -result 1

test loop-delay-flat {a DAC current that does not step is an error} -body {
    characterize::loop_delay {0 1e-9 2e-9} {0 1.2 1.2} {1e-6 1e-6 1e-6} 1.2 3.125e-9 0 1e-6 1e-6
} -returnCodes error -match glob -result {*does not step*}

# comparator search

# the log of a search for thresholds 0.0123, -0.004 and -0.151 about nominals 0, 0 and -0.15
proc search_log {thresholds nominal span steps} {
    set low {}
    set high {}
    foreach n $nominal {
        lappend low [expr {$n - $span}]
        lappend high [expr {$n + $span}]
    }
    set lines {}
    for {set step 0} {$step < $steps} {incr step} {
        set line "search $step"
        for {set k 0} {$k < [llength $nominal]} {incr k} {
            set middle [expr {([lindex $low $k] + [lindex $high $k]) / 2.0}]
            set decision [expr {$middle > [lindex $thresholds $k] ? 0.68 : -0.68}]
            append line " $middle $decision"
            if {$decision > 0} {
                lset high $k $middle
            } else {
                lset low $k $middle
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

test thresholds-known {the search log gives each threshold within its last step} -body {
    set log [search_log {0.0123 -0.004 -0.151} {0 0 -0.15} 0.05 9]
    set result {}
    foreach value [characterize::thresholds $log 3 0.05 9 {0 0 -0.15}] expected {0.0123 -0.004 -0.151} {
        lappend result [near $value $expected [expr {0.1 / 512}]]
    }
    set result
} -result {1 1 1}

test thresholds-outside {a threshold beyond the search span is an error, not the span's edge} -body {
    set log [search_log {0.0123 0.07 -0.151} {0 0 -0.15} 0.05 9]
    characterize::thresholds $log 3 0.05 9 {0 0 -0.15}
} -returnCodes error -match glob -result {*comparator 1 flips outside*}

test thresholds-short {a log with a step missing is an error} -body {
    set log [search_log {0.0123 -0.004 -0.151} {0 0 -0.15} 0.05 8]
    characterize::thresholds $log 3 0.05 9 {0 0 -0.15}
} -returnCodes error -match glob -result {*8 search steps*}

test thresholds-garbled {a garbled search line is an error} -body {
    set log [string map {" -0.68" " low"} [search_log {0.0123 -0.004 -0.151} {0 0 -0.15} 0.05 9]]
    characterize::thresholds $log 3 0.05 9 {0 0 -0.15}
} -returnCodes error -match glob -result {*garbled search line*}

test thresholds-stray {a level outside the bracket of the decisions before it is an error} -body {
    set log [search_log {0.0123 -0.004 -0.151} {0 0 -0.15} 0.05 9]
    characterize::thresholds $log 3 0.05 9 {0 0.01 -0.15}
} -returnCodes error -match glob -result {*comparator 1 tried*}

# the written file

proc sample_parts {codes} {
    set figures [dict create gm_in_re 1.04e-4 gm_in_im 2e-6 gm_open_85 1.0e-4 gm_muted_85 1.0e-6 \
        ota1_re 3.47e-4 ota1_im -1e-5 ota2_re -3.47e-4 ota2_im 1e-5 \
        sum1_re -0.25 sum1_im 0.04 sum2_re -1.25 sum2_im 0.2 \
        yout_muted_re 1.5e-6 yout_muted_im 4e-6 yout_open_re 1e-6 yout_open_im 3e-6 \
        cell_to_im -5e-6 cell_away_im -1e-6]
    set columns [dict create sweep {-0.5 0 0.5} gate {-0.49 0 0.49} gm_in_current {-5e-5 0 5e-5} \
        ota1_current {-1.6e-4 0 1.6e-4} ota2_current {1.6e-4 0 -1.6e-4}]
    set poles {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend poles [list [expr {104e6 - 1.4e6 * $code}] [expr {$code < 9 ? -30.0 : 40.0}]]
    }
    set clocked [dict create thresholds {-0.151 0.0 0.151} units {-15e-6 -15e-6 -15e-6} \
        direct {-0.014 -0.014 -0.014} tones {-0.034 -0.034} delay 2.9e-10]
    return [list [list $figures $columns] $poles $clocked]
}

test file-lines {the file holds every entry once, with its values} -body {
    lassign [sample_parts 32] blocks poles clocked
    set text [characterize::format_file tt 0 $blocks $poles $clocked]
    set names {}
    foreach line [split $text \n] {
        if {![string match #* $line]} {
            lappend names [lindex $line 0]
        }
    }
    list [lsearch -all -inline $names code] [lsearch -all -inline $names muted_code] \
        [lsort -unique [lsearch -all -inline -not -regexp $names {^(muted_)?code$}]]
} -result [list [lrepeat 32 code] [lrepeat 5 muted_code] [lsort {corner seed period_s gm_in_s gm_in_transfer mute_rejection_db \
    ota1_gm_s ota2_gm_s ota1_transfer ota2_transfer sum_k1 sum_k2 sum_pole_hz dac_unit_a direct_unit_v \
    tone_unit_v comparator_threshold_v loop_delay_s dac_switch_c_f}]]

test file-values {figures and signs reach the file as measured} -body {
    lassign [sample_parts 32] blocks poles clocked
    set text [characterize::format_file ss_cold 3 $blocks $poles $clocked]
    set entries [dict create]
    foreach line [split $text \n] {
        if {![string match #* $line] && [lindex $line 0] ni {code muted_code}} {
            dict set entries [lindex $line 0] [lrange $line 1 end]
        }
    }
    # sum2 = -1.25 + 0.2j = k / (1 + 0.16j): one pole at 80 MHz / 0.16 = 500 MHz, k = -1.25 (1 + 0.16^2)
    list [dict get $entries corner] [dict get $entries seed] \
        [near [dict get $entries mute_rejection_db] 40.0 1e-3] \
        [near [dict get $entries sum_pole_hz] 500e6 1e3] \
        [near [dict get $entries sum_k2] [expr {-1.25 * (1 + 0.16 * 0.16)}] 1e-5] \
        [expr {[dict get $entries ota2_gm_s] < 0}] \
        [dict get $entries gm_in_transfer] [dict get $entries loop_delay_s] \
        [near [dict get $entries dac_switch_c_f] [expr {4e-6 / (2 * acos(-1) * 80e6)}] 1e-20]
} -result {ss_cold 3 1 1 1 1 {-0.49 -5e-05 0 0 0.49 5e-05} 2.9e-10 1}

# muted poles from the output admittance
# C = 3.47e-4 / (2 pi 80 MHz) = 690.3 fF; 1% more capacitance lowers the pole by sqrt(1.01),
# and 0.5 uS adds 0.5e-6 / 3.47e-4 = 1.441e-3 to 1/Q
test muted-known {a capacitance and a conductance at node 1 move the pole and Q} -body {
    set capacitance [expr {3.47e-4 / (2 * acos(-1) * 80e6)}]
    lassign [characterize::muted_pole {80e6 50} 3.47e-4 -3.47e-4 0.5e-6 [expr {0.01 * $capacitance}]] f0 q
    list [near $f0 [expr {80e6 / sqrt(1.01)}] 1.0] [near $q [expr {1.0 / (0.02 + 0.5e-6 / 3.47e-4)}] 1e-6]
} -result {1 1}

test muted-negative-q {a negative Q takes the added loss the same way} -body {
    lassign [characterize::muted_pole {80e6 -100} 3.47e-4 -3.47e-4 0.5e-6 0.0] f0 q
    list [near $f0 80e6 1e-6] [near $q [expr {1.0 / (-0.01 + 0.5e-6 / 3.47e-4)}] 1e-6]
} -result {1 1}

test muted-muted-file {the file's muted codes follow the admittance change} -body {
    lassign [sample_parts 32] blocks poles clocked
    set text [characterize::format_file tt 0 $blocks $poles $clocked]
    regexp -line {^muted_code 16 (\S+) (\S+)$} $text -> f0 q
    # code 16: 81.6 MHz, Q 40; mute adds 0.5 uS and 1 uS / (2 pi 80 MHz) = 1.989 fF
    list [expr {$f0 < 81.6e6}] [expr {$q < 40.0}]
} -result {1 1}

test file-switch-sign {a cell that takes capacitance away from the side it steers to is an error} -body {
    lassign [sample_parts 32] blocks poles clocked
    lassign $blocks figures columns
    dict set figures cell_to_im -1e-6
    dict set figures cell_away_im -5e-6
    characterize::format_file tt 0 [list $figures $columns] $poles $clocked
} -returnCodes error -match glob -result {*adds no capacitance*}

test file-codes {a bank with a code missing is an error} -body {
    lassign [sample_parts 31] blocks poles clocked
    characterize::format_file tt 0 $blocks $poles $clocked
} -returnCodes error -match glob -result {*31 bank codes*}

test file-muted-zero {a muted transconductance of zero is an error, not an infinite rejection} -body {
    lassign [sample_parts 32] blocks poles clocked
    lassign $blocks figures columns
    dict set figures gm_muted_85 0.0
    characterize::format_file tt 0 [list $figures $columns] $poles $clocked
} -returnCodes error -match glob -result {*no residual*}

cleanupTests
