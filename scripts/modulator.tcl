# Whole-modulator bench on transistors at the code that the model's calibration finds, with a
# -6 dBFS 80 MHz tone, and the same tone through the model
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modulator_deck.tcl]

set corner [modulator::corner modulator.tcl]
dict with corner {}

set settle 64
set record 256
set level_dbfs -6.0
set frequency 80e6

lassign [modulator::model_code $folder $header $netlist $vdd $ibias] params code

# the same tone through the model at that code
if {[catch {
    set image [model::compile [file join $folder record] record_tb]
    lassign [model::tone_record $image $params [file join $folder record] $code $level_dbfs $frequency] model_codes
    set model_tone [exec python3 [file join $root scripts tone.py] $model_codes --codes \
        --record $record --frequency $frequency --level-dbfs $level_dbfs 2>@1]
    set model_error [model::figure $model_tone stf_error_db]
} message]} {
    model::write_cpu_log $folder icarus.log
    modulator::fail "tone on the model failed: $message"
}
model::write_cpu_log $folder icarus.log

# transistors
if {[catch {modulator::run $folder $header $netlist $vdd $ibias $code $level_dbfs $frequency $settle $record} current]} {
    modulator::fail $current
}
puts [format "power_mw = %.4f" [expr {-$current * $vdd * 1e3}]]

if {[catch {exec python3 [file join $root scripts tone.py] [file join $folder dout.txt] \
        --period $modulator::period --first-edge $modulator::first_edge --settle $settle --record $record \
        --level-dbfs $level_dbfs --vdd $vdd 2>@1} result]} {
    modulator::fail "tone measurement failed: $result"
}
puts $result

# both against the same ideal STF, so their difference is the model's error
set transistor_error [model::figure $result stf_error_db]
puts [format "model_stf_error_db = %.4f" $model_error]
puts [format "model_error_db = %.4f" [expr {$model_error - $transistor_error}]]
