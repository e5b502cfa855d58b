# Input-referred noise of the front end at the trimmed code, an estimate from .noise
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

lassign [trim::bench_files noise] header netlist dir
set prefix [trim::resonator_prefix $header $netlist]

if {[catch {trim::code $prefix [file join $dir trim] "v(n2p,n2n)"} code]} {
    puts stderr "noise: $code"
    exit 1
}

# The loop shapes what enters at the sum_amp and the quantizer, so node 2 is taken as
# the output and the input is referred to vsigp alone, which sees the whole differential
# gain. KLU gives wrong .noise results, so this deck goes back to the sparse solver.
set lines [list $prefix ".options sparse" ".control"]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend lines "alterparam bit$bit=[expr {($code >> $bit) & 1}]"
}
lappend lines "reset" \
    "noise v(n2p,n2n) vsigp lin 41 79e6 81e6" \
    "setplot noise2" \
    "echo \"input_noise_vrms = \$&inoise_total\"" \
    "rusage all" "quit" ".endc" ".end"

set deck [file join $dir noise.sp]
set log [file join $dir noise.log]
if {[catch {trim::run_deck $deck [join $lines \n] $log} text]} {
    puts stderr "noise: $text"
    exit 1
}
if {![regexp -line {^input_noise_vrms = (\S+)} $text -> vrms] || ![string is double -strict $vrms] || $vrms <= 0} {
    puts stderr "noise: no integrated input noise in $log"
    exit 1
}

# full scale is 0.4 V differential peak
puts "noise_code = $code"
puts [format "input_noise_uvrms = %.3f" [expr {$vrms * 1e6}]]
puts [format "thermal_snr_full_scale_db = %.2f" [expr {20 * log10(0.4 / sqrt(2) / $vrms)}]]
