# Whole modulator on transistors with one input tone, for the modulator and spectrum benches

source [file join [file dirname [info script]] model_run.tcl]
source [file join [file dirname [info script]] characterize.tcl]

namespace eval modulator {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 3.125e-9
    variable first_edge 1.0e-9
    variable full_scale 0.4
    variable release_cycle 32
    variable register_delay 100e-12
    variable register_edge 50e-12
}

proc modulator::require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc modulator::fail {message} {
    variable script
    puts stderr "$script: $message"
    exit 1
}

# The corner's files and figures from signoff, as a dict; a bench script stops without them
proc modulator::corner {name} {
    variable script $name
    set corner [dict create]
    if {[catch {
        foreach {key env_name} {folder SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST vdd SIGNOFF_VDD ibias SIGNOFF_IBIAS} {
            dict set corner $key [modulator::require_env $env_name]
        }
    } message]} {
        modulator::fail $message
    }
    return $corner
}

# Parameters of this corner and the bank code that the model's calibration finds with no
# input, from reset to done as the logic runs it
proc modulator::model_code {folder header netlist vdd ibias} {
    if {[catch {
        set params [characterize::run $folder $header $netlist $vdd $ibias]
        set image [model::compile [file join $folder calibration] calibration_tb 1]
        set code [dict get [model::calibrate $image $params] final_code]
    } message]} {
        model::write_cpu_log $folder icarus.log
        modulator::fail "calibration on the model failed: $message"
    }
    puts "model_code = $code"
    return [list $params $code]
}

# Tone bit of the calibration logic at a table phase: the sign of sin(2 pi (m + 0.5) / 64),
# 1 for the negative half
proc modulator::tone_bit {phase} {
    return [expr {($phase % 64) >= 32}]
}

# Levels of the logic's outputs for cycles 0 to release + 1, as a dict of lists. The tone
# phases step by 15 and 17 each cycle while tone_en is high and return to 0 the cycle after
# it falls; tone_en and mute fall at the edge that starts the release cycle.
proc modulator::release_levels {release} {
    set levels [dict create tone0 {} tone1 {} tone_en {} mute {}]
    for {set cycle 0} {$cycle <= $release + 1} {incr cycle} {
        if {$cycle <= $release} {
            dict lappend levels tone0 [modulator::tone_bit [expr {15 * $cycle}]]
            dict lappend levels tone1 [modulator::tone_bit [expr {17 * $cycle}]]
        } else {
            dict lappend levels tone0 0
            dict lappend levels tone1 0
        }
        set on [expr {$cycle < $release}]
        dict lappend levels tone_en $on
        dict lappend levels mute $on
    }
    return $levels
}

# PWL of a register output that takes bits(n) at the rising edge that starts cycle n,
# a clock-to-output delay after it, and holds the last bit. A start level other than
# bits(0) holds only for the operating point and moves to bits(0) at once.
proc modulator::register_pwl {bits high {start {}}} {
    variable period
    variable first_edge
    variable register_delay
    variable register_edge
    set level [lindex $bits 0]
    set points [list 0 [expr {$level * $high}]]
    if {$start ne {} && $start != $level} {
        set points [list 0 [expr {$start * $high}] [format %.6e $register_delay] [expr {$start * $high}] \
            [format %.6e [expr {$register_delay + $register_edge}]] [expr {$level * $high}]]
    }
    for {set cycle 1} {$cycle < [llength $bits]} {incr cycle} {
        set bit [lindex $bits $cycle]
        if {$bit != $level} {
            set start [expr {$first_edge + $cycle * $period + $register_delay}]
            lappend points [format %.6e $start] [expr {$level * $high}] \
                [format %.6e [expr {$start + $register_edge}]] [expr {$bit * $high}]
            set level $bit
        }
    }
    return "pwl([join $points])"
}

# Writes and runs the deck; returns the mean supply current over the record
proc modulator::run {folder header netlist vdd ibias code level_dbfs frequency settle record} {
    variable root
    variable period
    variable first_edge
    variable full_scale
    variable release_cycle
    set amplitude [expr {$full_scale * pow(10, $level_dbfs / 20.0)}]
    set stop [expr {$first_edge + ($settle + $record + 1.2) * $period}]
    set from [expr {$first_edge + $settle * $period}]
    set to [expr {$first_edge + ($settle + $record) * $period}]

    set deck [file join $folder modulator.sp]
    set handle [open $deck w]
    puts $handle "DIBRA modulator with a [format %.1f $level_dbfs] dBFS [format %.4f [expr {$frequency / 1e6}]] MHz tone, code $code
.include $header
.include $netlist
.include [file join $root circuits resonator.sp]
.include [file join $root circuits dibra.sp]
* The operating point of the whole modulator does not converge at ss_cold with
* reltol=1e-4, so this deck goes back to ngspice's default of 1e-3. The trapezoidal rule
* ran the transient in 600 to 680 s at every corner against 820 to 900 s for gear, which
* CI's CPU budget needs.
.options num_threads=1 method=trap reltol=1e-3
.param vdd=$vdd ibias=$ibias

* supply and the bench's V/R current
vsupply vdd 0 {vdd}
ibench vdd ibias {ibias}

* 50 ohm per side signal source
vsigp sigp 0 sin(0 [expr {$amplitude / 2}] $frequency 0 0 30)
vsign sign 0 sin(0 [expr {-$amplitude / 2}] $frequency 0 0 30)
rsigp sigp vinp 50
rsign sign vinn 50

* 320 MHz clock through 50 ohm with 50 ps edges
vclock clock_source 0 pulse(0 {vdd} $first_edge 50p 50p [expr {$period / 2 - 50e-12}] $period)
rclock clock_source clk 50

* holding-register drive of the code and the calibration outputs
"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? "{vdd}" : "0"}]
        puts $handle "vcode$bit code${bit}_drive 0 $level\nrcode$bit code${bit}_drive code$bit 500"
    }
    puts $handle "\n* mute and tones on from reset, released at cycle $release_cycle as the calibration logic does it"
    puts $handle "* The operating point at ss_cold fails with mute high, so mute starts low and rises 0.1 ns in,"
    puts $handle "* long before the first clock edge."
    dict for {name bits} [modulator::release_levels $release_cycle] {
        set start [expr {$name eq "mute" ? 0 : {}}]
        puts $handle "v$name ${name}_drive 0 [modulator::register_pwl $bits $vdd $start]\nr$name ${name}_drive $name 500"
    }
    puts $handle "
xdibra vinp vinn clk ibias code0 code1 code2 code3 code4 tone0 tone1 tone_en mute dout0 dout1 dout2 vdd 0 dibra

* logic inputs on dout
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f

.save v(dout0) v(dout1) v(dout2) i(vsupply)
* a .tran card beside a control block would run the transient twice in batch mode
* A 100 ps step ceiling took 55% of the time of 20 ps at tt with the same tone amplitude
* (1.5443), although 40 of the 256 recorded codes differ as the loop's path diverges.
.control
tran 100p $stop 0 100p
meas tran supply_current avg i(vsupply) from=$from to=$to
echo \"supply_current = \$&supply_current\"
wrdata [file join $folder dout.txt] v(dout0) v(dout1) v(dout2)
* CPU record for CI
rusage all
.endc
.end"
    close $handle

    set log [file join $folder modulator.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^supply_current\s*=\s*(\S+)} $text -> current] || ![string is double -strict $current]} {
        error "no supply current in $log"
    }
    return $current
}
