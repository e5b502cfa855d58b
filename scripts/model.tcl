# Model bench: characterize, calibrate three times with the logic, then the SNDR sweep
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_run.tcl]
source [file join $root scripts characterize.tcl]

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

foreach {key name} {folder SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST vdd SIGNOFF_VDD ibias SIGNOFF_IBIAS} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    set $key $env($name)
}
file mkdir $folder

set figures [dict create]
if {[catch {
    set params [characterize::run $folder $header $netlist $vdd $ibias]
    dict set figures notch_before_pct [model::notch_pct $params 16]

    # calibration with the logic: no input, a station at 85 MHz, a tone inside the channel
    set image [model::compile [file join $folder calibration] calibration_tb 1]
    set level [expr {$model::full_scale * pow(10.0, -20 / 20.0)}]
    set cases [list quiet 0.0 80e6 station $level 85e6 in_channel $level 80.37e6]
    set notches {}
    set settles {}
    foreach {name amplitude frequency} $cases {
        set result [model::calibrate $image $params $amplitude $frequency]
        set code [dict get $result final_code]
        dict set figures final_code_$name $code
        lappend notches [model::notch_pct $params $code]
        lappend settles [dict get $result settle_us]
        if {$name eq "quiet"} {
            set calibrated $code
            dict set figures mean_code_after_done [dict get $result mean_code_after_done]
        }
    }
    dict set figures notch_after_pct [model::worst $notches]
    dict set figures settle_us [tcl::mathfunc::max {*}$settles]

    # the whole top level's pole at the quiet run's code against the code table's, in bank
    # steps there, with the clock held and the DAC held at code +1 as the table's deck holds it
    set table [dict create]
    foreach code [list [expr {$calibrated - 1}] $calibrated [expr {$calibrated + 1}]] {
        if {$code >= 0 && $code < 32} {
            dict set table $code [list [model::f0 $params $code] {}]
        }
    }
    lassign [trim::top_level_pole $header $netlist [file join $folder top_level] $calibrated] top_f0
    dict set figures table_pole_mhz [expr {[model::f0 $params $calibrated] / 1e6}]
    dict set figures top_pole_mhz [expr {$top_f0 / 1e6}]
    dict set figures top_pole_error_steps [trim::pole_error_steps $table $calibrated $top_f0]

    # SNDR sweep at the quiet run's code, a coherent tone at bin 2053 of 8192
    set image [model::compile [file join $folder record] record_tb]
    set points 8192
    set tone_bin 2053
    set frequency [expr {$tone_bin / double($points) / $model::period}]
    set peak {}
    foreach level_dbfs {-12 -8 -4 0} {
        set amplitude [expr {$model::full_scale * pow(10.0, $level_dbfs / 20.0)}]
        lassign [model::record $image $params [file join $folder record] $calibrated $amplitude \
            $frequency 512 $points] path
        if {[catch {exec python3 [file join $root scripts sndr.py] $path --codes --settle 0 \
                --points $points --tone-bin $tone_bin 2>@1} output]} {
            error "SNDR at $level_dbfs dBFS: $output"
        }
        set sndr [model::figure $output in_band_sndr_db]
        dict set figures sndr_db_at_[string map {- m} $level_dbfs]_dbfs $sndr
        if {$peak eq {} || $sndr > $peak} {
            set peak $sndr
        }
    }
    dict set figures peak_sndr_db $peak
} message]} {
    model::write_cpu_log $folder icarus.log
    fail $message
}

model::write_cpu_log $folder icarus.log
dict for {name value} $figures {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.4f" $name $value]
    }
}
