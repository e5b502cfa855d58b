# Resonator AC trim bench
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts characterize.tcl]

lassign [trim::bench_files resonator] header netlist dir
if {![info exists env(SIGNOFF_VDD)]} {
    puts stderr "resonator: SIGNOFF_VDD is not set"
    exit 2
}

# every code in one run, each started from the same operating point
file mkdir [file join $dir codes]
if {[catch {characterize::codes [file join $dir codes] $header $netlist $env(SIGNOFF_VDD)} list]} {
    puts stderr "resonator: $list"
    exit 1
}
set poles [dict create]
set code 0
foreach pole $list {
    dict set poles $code $pole
    incr code
}

puts "code  f0_MHz     Q"
foreach code [lsort -integer [dict keys $poles]] {
    lassign [dict get $poles $code] f0 q
    puts [format "%4d  %8.3f  %7.1f" $code [expr {$f0 / 1e6}] $q]
}

set trim_code [trim::nearest $poles]
set pair [trim::bracket $poles]

# With 80 MHz outside the range no code can be calibrated, so Q at the end code means nothing
if {[llength $pair] == 1} {
    puts stderr [format "resonator: 80 MHz lies outside the bank range (%.3f to %.3f MHz)" \
        [expr {[lindex [dict get $poles 31] 0] / 1e6}] [expr {[lindex [dict get $poles 0] 0] / 1e6}]]
    exit 1
}
set q [trim::bracket_q $poles]
set step [trim::step_pct $poles]

puts [format "q = %.2f" $q]
puts [format "f0_code13_mhz = %.3f" [expr {[lindex [dict get $poles 13] 0] / 1e6}]]
puts "trim_code = $trim_code"
puts [format "trim_f0_mhz = %.3f" [expr {[lindex [dict get $poles $trim_code] 0] / 1e6}]]
puts [format "trim_q = %.2f" [lindex [dict get $poles $trim_code] 1]]
puts [format "step_pct = %.3f" $step]
puts "spare_codes = [expr {min([lindex $pair 0], 31 - [lindex $pair 1])}]"
puts [format "f0_code0_mhz = %.3f" [expr {[lindex [dict get $poles 0] 0] / 1e6}]]
puts [format "f0_code31_mhz = %.3f" [expr {[lindex [dict get $poles 31] 0] / 1e6}]]
set negative 0
dict for {code pole} $poles {
    if {[lindex $pole 1] < 0} {
        incr negative
    }
}
puts "negative_q_codes = $negative"
