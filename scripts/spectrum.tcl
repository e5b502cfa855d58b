# Long spectrum of the whole modulator on transistors: 2048 cycles after 64, tone at bin 513 (80.156 MHz)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modulator_deck.tcl]

set corner [modulator::corner spectrum.tcl]
dict with corner {}
if {[catch {modulator::require_env SPECTRUM_LEVEL_DBFS} level_dbfs] || ![string is double -strict $level_dbfs]} {
    modulator::fail "SPECTRUM_LEVEL_DBFS is not a number: $level_dbfs"
}

set settle 64
set points 2048
set tone_bin 513
set frequency [expr {$tone_bin / ($points * $modulator::period)}]

lassign [modulator::model_code $folder $header $netlist $vdd $ibias] params code
puts "level_dbfs = $level_dbfs"

# the model's spectrum at the same code and stimulus, set beside the transistors'
if {[catch {
    set image [model::compile [file join $folder record] record_tb]
    set amplitude [expr {$modulator::full_scale * pow(10, $level_dbfs / 20.0)}]
    lassign [model::record $image $params [file join $folder record] $code $amplitude $frequency \
        $settle $points 32] model_codes
    set model_result [exec python3 [file join $root scripts sndr.py] $model_codes --codes --settle 0 \
        --points $points --tone-bin $tone_bin 2>@1]
} message]} {
    model::write_cpu_log $folder icarus.log
    modulator::fail "spectrum on the model failed: $message"
}
model::write_cpu_log $folder icarus.log
foreach line [split $model_result \n] {
    puts "model_$line"
}

if {[catch {modulator::run $folder $header $netlist $vdd $ibias $code $level_dbfs $frequency $settle $points} current]} {
    modulator::fail $current
}
puts [format "power_mw = %.4f" [expr {-$current * $vdd * 1e3}]]

if {[catch {exec python3 [file join $root scripts sndr.py] [file join $folder dout.txt] \
        --period $modulator::period --first-edge $modulator::first_edge --settle $settle \
        --points $points --tone-bin $tone_bin --vdd $vdd 2>@1} result]} {
    modulator::fail "spectrum measurement failed: $result"
}
puts $result
