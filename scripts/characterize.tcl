# Block characterization for the real-number model

source [file join [file dirname [info script]] trim.tcl]

namespace eval characterize {
    variable period 3.125e-9
    variable first_edge 1.0e-9
    variable codes 32
    # codes read with the transconductor muted, as during the calibration
    variable muted_codes {0 8 16 24 31}

    # transfer sweeps, at least 21 points over +-0.5 V
    variable sweep_span 0.5
    variable sweep_step 0.025

    # comparator search about each nominal threshold, 0.8 mV at the end against offsets
    # of several mV
    variable search_span 0.05
    variable search_steps 7

    # cycles of the clocked deck: levels of the three comparators (+1 above the nominal
    # threshold, -1 below), the two tone bits and tone_en; the search follows. The first
    # decision after the operating point is not trusted. tone_en falls before the direct
    # cells and the search, because the tone cells move the summing common mode.
    variable pattern {
        {warm_up    -1 -1 -1  0 0 1}
        {base_tones -1 -1 -1  0 0 1}
        {tone0      -1 -1 -1  1 0 1}
        {tone1      -1 -1 -1  0 1 1}
        {base        1  1  1  0 0 0}
        {direct0    -1  1  1  0 0 0}
        {direct1     1 -1  1  0 0 0}
        {direct2     1  1 -1  0 0 0}
    }

    # With the header's tolerances the clocked deck took 14 Newton iterations a time point
    # at tt over the pattern cycles. These looser ones halve that and move the DAC units
    # by less than 0.1% and the loop delay by less than 1 ps. The trapezoidal rule then took
    # 45 s against 71 s for gear at tt, with the thresholds alike to 0.1 mV, the DAC units
    # 0.7% smaller and the loop delay 9 ps shorter.
    variable clocked_options "reltol=1e-3 abstol=1e-10 vntol=1e-5 method=trap"
    variable clocked_step 100p

    # steps of the DAC current that time the loop delay, one each way
    variable delay_steps {base direct0}
}

# Reading

proc characterize::read_text {path} {
    if {[catch {open $path r} handle]} {
        error "characterize: cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Figures printed as "name = value"; every name asked for must be there and be a number
proc characterize::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "characterize: no $name in the log"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number] || $number != $number} {
            error "characterize: $name is not a number ($value)"
        }
        dict set result $name $value
    }
    return $result
}

# wrdata with one scale and vector names: a header line, then rows of numbers.
# Returns a dict of column name -> list.
proc characterize::read_columns {path names} {
    set lines [split [string trim [characterize::read_text $path]] \n]
    if {[llength $lines] < 3} {
        error "characterize: $path holds too few rows"
    }
    set header [lindex $lines 0]
    if {[llength $header] != [llength $names]} {
        error "characterize: $path has columns '$header', expected [llength $names]"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "characterize: ragged row in $path: $line"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "characterize: non-numeric entry '$value' in $path"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# .nodeset lines from ngspice's "print all" of an operating point; device-internal
# nodes and branch currents are left out
proc characterize::nodesets {text} {
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> node value]} {
            continue
        }
        if {[string first # $node] >= 0 || [string match i(* $node] || ![string is double -strict $value]} {
            continue
        }
        lappend lines ".nodeset v($node)=$value"
    }
    if {[llength $lines] == 0} {
        error "characterize: no node voltages in the operating point"
    }
    return $lines
}

# Arithmetic

# Magnitude of a complex figure with the sign of its real part
proc characterize::signed {real imaginary} {
    set magnitude [expr {hypot($real, $imaginary)}]
    return [expr {$real < 0 ? -$magnitude : $magnitude}]
}

# Gain and pole of k / (1 + j f / fp) from one complex sample at f
proc characterize::single_pole {f real imaginary} {
    if {$real == 0.0} {
        error "characterize: no real part at [expr {$f / 1e6}] MHz"
    }
    set lag [expr {-$imaginary / $real}]
    if {$lag <= 0.0} {
        error "characterize: no lag at [expr {$f / 1e6}] MHz, so no pole"
    }
    set pole [expr {$f / $lag}]
    set gain [expr {[characterize::signed $real $imaginary] * sqrt(1.0 + $lag * $lag)}]
    return [list $gain $pole]
}

# Linear interpolation of values at time t
proc characterize::value_at {times values t} {
    set count [llength $times]
    if {$count < 2 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "characterize: $t s lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    if {$tb == $ta} {
        return $vb
    }
    return [expr {$va + ($t - $ta) / ($tb - $ta) * ($vb - $va)}]
}

# Time of the first crossing of level after from, rising or falling, interpolated
proc characterize::crossing {times values level direction from} {
    set previous {}
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        if {$previous ne {}} {
            lassign $previous tp vp
            set up [expr {$vp < $level && $v >= $level}]
            set down [expr {$vp > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$tp + ($level - $vp) / ($v - $vp) * ($t - $tp)}]
            }
        }
        set previous [list $t $v]
    }
    error "characterize: no $direction through $level after $from s"
}

# Threshold from the search log: lines "search STEP LEVEL0 DECISION0 LEVEL1 ...". The
# bracket is narrowed the way the deck did it, and checked against the levels tried.
proc characterize::thresholds {text count span steps nominal} {
    set rows {}
    foreach line [split $text \n] {
        if {[string match "search *" [string trim $line]]} {
            set fields [lrange [string trim $line] 1 end]
            if {[llength $fields] != 1 + 2 * $count} {
                error "characterize: garbled search line '$line'"
            }
            foreach field $fields {
                if {![string is double -strict $field]} {
                    error "characterize: garbled search line '$line'"
                }
            }
            lappend rows $fields
        }
    }
    if {[llength $rows] != $steps} {
        error "characterize: [llength $rows] search steps in the log, expected $steps"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {[lindex $nominal $k] - $span}]
        set high [expr {[lindex $nominal $k] + $span}]
        foreach row $rows {
            set level [lindex $row [expr {1 + 2 * $k}]]
            set decision [lindex $row [expr {2 + 2 * $k}]]
            if {abs($level - ($low + $high) / 2.0) > 1e-4 * $span} {
                error "characterize: comparator $k tried $level outside its bracket"
            }
            if {$decision > 0} {
                set high $level
            } else {
                set low $level
            }
        }
        # a search that never turned at one end has run out of its span
        if {$low == [lindex $nominal $k] - $span || $high == [lindex $nominal $k] + $span} {
            error "characterize: comparator $k flips outside [lindex $nominal $k] +- $span V"
        }
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# DAC units, direct cells and tone cells from the settled levels of the pattern cycles,
# a dict of cycle name -> {current I summing V}. Each value is half the change from the
# base cycle, signed as bit 1 against bit 0.
proc characterize::unit_values {settled} {
    set base_current [dict get $settled base current]
    set base_summing [dict get $settled base summing]
    set units {}
    set direct {}
    foreach k {0 1 2} {
        lappend units [expr {($base_current - [dict get $settled direct$k current]) / 2.0}]
        lappend direct [expr {($base_summing - [dict get $settled direct$k summing]) / 2.0}]
    }
    set tones {}
    foreach j {0 1} {
        lappend tones [expr {([dict get $settled tone$j summing] - [dict get $settled base_tones summing]) / 2.0}]
    }
    return [list $units $direct $tones]
}

# Excess loop delay: time from half a period after the comparators' clock (ck) rises, first
# after from, to the midpoint of the DAC current's step from before to after. The model
# samples on its own clock's edge, so the clock driver's delay must not count.
proc characterize::loop_delay {times ck current vdd period from before after} {
    if {abs($after - $before) < 1e-7} {
        error "characterize: the DAC current does not step after $from s"
    }
    set rising [characterize::crossing $times $ck [expr {$vdd / 2.0}] rise $from]
    set direction [expr {$after > $before ? "rise" : "fall"}]
    return [expr {[characterize::crossing $times $current [expr {($before + $after) / 2.0}] \
        $direction $rising] - $rising - $period / 2.0}]
}

# Running ngspice

proc characterize::run_deck {dir name text} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "characterize: ngspice failed on $deck: $message"
    }
    set result [characterize::read_text $log]
    if {[catch {trim::check_log $result $log} message]} {
        error "characterize: [string map {{trim: } {}} $message]"
    }
    if {[regexp -line {^.*(out of memory|simulation\(s\) aborted|op failed).*$} $result line]} {
        error "characterize: ngspice reported '$line' in $log"
    }
    return $result
}

# Operating point of a deck's netlist as .nodeset lines. ngspice starts every analysis
# from scratch, and at ss_cold only its transient fallback finds the point, so the decks
# with several analyses find it once here and start every analysis from it.
proc characterize::operating_point {dir name netlist} {
    set print [file join $dir $name.txt]
    file delete $print
    characterize::run_deck $dir $name [join [list $netlist ".control" "op" "print all > $print" \
        "rusage all" "quit" ".endc" ".end"] \n]
    return [characterize::nodesets [characterize::read_text $print]]
}

# Decks

# Bank sources of the trim deck set to one code
proc characterize::code_lines {code vdd} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alter vb$bit dc = [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    return $lines
}

# Pole and Q of every code on the trim deck, all codes in one run
proc characterize::codes {dir header netlist vdd} {
    variable codes
    set prefix [trim::resonator_prefix $header $netlist]
    set nodesets [characterize::operating_point $dir codes_op $prefix]

    # 1 MHz steps read the pole within 1e-6 and Q within 0.3% of the trim's 0.5 MHz steps
    # at tt, apart from codes where 1/Q is near zero.
    set lines [list $prefix {*}$nodesets ".control" "set wr_singlescale" "set wr_vecnames=0"]
    for {set code 0} {$code < $codes} {incr code} {
        set data [file join $dir [format ac_code%02d.txt $code]]
        file delete $data
        lappend lines {*}[characterize::code_lines $code $vdd] \
            "ac lin 171 30e6 200e6" "wrdata $data v(n2p,n2n)" "destroy all"
    }
    lappend lines "rusage all" "quit" ".endc" ".end"
    characterize::run_deck $dir codes [join $lines \n]

    set poles {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend poles [trim::pole_of_file [file join $dir [format ac_code%02d.txt $code]]]
    }
    return $poles
}

# Pole and Q of a code with the transconductor muted. The mute changes only the
# transconductor's output admittance on node 1, by delta_g + j w delta_c, where the node
# carries C = sqrt(|gm1 gm2|) / (2 pi f0) in the model's differential units. The extra
# capacitance on one node of the two lowers the pole by sqrt(1 + delta_c / C), and the
# extra conductance adds delta_g / (w0 C) to 1/Q. Solving the trim deck muted needs
# ngspice's transient fallback at every code, about 20 s each, against 5 s for this.
proc characterize::muted_pole {pole gm1 gm2 delta_g delta_c} {
    lassign $pole f0 q
    set w0 [expr {2.0 * acos(-1.0) * $f0}]
    set capacitance [expr {sqrt(abs($gm1 * $gm2)) / $w0}]
    set muted_f0 [expr {$f0 / sqrt(1.0 + $delta_c / $capacitance)}]
    set inverse_q [expr {1.0 / $q + $delta_g / ($w0 * $capacitance)}]
    if {$inverse_q == 0.0} {
        error "characterize: the muted Q of a pole at $f0 Hz is infinite"
    }
    return [list $muted_f0 [expr {1.0 / $inverse_q}]]
}

# Transconductor, both OTAs and the summing amplifier with its loads, each with its
# outputs held at vdd/2 or loaded as in the modulator
proc characterize::blocks_deck {header netlist dir} {
    variable sweep_span
    variable sweep_step
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @DIR@ $dir \
            @SPAN@ $sweep_span @STEP@ $sweep_step @TOP@ [file join $trim::root circuits dibra.sp]] {block characterization
.include @HEADER@
.include @NETLIST@
.include @TOP@
* KLU runs out of memory in the AC analyses of this deck once it carries nodesets, so
* it uses ngspice's Sparse solver.
.options num_threads=1 sparse

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ibench vdd ibias {ibias}
xbias ibias b_gm b_aux b_ota1 b_ota2 b_sum b_ref b_dac b_cmp0 b_cmp1 b_cmp2 vdd 0 bias

* one differential drive for the transfers and the OTA inputs
vsweep sweep 0 dc 0 ac 1

* input transconductor from 50 ohm a side, outputs held
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5
rsigp sigp vinp 50
rsign sign vinn 50
vmute mute 0 0
xgm vinp vinn g1p g1n vdd 0 b_gm b_aux mute transconductor
vg1p g1p cm dc 0 ac 0
vg1n g1n cm dc 0 ac 0 180

* gate drive of the transconductor for its DC transfer, about the gate bias level
* The couplers block DC, so the sweep forces the gates. The resistors are opened to
* 1 Tohm for the AC runs.
egcm gcm 0 xgm.gin 0 1
egp gdp gcm sweep 0 0.5
egn gcm gdn sweep 0 0.5
rgdp gdp xgm.gp 1e12
rgdn gdn xgm.gn 1e12

* ota1 from node 1 into node 2, outputs held
eo1p o1p cm sweep 0 0.5
eo1n cm o1n sweep 0 0.5
xota1 o1p o1n q2p q2n vdd 0 b_ota1 cmfb1 cmfb1 ota
vq2p q2p cm 0
vq2n q2n cm 0
cwc1 cmfb1 0 2f

* ota2 from node 2 back into node 1, outputs crossed and held
eo2p o2p cm sweep 0 0.5
eo2n cm o2n sweep 0 0.5
xota2 o2p o2n q1n q1p vdd 0 b_ota2 cmfb2 cmfb2 ota
vq1p q1p cm 0
vq1n q1n cm 0
cwc2 cmfb2 0 2f

* summing amplifier driven from node 1 or node 2 about vdd/2
vs1 s1 0 dc 0 ac 1
vs2 s2 0 dc 0 ac 0
es1p s1p cm s1 0 0.5
es1n cm s1n s1 0 0.5
es2p s2p cm s2 0 0.5
es2n cm s2n s2 0 0.5
xsum s1p s1n s2p s2n sp sn vdd 0 b_sum sum_amp
* the top level's wire loads on the summing node; node 1 and node 2 of the route sit on
* the held common mode
xwires cm cm cm cm sp sn 0 loop_wires

* its loads: three comparators with the clock held and the DAC held at code +1
xref ref_hi ref_mid ref_lo vdd 0 b_ref ref_ladder
vck ck 0 0
vckb ckb 0 {vdd}
xcmp0 sp sn ref_lo ref_hi ck ckb l0p l0n vdd 0 b_cmp0 comparator
xcmp1 sp sn ref_mid ref_mid ck ckb l1p l1n vdd 0 b_cmp1 comparator
xcmp2 sp sn ref_hi ref_lo ck ckb l2p l2n vdd 0 b_cmp2 comparator
vhigh high 0 {vdd}
vlow low 0 {vdd-0.69}
* cell 0 from sources of its own, so that its bit can be turned
vu0p u0p 0 {vdd}
vu0n u0n 0 {vdd-0.69}
rdp0 u0p dp0 5.4k
rdn0 u0n dn0 5.4k
rdp1 high dp1 5.4k
rdn1 low dn1 5.4k
rdp2 low dp2 5.4k
rdn2 high dn2 5.4k
vtone0 tone0 0 0
vtone1 tone1 0 0
vtone_en tone_en 0 0
xdac dp0 dp1 dp2 dn0 dn1 dn2 tone0 tone1 tone_en ck ckb d1p d1n sp sn vdd 0 b_dac dac
vd1p d1p cm dc 0 ac 0
vd1n d1n cm 0

.control
set wr_singlescale
set wr_vecnames

* 75, 80 and 85 MHz; mute low, summing amplifier from node 1
ac lin 3 75e6 85e6
let gm_in = (i(vg1p) - i(vg1n)) / (v(vinp) - v(vinn))
let ota1 = (i(vq2p) - i(vq2n)) / v(sweep)
let ota2 = (i(vq1p) - i(vq1n)) / v(sweep)
let sum1 = (v(sp) - v(sn)) / v(s1)
let value = real(gm_in[1])
echo "gm_in_re = $&value"
let value = imag(gm_in[1])
echo "gm_in_im = $&value"
let value = mag(gm_in[2])
echo "gm_open_85 = $&value"
let value = real(ota1[1])
echo "ota1_re = $&value"
let value = imag(ota1[1])
echo "ota1_im = $&value"
let value = real(ota2[1])
echo "ota2_re = $&value"
let value = imag(ota2[1])
echo "ota2_im = $&value"
let value = real(sum1[1])
echo "sum1_re = $&value"
let value = imag(sum1[1])
echo "sum1_im = $&value"
destroy all

* mute high, summing amplifier from node 2
alter vmute dc = $supply
alter vs1 acmag = 0
alter vs2 acmag = 1
ac lin 3 75e6 85e6
let gm_muted = (i(vg1p) - i(vg1n)) / (v(vinp) - v(vinn))
let sum2 = (v(sp) - v(sn)) / v(s2)
let value = mag(gm_muted[2])
echo "gm_muted_85 = $&value"
let value = real(sum2[1])
echo "sum2_re = $&value"
let value = imag(sum2[1])
echo "sum2_im = $&value"
destroy all

* output admittance of the transconductor at 80 MHz, mute high and then low
alter vsigp acmag = 0
alter vsign acmag = 0
alter vs2 acmag = 0
alter vsweep acmag = 0
alter vg1p acmag = 0.5
alter vg1n acmag = 0.5
ac lin 1 80e6 80e6
let yout = -(i(vg1p) - i(vg1n)) / (v(g1p) - v(g1n))
let value = real(yout)
echo "yout_muted_re = $&value"
let value = imag(yout)
echo "yout_muted_im = $&value"
destroy all
alter vmute dc = 0
ac lin 1 80e6 80e6
let yout = -(i(vg1p) - i(vg1n)) / (v(g1p) - v(g1n))
let value = real(yout)
echo "yout_open_re = $&value"
let value = imag(yout)
echo "yout_open_im = $&value"
destroy all

* capacitance on n1p at 80 MHz with DAC cell 0 steered to it and away from it
alter vg1p acmag = 0
alter vg1n acmag = 0
alter vd1p acmag = 1
ac lin 1 80e6 80e6
let value = imag(i(vd1p))
echo "cell_to_im = $&value"
destroy all
alter vu0p dc = $low
alter vu0n dc = $supply
ac lin 1 80e6 80e6
let value = imag(i(vd1p))
echo "cell_away_im = $&value"
destroy all
alter vu0p dc = $supply
alter vu0n dc = $low
alter vd1p acmag = 0

* DC transfers, mute low, gates forced
alter vmute dc = 0
alter rgdp = 1
alter rgdn = 1
dc vsweep -@SPAN@ @SPAN@ @STEP@
let gm_in_current = i(vg1p) - i(vg1n)
let gate = v(xgm.gp) - v(xgm.gn)
let ota1_current = i(vq2p) - i(vq2n)
let ota2_current = i(vq1p) - i(vq1n)
wrdata @DIR@/transfers.txt gate gm_in_current ota1_current ota2_current
rusage all
quit
.endc
.end
}]
}

proc characterize::blocks {dir header netlist vdd} {
    set text [string map [list {$supply} $vdd {$low} [expr {$vdd - 0.69}]] \
        [characterize::blocks_deck $header $netlist $dir]]
    set split [string first "\n.control\n" $text]
    if {$split < 0} {
        error "characterize: the block deck has no control block"
    }
    set netlist_part [string range $text 0 $split]
    set nodesets [characterize::operating_point $dir blocks_op $netlist_part]
    set text [join [list $netlist_part {*}$nodesets [string range $text [expr {$split + 1}] end]] \n]
    file delete [file join $dir transfers.txt]
    set log [characterize::run_deck $dir blocks $text]
    set figures [characterize::figures $log {gm_in_re gm_in_im gm_open_85 gm_muted_85 ota1_re ota1_im
        ota2_re ota2_im sum1_re sum1_im sum2_re sum2_im yout_muted_re yout_muted_im yout_open_re
        yout_open_im cell_to_im cell_away_im}]
    set columns [characterize::read_columns [file join $dir transfers.txt] \
        {sweep gate gm_in_current ota1_current ota2_current}]
    return [list $figures $columns]
}

# Comparators with the clock running, the DAC from their outputs and the summing
# amplifier's loads under the DAC's direct and tone cells. Each comparator has its own
# level about the summing output common mode, through 3 kohm a side.
proc characterize::clocked_deck {header netlist dir} {
    variable period
    variable first_edge
    variable pattern
    variable search_span
    variable search_steps
    variable clocked_options
    variable clocked_step

    set cycles [expr {[llength $pattern] + $search_steps}]
    set stop [expr {$first_edge + ($cycles - 1) * $period + $period / 2 + 0.7e-9}]
    set levels {}
    foreach column {1 2 3 4 5 6} {
        set values {}
        foreach row $pattern {
            lappend values [lindex $row $column]
        }
        lappend levels $values
    }
    lassign $levels side0 side1 side2 tone0 tone1 enable

    # Each level is set by a step of its source, smoothed over 0.1 ns, which the transient
    # takes more easily than a jump.
    set lines [list "comparators, DAC and summing loads with the clock running" \
        ".include $header" ".include $netlist" ".include [file join $trim::root circuits dibra.sp]" \
        ".options num_threads=1 $clocked_options" "" \
        "vdd vdd 0 {vdd}" "vcm cm 0 {vdd/2}" "ibench vdd ibias {ibias}" \
        "xbias ibias b_gm b_aux b_ota1 b_ota2 b_sum b_ref b_dac b_cmp0 b_cmp1 b_cmp2 vdd 0 bias" "" \
        "* 320 MHz clock through 50 ohm with 50 ps edges, as at the modulator pin" \
        "vclock clock_source 0 pulse(0 {vdd} $first_edge 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "rclock clock_source clk 50" "xclk clk ck ckb vdd 0 clock_driver" \
        "cw_ck ck 0 20f" "cw_ckb ckb 0 20f" "" \
        "xref ref_hi ref_mid ref_lo vdd 0 b_ref ref_ladder" \
        "cw_ref_hi ref_hi 0 8f" "cw_ref_mid ref_mid 0 8f" "cw_ref_lo ref_lo 0 8f" ""]
    set references {{ref_lo ref_hi} {ref_mid ref_mid} {ref_hi ref_lo}}
    for {set k 0} {$k < 3} {incr k} {
        lassign [lindex $references $k] refp refn
        lappend lines "vlevel$k level${k}_step 0 dc 0" "rlevel$k level${k}_step level$k 1k" "clevel$k level$k 0 100f" \
            "bc${k}p c${k}s 0 v = (v(sp) + v(sn)) / 2 + v(level$k) / 2" \
            "bc${k}n c${k}t 0 v = (v(sp) + v(sn)) / 2 - v(level$k) / 2" \
            "rc${k}p c${k}s c${k}p 3k" "rc${k}n c${k}t c${k}n 3k" \
            "cwc${k}p c${k}p 0 4f" "cwc${k}n c${k}n 0 4f" \
            "xcmp$k c${k}p c${k}n $refp $refn ck ckb qp$k qn$k vdd 0 b_cmp$k comparator" \
            "xout$k qp$k qn$k dout$k vdd 0 out_driver" "cdout$k dout$k 0 10f" \
            "cw_qp$k qp$k 0 8f" "cw_qn$k qn$k 0 8f" ""
    }
    lappend lines "* tone bits and tone_en through the holding register's 500 ohm" \
        "vtone0 tone0_drive 0 0" "rtone0 tone0_drive tone0 500" \
        "vtone1 tone1_drive 0 0" "rtone1 tone1_drive tone1 500" \
        "vtone_en tone_en_drive 0 {vdd}" "rtone_en tone_en_drive tone_en 500" "" \
        "* DAC from the comparators, node 1 held at vdd/2" \
        "xdac qp0 qp1 qp2 qn0 qn1 qn2 tone0 tone1 tone_en ck ckb n1p n1n sp sn vdd 0 b_dac dac" \
        "vn1p n1p cm 0" "vn1n n1n cm 0" "" \
        "* summing amplifier at rest as the load of the direct and tone cells" \
        "xsum cm cm cm cm sp sn vdd 0 b_sum sum_amp" \
        "* the top level's wire loads on the summing node, node 1 and node 2 of the route on the held nodes" \
        "xwires n1p n1n cm cm sp sn 0 loop_wires" ""

    # The deck sets each cycle's levels at a stop 0.6 ns after the previous falling edge,
    # where the previous decision can be read, and resumes.
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" \
        "let span = $search_span" \
        "stop when time = 0.5e-9" \
        "tran 10p $stop 0 $clocked_step" \
        "let last = length(time) - 1" \
        "let nominal0 = v(ref_lo)\[last\] - v(ref_hi)\[last\]" \
        "let nominal1 = 0" \
        "let nominal2 = v(ref_hi)\[last\] - v(ref_lo)\[last\]" \
        "echo \"nominal0 = \$&nominal0\"" "echo \"nominal1 = \$&nominal1\"" "echo \"nominal2 = \$&nominal2\""
    set cycle 0
    foreach s0 $side0 s1 $side1 s2 $side2 t0 $tone0 t1 $tone1 en $enable {
        foreach k {0 1 2} side [list $s0 $s1 $s2] {
            lappend lines "let level = nominal$k + span * $side" "alter vlevel$k dc = \$&level"
        }
        lappend lines "alter vtone0 dc = [expr {$t0 ? "\$supply" : 0}]" \
            "alter vtone1 dc = [expr {$t1 ? "\$supply" : 0}]" \
            "alter vtone_en dc = [expr {$en ? "\$supply" : 0}]" \
            "stop when time = [expr {$first_edge + $cycle * $period + $period / 2 + 0.6e-9}]" "resume"
        incr cycle
    }
    foreach k {0 1 2} {
        lappend lines "let low$k = nominal$k - span" "let high$k = nominal$k + span"
    }
    for {set step 0} {$step < $search_steps} {incr step} {
        set report "search $step"
        foreach k {0 1 2} {
            lappend lines "let middle$k = (low$k + high$k) / 2" "alter vlevel$k dc = \$&middle$k"
        }
        lappend lines "stop when time = [expr {$first_edge + $cycle * $period + $period / 2 + 0.6e-9}]" \
            "resume" "let last = length(time) - 1"
        foreach k {0 1 2} {
            lappend lines "let decision$k = v(qp$k)\[last\] - v(qn$k)\[last\]" \
                "if decision$k > 0" "let high$k = middle$k" "else" "let low$k = middle$k" "end"
            append report " \$&middle$k \$&decision$k"
        }
        lappend lines "echo \"$report\""
        incr cycle
    }
    lappend lines "resume" \
        "let dac_current = i(vn1p) - i(vn1n)" \
        "let summing = v(sp) - v(sn)" \
        "let decision0 = v(qp0) - v(qn0)" \
        "let decision1 = v(qp1) - v(qn1)" \
        "let decision2 = v(qp2) - v(qn2)" \
        "wrdata $dir/clocked.txt v(ck) dac_current summing decision0 decision1 decision2" \
        "rusage all" "quit" ".endc" ".end"
    return [join $lines \n]
}

proc characterize::clocked {dir header netlist vdd} {
    variable period
    variable first_edge
    variable pattern
    variable search_span
    variable search_steps
    variable delay_steps

    set text [string map [list {$supply} $vdd] [characterize::clocked_deck $header $netlist $dir]]
    file delete [file join $dir clocked.txt]
    set log [characterize::run_deck $dir clocked $text]
    set nominal [dict values [characterize::figures $log {nominal0 nominal1 nominal2}]]
    set thresholds [characterize::thresholds $log 3 $search_span $search_steps $nominal]
    set record [characterize::read_columns [file join $dir clocked.txt] \
        {time ck dac_current summing decision0 decision1 decision2}]
    set times [dict get $record time]

    # settled levels of each pattern cycle, just before the next falling edge, and the
    # decisions taken in it, 0.6 ns after its own falling edge
    set settled [dict create]
    set cycle 0
    foreach row $pattern {
        set name [lindex $row 0]
        set end [expr {$first_edge + ($cycle + 1) * $period + $period / 2}]
        set read [expr {$first_edge + $cycle * $period + $period / 2 + 0.6e-9}]
        foreach k [expr {$cycle == 0 ? {} : {0 1 2}}] {
            set decision [characterize::value_at $times [dict get $record decision$k] $read]
            if {($decision > 0) != ([lindex $row [expr {$k + 1}]] > 0)} {
                error "characterize: comparator $k decided [expr {$decision > 0}] in cycle $cycle ($name), where its level lay on the other side"
            }
        }
        dict set settled $name current [characterize::value_at $times [dict get $record dac_current] $end]
        dict set settled $name summing [characterize::value_at $times [dict get $record summing] $end]
        incr cycle
    }

    lassign [characterize::unit_values $settled] units direct tones

    set ck [dict get $record ck]
    set current [dict get $record dac_current]
    set delays {}
    foreach name $delay_steps {
        set cycle [lsearch -index 0 $pattern $name]
        set edge [expr {$first_edge + $cycle * $period}]
        set before [dict get $settled [lindex $pattern [expr {$cycle - 1}] 0] current]
        set after [dict get $settled $name current]
        lappend delays [characterize::loop_delay $times $ck $current $vdd $period \
            [expr {$edge - $period / 4}] $before $after]
    }
    set delay [expr {([lindex $delays 0] + [lindex $delays 1]) / 2.0}]
    return [dict create thresholds $thresholds units $units direct $direct tones $tones delay $delay]
}

# Writing

proc characterize::number {value} {
    return [format %.6g $value]
}

proc characterize::pairs {xs ys} {
    set values {}
    foreach x $xs y $ys {
        lappend values [characterize::number $x] [characterize::number $y]
    }
    return [join $values]
}

# The whole parameter file as text, from the measured parts
proc characterize::format_file {corner seed blocks poles clocked} {
    variable muted_codes
    variable period
    lassign $blocks figures columns
    dict with figures {}

    set lines [list "# generated by scripts/characterize.tcl" \
        "# corner $corner, seed $seed; SI units, differential = p - n, i_d = current into p - current into n" \
        "corner $corner" "seed $seed" "period_s [characterize::number $period]"]
    lappend lines "gm_in_s [characterize::number [characterize::signed $gm_in_re $gm_in_im]]"
    lappend lines "# gm_in_transfer is taken at the gates, because the couplers block DC"
    lappend lines "gm_in_transfer [characterize::pairs [dict get $columns gate] [dict get $columns gm_in_current]]"
    if {$gm_muted_85 <= 0.0} {
        error "characterize: no residual transconductance with mute high"
    }
    lappend lines "mute_rejection_db [characterize::number [expr {20.0 * log10($gm_open_85 / $gm_muted_85)}]]"
    lappend lines "ota1_gm_s [characterize::number [characterize::signed $ota1_re $ota1_im]]"
    lappend lines "ota2_gm_s [characterize::number [characterize::signed $ota2_re $ota2_im]]"
    lappend lines "ota1_transfer [characterize::pairs [dict get $columns sweep] [dict get $columns ota1_current]]"
    lappend lines "ota2_transfer [characterize::pairs [dict get $columns sweep] [dict get $columns ota2_current]]"

    if {[llength $poles] != 32} {
        error "characterize: [llength $poles] bank codes, expected 32"
    }
    set code 0
    foreach pole $poles {
        lassign $pole f0 q
        lappend lines "code $code [characterize::number $f0] [characterize::number $q]"
        incr code
    }
    set gm1 [characterize::signed $ota1_re $ota1_im]
    set gm2 [characterize::signed $ota2_re $ota2_im]
    set delta_g [expr {$yout_muted_re - $yout_open_re}]
    set delta_c [expr {($yout_muted_im - $yout_open_im) / (2.0 * acos(-1.0) * 80e6)}]
    lappend lines "# pole and Q with the transconductor muted, from its output admittance at 80 MHz:" \
        "# [characterize::number $delta_g] S and [characterize::number $delta_c] F more with mute high"
    foreach code $muted_codes {
        lassign [characterize::muted_pole [lindex $poles $code] $gm1 $gm2 $delta_g $delta_c] f0 q
        lappend lines "muted_code $code [characterize::number $f0] [characterize::number $q]"
    }

    lassign [characterize::single_pole 80e6 $sum1_re $sum1_im] k1 pole1
    lassign [characterize::single_pole 80e6 $sum2_re $sum2_im] k2 pole2
    lappend lines "# summing gains and pole fitted to one pole at 80 MHz, the pole from node 2"
    lappend lines "sum_k1 [characterize::number $k1]" "sum_k2 [characterize::number $k2]" \
        "sum_pole_hz [characterize::number $pole2]"

    foreach {name key} {dac_unit_a units direct_unit_v direct tone_unit_v tones comparator_threshold_v thresholds} {
        set values {}
        foreach value [dict get $clocked $key] {
            lappend values [characterize::number $value]
        }
        lappend lines "$name [join $values]"
    }
    lappend lines "loop_delay_s [characterize::number [dict get $clocked delay]]"

    # The current that the held node pushes is -j w C for a capacitance C on it.
    set switch_c [expr {($cell_away_im - $cell_to_im) / (2.0 * acos(-1.0) * 80e6)}]
    if {$switch_c <= 0.0} {
        error "characterize: DAC cell 0 adds no capacitance to the side it steers to"
    }
    lappend lines "# capacitance that a main DAC cell's switch node adds to the node-1 side it steers to" \
        "dac_switch_c_f [characterize::number $switch_c]"
    return [join $lines \n]
}

# Characterizes the blocks at the corner of the header and writes the model's parameter
# file into folder; returns its path
proc characterize::run {folder header netlist vdd ibias} {
    set dir [file normalize [file join $folder characterize]]
    file mkdir $dir
    set path [file join $dir parameters.txt]
    file delete $path

    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
    if {$corner eq ""} {
        error "characterize: SIGNOFF_CORNER is not set"
    }

    # A header without the kit's mismatch libraries is a corner run, seed 0
    set seed 0
    if {[string match *_mismatch* [characterize::read_text $header]]} {
        if {![info exists ::env(SIGNOFF_SEED)] || ![string is integer -strict $::env(SIGNOFF_SEED)]} {
            error "characterize: a mismatch run without SIGNOFF_SEED"
        }
        set seed $::env(SIGNOFF_SEED)
    }

    set poles [characterize::codes $dir $header $netlist $vdd]
    set blocks [characterize::blocks $dir $header $netlist $vdd]
    set clocked [characterize::clocked $dir $header $netlist $vdd]
    set text [characterize::format_file $corner $seed $blocks $poles $clocked]

    # written whole, so a failure never leaves a partial file
    set partial $path.partial
    set handle [open $partial w]
    puts $handle $text
    close $handle
    file rename -force $partial $path
    return $path
}
