# Long records of the model at one corner or mismatch sample, written as text into build/records/
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_run.tcl]
source [file join $root scripts characterize.tcl]

namespace eval records {
    variable root $::root

    # linearity sweep, 8192 codes after 512 cycles, tone at bin 2053 (80.195 MHz)
    variable levels {}
    for {set level -60} {$level <= 0} {incr level 2} {
        lappend levels $level
    }
    variable settle 512
    variable points 8192
    variable tone_bin 2053

    # The long records take bin 16425 of 65536 (80.200 MHz). An odd bin is prime to the
    # record length, so every sample lands on its own phase of the tone, and its third
    # harmonic folds to bin 16261 (79.399 MHz), inside the band.
    variable long_points 65536
    variable long_bin 16425
    variable reset_code 16

    # the transistor spectrum's record, 2048 codes with the tone at bin 513 (80.156 MHz)
    variable short_points 2048
    variable short_bin 513
}

# Parsing

# SNDR, SNR without harmonics and third harmonic from the output of scripts/sndr.py
proc records::sndr_figures {output} {
    set result {}
    foreach name {in_band_sndr_db snr_without_harmonics_db harmonic3_dbc} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "sndr.py printed no $name"
        }
        lappend result $value
    }
    return $result
}

# Rows of linearity.txt: level, SNDR, SNR without harmonics, third harmonic
proc records::read_linearity {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4} {
            error "garbled line in $path: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "garbled line in $path: $line"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "no levels in $path"
    }
    return $rows
}

proc records::write_linearity {path rows} {
    set handle [open $path w]
    puts $handle "# level_dbfs sndr_db snr_without_harmonics_db harmonic3_dbc"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Level and SNDR of the best row; the first of equal SNDRs
proc records::peak {rows} {
    set best {}
    foreach row $rows {
        lassign $row level sndr
        if {![string is double -strict $level] || ![string is double -strict $sndr]} {
            error "peak: row '$row' is not a level and an SNDR"
        }
        if {$best eq {} || $sndr > [lindex $best 1]} {
            set best [list $level $sndr]
        }
    }
    if {$best eq {}} {
        error "peak of no levels"
    }
    return $best
}

# Code steps of calibration_tb, "code_step = CYCLE CODE", as cycle-code pairs
proc records::steps {lines} {
    set pairs {}
    foreach line $lines {
        if {![regexp {^code_step = (\d+) (\d+)$} $line -> cycle code] || $code > 31} {
            error "garbled code step '$line'"
        }
        lappend pairs [list $cycle $code]
    }
    if {[llength $pairs] == 0} {
        error "the calibration printed no code steps"
    }
    return $pairs
}

# Records folder of a run folder: tt stays tt, tt_sample_3 becomes tt_sample3
proc records::name {run_folder} {
    set name [file tail [file normalize $run_folder]]
    regsub {_sample_(\d+)$} $name {_sample\1} name
    return $name
}

# CPU seconds of the finished child processes, from /proc
proc records::child_seconds {} {
    set handle [open /proc/self/stat r]
    set text [read $handle]
    close $handle
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    lassign [lrange $fields 13 14] user system
    return [expr {($user + $system) / double([exec getconf CLK_TCK])}]
}

# Running

proc records::sndr {path points tone_bin} {
    variable root
    if {[catch {exec python3 [file join $root scripts sndr.py] $path --codes --settle 0 \
            --points $points --tone-bin $tone_bin 2>@1} output]} {
        error "sndr.py on $path: $output"
    }
    return [records::sndr_figures $output]
}

proc records::amplitude {level_dbfs} {
    return [expr {$model::full_scale * pow(10.0, $level_dbfs / 20.0)}]
}

proc records::frequency {bin points} {
    return [expr {$bin / double($points) / $model::period}]
}

proc records::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc records::run {folder out} {
    variable levels
    variable settle
    variable points
    variable tone_bin
    variable long_points
    variable long_bin
    variable reset_code
    variable short_points
    variable short_bin
    global env

    set figures [dict create]
    set start [clock milliseconds]
    set params [characterize::run $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) $env(SIGNOFF_IBIAS)]
    dict set figures characterize_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    file copy -force $params [file join $out parameters.txt]

    # calibration without input
    set image [model::compile [file join $folder calibration] calibration_tb 1]
    set result [model::calibrate $image $params]
    set code [dict get $result final_code]
    set steps [records::steps [dict get $result steps]]
    set lines [list "# cycle code, cycles counted from the reset release" "# done_cycle [dict get $result done_cycle]"]
    foreach pair $steps {
        lappend lines [join $pair " "]
    }
    records::write_text [file join $out calibration_steps.txt] [join $lines \n]\n
    dict set figures calibrated_code $code
    dict set figures done_cycle [dict get $result done_cycle]
    dict set figures settle_us [dict get $result settle_us]
    dict set figures notch_before_pct [model::notch_pct $params $reset_code]
    dict set figures notch_after_pct [model::notch_pct $params $code]

    # linearity at the calibrated code
    set image [model::compile [file join $folder record] record_tb]
    set frequency [records::frequency $tone_bin $points]
    set rows {}
    foreach level $levels {
        lassign [model::record $image $params [file join $folder record] $code [records::amplitude $level] \
            $frequency $settle $points] path
        lappend rows [list $level {*}[records::sndr $path $points $tone_bin]]
    }
    records::write_linearity [file join $out linearity.txt] $rows
    lassign [records::peak $rows] peak_level peak_sndr
    dict set figures peak_sndr_db $peak_sndr
    dict set figures peak_level_dbfs $peak_level
    set row [lsearch -inline -exact -real -index 0 $rows -6]
    if {$row eq {}} {
        error "no -6 dBFS level in the sweep"
    }
    dict set figures sndr_m6_dbfs_db [lindex $row 1]

    # long spectra at -6 dBFS and at the peak level
    set frequency [records::frequency $long_bin $long_points]
    foreach {name level} [list m6 -6 peak $peak_level] {
        set path [file join $out long_$name.txt]
        if {$name eq "peak" && $level == -6} {
            file copy -force [file join $out long_m6.txt] $path
        } else {
            lassign [model::record $image $params [file join $folder record] $code [records::amplitude $level] \
                $frequency $settle $long_points] codes_path
            file copy -force $codes_path $path
        }
        lassign [records::sndr $path $long_points $long_bin] sndr snr third
        dict set figures long_${name}_sndr_db $sndr
        dict set figures long_${name}_snr_db $snr
        dict set figures long_${name}_h3_dbc $third
    }
    dict set figures long_peak_level_dbfs $peak_level

    # -6 dBFS as the transistor spectrum records it
    lassign [model::record $image $params [file join $folder record] $code [records::amplitude -6] \
        [records::frequency $short_bin $short_points] $settle $short_points] codes_path
    file copy -force $codes_path [file join $out short_m6.txt]
    lassign [records::sndr $codes_path $short_points $short_bin] sndr snr third
    dict set figures short_m6_sndr_db $sndr
    dict set figures short_m6_h3_dbc $third

    dict set figures icarus_seconds $model::icarus_seconds
    dict set figures cpu_seconds [records::child_seconds]
    return $figures
}

proc records::main {} {
    global env root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_IBIAS SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "model_records.tcl: $name is not set"
            exit 1
        }
    }
    set folder $env(SIGNOFF_DIR)
    if {[info exists env(RECORDS_DIR)] && $env(RECORDS_DIR) ne ""} {
        set out $env(RECORDS_DIR)
    } else {
        set out [file join $root build records [records::name $folder]]
    }
    # a stale summary would read as this run's result
    file delete -force $out
    file mkdir $folder $out

    set commit [expr {[info exists env(RECORDS_COMMIT)] ? $env(RECORDS_COMMIT) : ""}]
    if {$commit eq "" && [catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit unknown
    }
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    set failed [catch {records::run $folder $out} figures]
    model::write_cpu_log $folder icarus.log
    if {$failed} {
        records::write_text [file join $out error.txt] "$figures\n"
        puts stderr "model_records.tcl: $figures"
        exit 1
    }

    set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 0}]
    set lines [list "corner = $env(SIGNOFF_CORNER)" "seed = $seed" "commit = $commit" "date = $date" \
        "source = model, parameters characterized from the extracted bank and OTA and the other blocks' schematics"]
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            set line "$name = $value"
        } else {
            set line [format "%s = %.4f" $name $value]
        }
        lappend lines $line
        puts $line
    }
    records::write_text [file join $out summary.txt] [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    records::main
}
