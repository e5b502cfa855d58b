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
    puts $handle "sum_k1 -0.25"
    puts $handle "sum_k2 -1.25"
    puts $handle "sum_pole_hz 5.5e8"
    puts $handle "dac_unit_a -15e-6 -15e-6 -15e-6"
    puts $handle "direct_unit_v -0.0155 -0.0155 -0.0155"
    puts $handle "tone_unit_v 0.0375 0.0375"
    puts $handle "comparator_threshold_v -0.15 0 0.15"
    puts $handle "loop_delay_s 1.2e-10"
    close $handle
    return $path
}
