# AC trim of the resonator bank

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval trim {
    variable codes 32
    variable target 80e6
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# wrdata columns: frequency, real, imaginary
proc trim::read_ac {path} {
    if {[catch {wrdata::read_rows $path {frequency real imaginary} 3 "AC data"} rows]} {
        error "trim: $rows"
    }
    return $rows
}

# Pole frequency and signed Q of a second-order response K/(w0^2 - w^2 + j w w0/Q).
# The real part of 1/H is linear in w^2 and its imaginary part linear in w, so both
# interpolate exactly between two samples either side of w0. Q takes the sign of the
# phase slope through w0: a right-half-plane pair turns the phase upward and reads negative.
proc trim::pole {rows} {
    set best {}
    set previous {}
    foreach row $rows {
        lassign $row f re im
        set mag2 [expr {$re * $re + $im * $im}]
        if {$mag2 == 0.0} {
            error "trim: zero response at $f Hz"
        }
        set w [expr {2.0 * acos(-1) * $f}]
        set current [list $w [expr {$re / $mag2}] [expr {-$im / $mag2}]]
        if {$previous ne {}} {
            lassign $previous wa ra ia
            lassign $current wb rb ib
            if {$wb <= $wa} {
                error "trim: frequencies do not rise at $f Hz"
            }
            if {($ra <= 0.0 && $rb > 0.0) || ($ra >= 0.0 && $rb < 0.0)} {
                set x [expr {$ra / ($ra - $rb)}]
                set w0sq [expr {$wa * $wa + $x * ($wb * $wb - $wa * $wa)}]
                set w0 [expr {sqrt($w0sq)}]
                set imag0 [expr {$ia + ($w0 - $wa) / ($wb - $wa) * ($ib - $ia)}]
                set gain [expr {-($wb * $wb - $wa * $wa) / ($rb - $ra)}]
                if {$imag0 == 0.0} {
                    error "trim: undamped pole at [expr {$w0 / 2.0 / acos(-1)}] Hz"
                }
                set q [expr {$w0sq / ($gain * $imag0)}]
                set peak [expr {1.0 / abs($imag0)}]
                if {$best eq {} || $peak > [lindex $best 2]} {
                    set best [list [expr {$w0 / 2.0 / acos(-1)}] $q $peak]
                }
            }
        }
        set previous $current
    }
    if {$best eq {}} {
        error "trim: no resonance inside the sweep"
    }
    return [lrange $best 0 1]
}

proc trim::pole_of_file {path} {
    return [trim::pole [trim::read_ac $path]]
}

# Code whose pole lies nearest the target; poles is a dict code -> {f0 q}
proc trim::nearest {poles {target {}}} {
    if {$target eq {}} {
        set target $trim::target
    }
    if {[dict size $poles] == 0} {
        error "trim: no poles to pick from"
    }
    set best {}
    dict for {code pole} $poles {
        set distance [expr {abs([lindex $pole 0] - $target)}]
        if {$best eq {} || $distance < [lindex $best 1]} {
            set best [list $code $distance]
        }
    }
    return [lindex $best 0]
}

# Two neighbouring codes whose poles lie either side of the target. A code at the
# end of the bank stands alone when the target is outside the range.
proc trim::bracket {poles {target {}}} {
    if {$target eq {}} {
        set target $trim::target
    }
    set codes [lsort -integer [dict keys $poles]]
    if {[llength $codes] == 0} {
        error "trim: no poles to pick from"
    }
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        set fa [lindex [dict get $poles $a] 0]
        set fb [lindex [dict get $poles $b] 0]
        if {($fa - $target) * ($fb - $target) <= 0.0} {
            return [list $a $b]
        }
    }
    return [list [trim::nearest $poles $target]]
}

# Lower Q of the bracketing codes, where the calibration can end
proc trim::bracket_q {poles {target {}}} {
    set q {}
    foreach code [trim::bracket $poles $target] {
        set qc [lindex [dict get $poles $code] 1]
        if {$q eq {} || $qc < $q} {
            set q $qc
        }
    }
    return $q
}

# Frequency step in percent between the two codes that bracket the target, which
# is the step the calibration has to choose within. A target outside the bank
# range has no such step and is an error.
proc trim::step_pct {poles {target {}}} {
    set pair [trim::bracket $poles $target]
    if {[llength $pair] != 2} {
        error "trim: no two codes bracket the target"
    }
    lassign $pair a b
    set fa [lindex [dict get $poles $a] 0]
    set fb [lindex [dict get $poles $b] 0]
    return [expr {200.0 * abs($fa - $fb) / ($fa + $fb)}]
}

# The deck prefix must include the models and circuits, drive the bank from
# .param bit0 .. bit4 (0 or 1), and carry a small AC source. probe names the
# response, for example v(n2p,n2n). options go on an .options line after the prefix.
proc trim::deck {prefix dir probe {codes {}} {options {}} {start 30e6} {stop 200e6} {points 341}} {
    if {$codes eq {}} {
        for {set code 0} {$code < $trim::codes} {incr code} { lappend codes $code }
    }
    set lines [list $prefix]
    if {$options ne {}} {
        lappend lines ".options $options"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames=0"
    foreach code $codes {
        for {set i 0} {$i < 5} {incr i} {
            lappend lines "alterparam bit$i=[expr {($code >> $i) & 1}]"
        }
        lappend lines "reset"
        lappend lines "ac lin $points $start $stop"
        lappend lines [format "wrdata %s %s" [file join $dir [format "ac_code%02d.txt" $code]] $probe]
        lappend lines "destroy all"
    }
    lappend lines "rusage all" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Problems that stop the trim, read from an ngspice log
proc trim::check_log {text log} {
    if {[regexp -line {^.*(Error|error:|Timestep too small).*$} $text line]} {
        error "trim: ngspice reported '$line' in $log"
    }

    # KLU warns of a singular matrix on the first Newton step and the gmin stepping then
    # converges, so only a singular matrix that is not such a warning stops the trim.
    set singular [regexp -all {singular matrix} $text]
    set warned [regexp -all {Warning: singular matrix} $text]
    if {$singular > $warned} {
        error "trim: ngspice reported a singular matrix in $log"
    }
}

proc trim::run_deck {path text log} {
    set fh [open $path w]
    puts $fh $text
    close $fh
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "trim: ngspice failed on $path: $message"
    }
    set fh [open $log r]
    set result [read $fh]
    close $fh
    trim::check_log $result $log
    return $result
}

# Pole of one code, from its own ngspice run
proc trim::probe {prefix dir probe code options} {
    set name [format "code%02d" $code]
    set data [file join $dir ac_$name.txt]
    file delete $data
    set text [trim::run_deck [file join $dir $name.sp] \
        [trim::deck $prefix $dir $probe $code $options] [file join $dir $name.log]]
    return [list [trim::pole_of_file $data] $text]
}

# Where code 0's operating point needed ngspice's transient fallback (ss_cold), the
# other codes start with it directly, because the failing gmin and source stepping cost
# twice the fallback itself.
proc trim::measure {prefix dir probe code} {
    variable start_options
    if {$code == 0} {
        set start_options {}
    }
    lassign [trim::probe $prefix $dir $probe $code $start_options] pole text
    if {$code == 0 && [string match "*Transient op started*" $text]} {
        set start_options "noopiter gminsteps=0 srcsteps=0"
    }
    return $pole
}

# The pole falls as the code rises, so after the two end codes a binary search finds
# the two codes that bracket the target in five more runs. Codes in extra are run as
# well. measure is a command that takes a code and returns its pole {f0 q}; the result
# is a dict code -> {f0 q} of the codes run, code 0 first.
proc trim::search {measure {extra {}} {target {}}} {
    if {$target eq {}} {
        set target $trim::target
    }
    set last [expr {$trim::codes - 1}]
    set poles [dict create]
    foreach code [concat 0 $last $extra] {
        if {![dict exists $poles $code]} {
            dict set poles $code [{*}$measure $code]
        }
    }

    set low 0
    set high $last
    if {[lindex [dict get $poles $low] 0] < $target || [lindex [dict get $poles $high] 0] >= $target} {
        return $poles
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {![dict exists $poles $middle]} {
            dict set poles $middle [{*}$measure $middle]
        }
        if {[lindex [dict get $poles $middle] 0] >= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $poles
}

proc trim::run {prefix dir probe {extra {}}} {
    file mkdir $dir
    return [trim::search [list trim::measure $prefix $dir $probe] $extra]
}

# Runs the trim and returns the code whose pole is nearest 80 MHz
proc trim::code {prefix dir probe} {
    return [trim::nearest [trim::run $prefix $dir $probe]]
}

# Header and netlist of a command bench, and the run folder below SIGNOFF_DIR; a bench
# without them stops with exit code 2
proc trim::bench_files {bench {below {}}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            puts stderr "$bench: $name is not set"
            exit 2
        }
    }
    set dir [file join $::env(SIGNOFF_DIR) {*}$below]
    file mkdir $dir
    return [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $dir]
}

# Bank code from .param bit0 .. bit4 at the rails through the holding register's 500 ohm,
# onto the nodes named by pin with the bit appended
proc trim::code_sources {pin} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vb$bit b${bit}s 0 {bit$bit*vdd}"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "rb$bit b${bit}s $pin$bit 500"
    }
    return "[join $lines \n]\n"
}

# The DAC's six inputs held at code +1, at CML levels through the flip-flops' 5.4 kohm
proc trim::dac_hold {} {
    return {vhigh high 0 {vdd}
vlow low 0 {vdd-0.69}
rdp0 high dp0 5.4k
rdn0 low dn0 5.4k
rdp1 high dp1 5.4k
rdn1 low dn1 5.4k
rdp2 low dp2 5.4k
rdn2 high dn2 5.4k
}
}

# Resonator deck for the trim, with every block that hangs on the two nodes: the
# transconductor, the sum_amp and the DAC, all biased from the bias block, and the
# top level's wire loads on node 1, node 2 and the summing node, placed from the
# loop_wires subcircuit of circuits/dibra.sp. The loads of these blocks moved the pole
# by 8% against estimates, so the trim is never taken on the resonator alone, and
# without the wire loads its poles stood 1.5 to 1.8% above the top level's. The DAC is
# held at code +1 through the flip-flops' 5.4 kohm load at CML levels, because
# comparators with the clock held sit balanced in the operating point and leave one
# DAC cell half on.
proc trim::resonator_prefix {header netlist} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist \
            @RESONATOR@ [file join $trim::root circuits resonator.sp] \
            @TOP@ [file join $trim::root circuits dibra.sp] @CODE@ [trim::code_sources b] \
            @HOLD@ [trim::dac_hold]] {resonator trim
.include @HEADER@
.include @NETLIST@
.include @RESONATOR@
.include @TOP@
.options num_threads=1

.param bit0=0 bit1=1 bit2=1 bit3=1 bit4=0

* supply and bias
vdd vdd 0 {vdd}
ibench vdd ibias {ibias}
xbias ibias b_gm b_aux b_ota1 b_ota2 b_sum b_ref b_dac b_cmp0 b_cmp1 b_cmp2 vdd 0 bias

* test signal through the input transconductor, 50 ohm a side, mute low
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5
rsigp sigp vinp 50
rsign sign vinn 50
xgm vinp vinn n1p n1n vdd 0 b_gm b_aux 0 transconductor

* bank code at the rails
@CODE@
xres n1p n1n n2p n2n b0 b1 b2 b3 b4 vdd 0 b_ota1 b_ota2 resonator
xsum n1p n1n n2p n2n sp sn vdd 0 b_sum sum_amp

* DAC held at code +1
@HOLD@vck ck 0 0
vckb ckb 0 {vdd}
vtone0 tone0 0 0
vtone1 tone1 0 0
vtone_en tone_en 0 0
xdac dp0 dp1 dp2 dn0 dn1 dn2 tone0 tone1 tone_en ck ckb n1p n1n sp sn vdd 0 b_dac dac

* three comparator inputs on the sum_amp outputs
csp sp 0 45f
csn sn 0 45f

* the top level's wire loads
xwires n1p n1n n2p n2n sp sn 0 loop_wires
}]
}

# Code nearest 80 MHz for a bench that has the header and netlist of its corner.
# The trim runs in its own folder under dir; vdd and ibias come from the header.
proc trim::nearest_code {dir header netlist {vdd {}} {ibias {}}} {
    set poles [trim::run [trim::resonator_prefix $header $netlist] [file join $dir trim] "v(n2p,n2n)"]
    return [trim::nearest $poles]
}

# The dibra subcircuit of circuits/dibra.sp as dibra_held, with the DAC's six inputs taken
# off the comparators and brought out as ports dp0 dp1 dp2 dn0 dn1 dn2, so that a deck can
# hold the DAC as the trim deck does. Every other block and wire load stays as drawn.
proc trim::held_top_level {text} {
    if {![regexp {(?n)^\.subckt dibra (.*)$} $text -> ports]
        || ![regexp {(?s)(\.subckt dibra .*?\.ends dibra)} $text -> body]} {
        error "trim: no dibra subcircuit in the top level"
    }
    set inputs {qp0 qp1 qp2 qn0 qn1 qn2}
    set held {dp0 dp1 dp2 dn0 dn1 dn2}
    set count [regsub -all -line "^xdac [join $inputs] " $body "xdac [join $held] " body]
    if {$count != 1} {
        error "trim: the top level has $count DAC instances driven from the comparators, expected 1"
    }
    set body [string map [list ".subckt dibra $ports" ".subckt dibra_held $ports [join $held]" \
        ".ends dibra" ".ends dibra_held"] $body]
    return $body
}

# Whole top level for the pole at one code: every block and wire load of circuits/dibra.sp,
# the clock held low at the pin so that ck is low and ckb high, mute and tones low, and the
# DAC's inputs held at code +1 as in the trim deck. The bank code comes from .param bit0
# .. bit4 through the holding register's 500 ohm.
proc trim::top_level_prefix {header netlist} {
    set top [file join $trim::root circuits dibra.sp]
    if {[catch {open $top r} handle]} {
        error "trim: cannot read $top"
    }
    set text [read $handle]
    close $handle
    return [string map [list @HEADER@ $header @NETLIST@ $netlist \
            @RESONATOR@ [file join $trim::root circuits resonator.sp] @TOP@ $top \
            @HELD@ [trim::held_top_level $text] @CODE@ [trim::code_sources code] \
            @HOLD@ [trim::dac_hold]] {top level with the DAC held
.include @HEADER@
.include @NETLIST@
.include @RESONATOR@
.include @TOP@
.options num_threads=1

@HELD@

.param bit0=0 bit1=1 bit2=1 bit3=1 bit4=0

vdd vdd 0 {vdd}
ibench vdd ibias {ibias}

* test signal, 50 ohm a side
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5
rsigp sigp vinp 50
rsign sign vinn 50

* clock held low through 50 ohm
vclock clock_source 0 0
rclock clock_source clk 50

* bank code, mute and tones from the holding register's 500 ohm
@CODE@vlow_logic low_logic 0 0
rtone0 low_logic tone0 500
rtone1 low_logic tone1 500
rtone_en low_logic tone_en 500
rmute low_logic mute 500

* DAC held at code +1
@HOLD@
xdibra vinp vinn clk ibias code0 code1 code2 code3 code4 tone0 tone1 tone_en mute dout0 dout1 dout2 vdd 0 dp0 dp1 dp2 dn0 dn1 dn2 dibra_held

* logic inputs on dout
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
}]
}

# Pole {f0 q} of node 2 in the whole top level at one code, on the code table's sweep
proc trim::top_level_pole {header netlist dir code} {
    file mkdir $dir
    set data [file join $dir [format ac_code%02d.txt $code]]
    file delete $data
    trim::run_deck [file join $dir top_level.sp] \
        [trim::deck [trim::top_level_prefix $header $netlist] $dir "v(xdibra.n2p,xdibra.n2n)" $code {} 30e6 200e6 171] \
        [file join $dir top_level.log]
    return [trim::pole_of_file $data]
}

# Distance of a pole f from the table's pole at code, in bank steps there: the mean of the
# steps to the neighbouring codes in the table, a dict code -> {f0 q}
proc trim::pole_error_steps {poles code f} {
    if {![dict exists $poles $code]} {
        error "trim: no pole for code $code in the table"
    }
    set center [lindex [dict get $poles $code] 0]
    set steps {}
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {[dict exists $poles $neighbour]} {
            lappend steps [expr {abs([lindex [dict get $poles $neighbour] 0] - $center)}]
        }
    }
    if {[llength $steps] == 0} {
        error "trim: no neighbour of code $code in the table"
    }
    set step [expr {[tcl::mathop::+ {*}$steps] / double([llength $steps])}]
    if {$step == 0.0} {
        error "trim: the bank does not step at code $code"
    }
    return [expr {($f - $center) / $step}]
}
