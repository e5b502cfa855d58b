# Whole-modulator bench on transistors: trim the bank at this corner, then a -6 dBFS 80 MHz tone
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts modulator_deck.tcl]

set corner [modulator::corner modulator.tcl]
dict with corner {}

set settle 64
set record 256
set level_dbfs -6.0

set code [modulator::trim_code $folder $header $netlist $vdd $ibias]

if {[catch {modulator::run $folder $header $netlist $vdd $ibias $code $level_dbfs 80e6 $settle $record} current]} {
    modulator::fail $current
}
puts [format "power_mw = %.4f" [expr {-$current * $vdd * 1e3}]]

if {[catch {exec python3 [file join $root scripts tone.py] [file join $folder dout.txt] \
        --period $modulator::period --first-edge $modulator::first_edge --settle $settle --record $record \
        --level-dbfs $level_dbfs --vdd $vdd 2>@1} result]} {
    modulator::fail "tone measurement failed: $result"
}
puts $result
