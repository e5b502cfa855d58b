# Pole and signed Q of every bank code, for make scan
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

lassign [trim::bench_files code_scan scan] header netlist dir
set prefix [trim::resonator_prefix $header $netlist]

# code 0 first, so that its operating point decides how the others start
set negative {}
puts "| Code | f0 (MHz) | Q |"
puts "|---|---|---|"
for {set code 0} {$code < $trim::codes} {incr code} {
    if {[catch {trim::measure $prefix $dir "v(n2p,n2n)" $code} pole]} {
        puts stderr "code_scan: code $code: $pole"
        exit 1
    }
    lassign $pole f0 q
    puts [format "| %d | %.3f | %.1f |" $code [expr {$f0 / 1e6}] $q]
    if {$q < 0} {
        lappend negative $code
    }
}
puts "negative_q_codes = [llength $negative]"
puts "negative Q at codes: [join $negative {, }]"
