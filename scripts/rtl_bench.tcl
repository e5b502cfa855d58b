# Self-checking bench of the calibration logic around the model, on synthetic resonators
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_run.tcl]

proc fail {message} {
    puts stderr "rtl_bench: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build rtl_bench]
}
file mkdir $work

# Q of the tt bank scan, carried along with the pole so that codes far above 80 MHz ring
set scan_q {-31.2 -36.6 -43.2 -52.2 -65.3 -85.2 -117.2 -182.9 -329.2 -3911.5 446.8 215.4 143.2
    108.9 89.6 76.5 67.4 60.2 54.9 50.6 47.2 44.2 41.8 39.7 38.1 36.5 35.1 33.9 32.8 31.8 30.9 30.1}
set scan_right 14

# Resonator with its pole at 80 MHz on code right, which may lie between two codes, and a 1.7%
# step a code
proc synthetic {path right} {
    global scan_q scan_right
    set banks {}
    for {set code 0} {$code < 32} {incr code} {
        set f0 [expr {80e6 * pow(1.017, $right - $code)}]
        set index [expr {min(31, max(0, $code - round($right) + $scan_right))}]
        lappend banks [list $f0 [lindex $scan_q $index]]
    }
    model::write_design_params $path synthetic $banks "synthetic resonator with its pole at 80 MHz on code $right"
}

set failures 0
set checks 0
if {[catch {
    set image [model::compile $work rtl_bench 1]
    # 13.5 puts 80 MHz midway between codes 13 and 14, where either passes; at 13.2, 13.8 and
    # 25.75 only the nearest code passes
    foreach right {0 13 31 13.5 13.2 13.8 25.75} {
        set params [synthetic [file join $work params_right_$right.txt] $right]
        set output [model::simulate $image $params [list +right=$right] "rtl_bench at code $right"]
        puts $output
        set pattern {^rtl_bench summary: (\d+) failures of (\d+) checks$}
        set matches [regexp -all -inline -line $pattern $output]
        if {[llength $matches] != 3} {
            error "no single summary line for the resonator at code $right"
        }
        lassign $matches -> failed made
        if {$made == 0} {
            error "the resonator at code $right made no checks"
        }
        incr failures $failed
        incr checks $made
    }
} message]} {
    model::write_cpu_log $work icarus.log
    fail $message
}

model::write_cpu_log $work icarus.log
puts "failures = $failures"
puts "checks = $checks"
