# Runs of the real-number model in Icarus: compile, calibrate with the logic, record a tone

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 3.125e-9
    variable full_scale 0.4
    variable target 80e6
    # elapsed seconds of every Icarus run since the last reset
    variable icarus_seconds 0.0
}

proc model::sources {} {
    variable root
    set files [lsort [glob -directory [file join $root model] *.sv]]
    # the package first, because every block reads through it
    set package [file join $root model dibra_params.sv]
    return [linsert [lsearch -all -inline -not -exact $files $package] 0 $package]
}

# Parameter file from design values: Gm_in, OTAs, summing gains, DAC and thresholds as in the
# loop design, and a bank of 32 {f0 q} pairs. The transfers are cubics i = gm v (1 - c v^2).
proc model::write_design_params {path corner banks {comment {}}} {
    if {[llength $banks] != 32} {
        error "write_design_params: 32 codes needed, [llength $banks] given"
    }
    set handle [open $path w]
    puts $handle "# Hand-made from the loop's design values, not a simulation"
    if {$comment ne {}} {
        puts $handle "# $comment"
    }
    puts $handle "corner $corner"
    puts $handle "seed 0"
    puts $handle "period_s 3.125e-9"
    set tables {gm_in_s gm_in_transfer 1.043e-4 0.03 ota1_gm_s ota1_transfer 3.5e-4 0.1 ota2_gm_s ota2_transfer -3.5e-4 0.1}
    foreach {name transfer gm bend} $tables {
        puts $handle "$name [format %.6g $gm]"
        set pairs {}
        for {set k -10} {$k <= 10} {incr k} {
            set v [expr {$k * 0.05}]
            lappend pairs [format %.3f $v] [format %.6e [expr {$gm * $v * (1.0 - $bend * $v * $v)}]]
        }
        puts $handle "$transfer $pairs"
    }
    puts $handle "mute_rejection_db 40"
    set code 0
    foreach bank $banks {
        lassign $bank f0 q
        puts $handle "code $code [format %.6e $f0] [format %.6g $q]"
        incr code
    }
    # no mute effect: the muted poles are the plain ones
    foreach code {0 31} {
        lassign [lindex $banks $code] f0 q
        puts $handle "muted_code $code [format %.6e $f0] [format %.6g $q]"
    }
    puts $handle "sum_k1 -0.25"
    puts $handle "sum_k2 -1.25"
    puts $handle "sum_pole_hz 5.5e8"
    puts $handle "dac_unit_a -15e-6 -15e-6 -15e-6"
    puts $handle "direct_unit_v -0.0155 -0.0155 -0.0155"
    # the tone cells pull the summing output the same way as the direct cells
    puts $handle "tone_unit_v -0.0375 -0.0375"
    puts $handle "comparator_threshold_v -0.15 0 0.15"
    puts $handle "loop_delay_s 1.2e-10"
    puts $handle "dac_switch_c_f 0"
    close $handle
    return $path
}

# Compiles a bench top of testbench/ with the model, and the calibration logic if asked
proc model::compile {folder top {with_logic 0}} {
    variable root
    file mkdir $folder
    set image [file join $folder $top.vvp]
    set sources [model::sources]
    lappend sources [file join $root testbench stimulus.sv] [file join $root testbench $top.sv]
    if {$with_logic} {
        lappend sources [file join $root rtl calibration.sv]
    }
    model::icarus [list iverilog -g2012 -s $top -o $image {*}$sources] "iverilog of $top"
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# Runs an Icarus command, adds its elapsed time to the record and returns its output.
# vvp exits with 0 after a $fatal in some versions, so its output is searched as well.
proc model::icarus {command what} {
    variable icarus_seconds
    set start [clock milliseconds]
    set failed [catch {exec {*}$command 2>@1} output]
    set icarus_seconds [expr {$icarus_seconds + ([clock milliseconds] - $start) / 1000.0}]
    if {$failed || [regexp -line {^(FATAL|ERROR|VVP ERROR)} $output]} {
        error "$what failed: $output"
    }
    return $output
}

proc model::simulate {image params arguments what} {
    return [model::icarus [list vvp -n $image +params=$params {*}$arguments] $what]
}

# Figures printed by a bench top as "name = value"
proc model::figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        error "no $name in the output of the model"
    }
    return $value
}

# Calibration from reset to done with an input sine; a dict of the final code, settling and
# the mean output code after done
proc model::calibrate {image params {amplitude 0.0} {frequency 80e6} {phase 0.0}} {
    set output [model::simulate $image $params \
        [list +amplitude=$amplitude +frequency=$frequency +phase=$phase] "calibration"]
    set result [dict create]
    foreach name {final_code done_cycle settle_us mean_code_after_done code_moves_after_done} {
        dict set result $name [model::figure $output $name]
    }
    dict set result steps [regexp -all -inline -line {^code_step = \d+ \d+$} $output]
    return $result
}

# Output codes at a fixed bank code, decisions of edges from to from + points - 1. With release
# above 0, mute and both tones are on from the start until that cycle, as the logic drives them.
proc model::record {image params folder code amplitude frequency from points {release 0}} {
    set path [file join $folder codes_${code}_[format %.0f [expr {$frequency / 1e3}]]k_[format %.4g $amplitude].txt]
    file delete $path
    model::simulate $image $params [list +code=$code +amplitude=$amplitude +frequency=$frequency \
        +from=$from +points=$points +release=$release +out=$path] "record at code $code"
    set handle [open $path r]
    set codes [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $codes] != $points} {
        error "record at code $code holds [llength $codes] codes, expected $points"
    }
    return [list $path $codes]
}

# The transistor bench's tone: mute and tones on until cycle 32, 256 codes from cycle 64
proc model::tone_record {image params folder code level_dbfs frequency} {
    variable full_scale
    set amplitude [expr {$full_scale * pow(10.0, $level_dbfs / 20.0)}]
    return [model::record $image $params $folder $code $amplitude $frequency 64 256 32]
}

# Pole frequency of a bank code in a parameter file
proc model::f0 {params code} {
    set handle [open $params r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\s*code\\s+$code\\s+(\\S+)\\s+\\S+\\s*\$" $text -> f0] || ![string is double -strict $f0]} {
        error "no pole for code $code in $params"
    }
    return $f0
}

proc model::notch_pct {params code} {
    variable target
    return [expr {100.0 * ([model::f0 $params $code] / $target - 1.0)}]
}

# The value of largest magnitude, keeping its sign; the first of equal magnitudes
proc model::worst {values} {
    if {[llength $values] == 0} {
        error "worst of no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# CPU record of the Icarus runs, for the sign-off run's log folder
proc model::write_cpu_log {folder name} {
    variable icarus_seconds
    set handle [open [file join $folder $name] w]
    puts $handle [format "cpu_seconds = %.2f" $icarus_seconds]
    close $handle
}
