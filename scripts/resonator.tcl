# Resonator AC trim bench
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

lassign [trim::bench_files resonator] header netlist dir
set prefix [trim::resonator_prefix $header $netlist]

if {[catch {trim::run $prefix $dir "v(n2p,n2n)" 13} poles]} {
    puts stderr "resonator: $poles"
    exit 1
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
