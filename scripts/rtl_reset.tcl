# Reset test of the calibration logic in Icarus: unknown output bits after reset
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "rtl_reset: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build rtl_reset]
}
file mkdir $work
set image [file join $work rtl_reset.vvp]

set sources [list [file join $root tests rtl_reset_tb.sv] [file join $root rtl calibration.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
    fail "iverilog failed: $output"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "vvp failed: $output"
}
puts $output

set pattern {^rtl_reset summary: (\d+) unknown of (\d+) output bits over (\d+) cycles$}
set matches [regexp -all -inline -line $pattern $output]
if {[llength $matches] != 4} {
    fail "no single summary line in the testbench's output"
}
lassign $matches -> unknown bits cycles
if {$bits != 12 || $cycles == 0} {
    fail "the summary covers $bits output bits over $cycles cycles, not the 12 bits of the block"
}
puts "unknown_outputs = $unknown"
