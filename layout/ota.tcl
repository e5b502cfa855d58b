# ota: folded-cascode transconductor in interdigitated rows with Metal4 trunks beside them
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl
# writes ota.mag and ota_magic.gds into $OUT (default build/layout).

# Each row lists its fingers left to right as: name width length gate source drain side.
# A device of ng fingers in circuits/ota.sp is drawn as ng fingers of w/ng, because LVS
# compares finger widths. Every row has a dummy at each end with all its terminals on
# the rail.
# device sizes as in circuits/ota.sp: total width, length, fingers
set tail_w 40
set tail_ng 8
set sink_w 44
set sink_ng 8
set mirror_l 1
set pair_w 16
set pair_l 0.15
set pair_ng 4
set fold_w 140
set fold_l 0.8
set fold_ng 28
set cascode_p_w 32
set cascode_p_l 0.3
set cascode_p_ng 8
set cascode_n_w 10
set cascode_n_l 0.8
set cascode_n_ng 2
set mirror_n_w 4
set cascode_ref_n_w 4
set mirror_p_w 7
set cascode_ref_p_w 4
set sense_w 4
set sense_l 0.5
set steer_w 3
set steer_l 0.5
set cmfb_diode_w 1
set load_w 2
set load_l 0.3

# resistors: net_a net_b width total_length segments
set resistors {
    xrd s1 s2 1 13.7 2
    xrcp vdd rp 0.5 68 4
    xrcn rn vss 0.5 60 4
    xrs1 gp inp 0.5 42 2
    xrs2 gn inn 0.5 42 2
    xr1 vdd vref 0.5 192 8
    xr2 vref vss 0.5 192 8
}
# bypass caps: width along x, length along y
set cap_w 30
set cap_l 19.2

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out

# Two matched devices interleaved a b b a over the given number of pairs, each given
# as one finger: name width length gate source/drain...
proc abba {a b pairs} {
    set row {}
    for {set k 0} {$k < $pairs} {incr k} {
        lappend row {*}[expr {$k % 2 ? [list $b $a] : [list $a $b]}]
    }
    return $row
}

proc finger_w {w ng} { return [expr {double($w) / $ng}] }

# rows
set rows {}

# The source nets s1 and s2 keep to opposite sides of the tail and pair rows, because
# about 1 fF between them spends the resonator's Q margin.
set w [finger_w $tail_w $tail_ng]
lappend rows [list tail nmos [abba [list xt1 $w $mirror_l bias s1] [list xt2 $w $mirror_l bias s2] [expr {$tail_ng / 2}]] \
    {{s2 - - vss} {bias - - s1}} shared]

set w [finger_w $pair_w $pair_ng]
lappend rows [list pair nmos [abba [list xm1 $w $pair_l gp s1 fn top] [list xm2 $w $pair_l gn s2 fp bottom] $pair_ng] \
    {{s1 - - vss gn} {fn - gp - fp - - s2}}]

set w [finger_w $sink_w $sink_ng]
lappend rows [list sink nmos [abba [list xs1 $w $mirror_l bias ap] [list xs2 $w $mirror_l bias an] [expr {$sink_ng / 2}]] \
    {{vss} {bias - ap - - an}} shared]

lappend rows [list bias_n nmos [list \
    [list xta $mirror_n_w $mirror_l bias vss sa top] \
    [list xnm0 $mirror_n_w $mirror_l bias vss pr top] \
    [list xnb $mirror_n_w $mirror_l bias vss bias top] \
    [list xnm1 $mirror_n_w $mirror_l bias vss vcp top] \
    [list xtb $mirror_n_w $mirror_l bias vss sb top]]]

set w [finger_w $cascode_n_w $cascode_n_ng]
lappend rows [list cascode_n nmos [concat [abba [list xnc1 $w $cascode_n_l vcn ap outp top] [list xnc2 $w $cascode_n_l vcn an outn top] $cascode_n_ng] \
    [list [list xncb $cascode_ref_n_w $cascode_n_l vcn rn vcn top]]] {{ap - - vss rn - - an} {vcn outp - - - outn}}]

# The sensing devices are single fingers in the schematic, so the two pairs are
# interleaved as whole devices, output sides outermost.
lappend rows [list sense nmos [list \
    [list xa1 $sense_w $sense_l outp sa da top] \
    [list xa2 $sense_w $sense_l vref sa db top] \
    [list xb2 $sense_w $sense_l vref sb db top] \
    [list xb1 $sense_w $sense_l outn sb da top] \
    [list xf1 $steer_w $steer_l cmfb_in vss ap top] \
    [list xf2 $steer_w $steer_l cmfb_in vss an top] \
    [list xnd $cmfb_diode_w $steer_l cmfb_out vss cmfb_out top]]]

set w [finger_w $fold_w $fold_ng]
lappend rows [list fold pmos [abba [list xp1 $w $fold_l pr fp] [list xp2 $w $fold_l pr fn] [expr {$fold_ng / 2}]] \
    {{vdd} {fp - - fn - pr}} shared]

lappend rows [list bias_p pmos [list \
    [list xls1 $mirror_p_w $fold_l pr vdd gp top] \
    [list xpm1 $mirror_p_w $fold_l pr vdd vcn top] \
    [list xpb $mirror_p_w $fold_l pr vdd pf top] \
    [list xls2 $mirror_p_w $fold_l pr vdd gn top]] {{vdd} {pr - gp - vcn pf - gn}}]

set w [finger_w $cascode_p_w $cascode_p_ng]
lappend rows [list cascode_p pmos [concat [abba [list xc1 $w $cascode_p_l vcp fp outp top] [list xc2 $w $cascode_p_l vcp fn outn top] $cascode_p_ng] [list \
    [list xpbc $cascode_ref_p_w $cascode_p_l vcp pf pr top] \
    [list xpcb $cascode_ref_p_w $cascode_p_l vcp rp vcp top]]] {{pf vdd rp - fn - - fp} {vcp outp - - pr - - outn}}]

lappend rows [list load_p pmos [list \
    [list xda $load_w $load_l da vdd da top] \
    [list xdb $load_w $load_l db vdd db bottom] \
    [list xpc $load_w $load_l da vdd cmfb_out top]]]

# Rows stack bottom to top along the signal, so the folding, output and sink nets
# reach from one row to the next instead of across the block.
set by_name [dict create]
foreach row $rows { dict set by_name [lindex $row 0] $row }
set rows [lmap name {bias_p tail pair fold cascode_p cascode_n sink sense bias_n load_p} {dict get $by_name $name}]

source [file join [file dirname [info script]] draw.tcl]

drc off
units microns
snap internal
cellname rename (UNNAMED) ota
load ota

set strap_pitch 0.8
set strap_w 0.4
set trunk_pitch 1.2
set strap_ends {}

# well or substrate tap along the bottom of a row, tied to the rail's trunk
proc row_tap {kind y_base x_end well_top} {
    global strap_w strap_ends
    set y_tap [expr {$y_base + 0.25}]
    if {$kind eq "pmos"} {
        rect nwell -0.5 [expr {$y_tap - 0.6}] [expr {$x_end + 0.5}] $well_top
        rect nsd 0.6 [expr {$y_tap - 0.15}] [expr {$x_end - 0.2}] [expr {$y_tap + 0.15}]
        rect nsc 0.67 [expr {$y_tap - 0.08}] [expr {$x_end - 0.27}] [expr {$y_tap + 0.08}]
        rect m1 0.6 [expr {$y_tap - 0.15}] [expr {$x_end - 0.2}] [expr {$y_tap + 0.15}]
        set rail vdd
    } else {
        box [format %.3fum 0.7] [format %.3fum [expr {$y_tap - 0.15}]] [format %.3fum [expr {$x_end - 0.4}]] [format %.3fum [expr {$y_tap + 0.15}]]
        sg13g2::subconn_draw
        set rail vss
    }
    stack 0.9 $y_tap 1 3
    hwire m3 $y_tap -1.0 1.1 $strap_w
    lappend strap_ends [list $rail $y_tap 1.1]
}

# One finger, placed by the centre of its active area. Returns the x of its left and
# right stripes, the stripes' y span and the gate head's y.
proc finger {kind name x ya w l side} {
    set dx [expr {$l / 2.0 + 0.19}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set origin [expr {$ya + 0.095 * $sign}]
    set centre [expr {$kind eq "pmos" ? $origin - 0.065 * $sign : $origin}]
    set heads [expr {$side eq "top" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    device sg13_lv_$kind $name $x $centre w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 {*}$heads
    set head [expr {$ya + ($w / 2.0 + 0.22) * $sign}]
    return [list [expr {$x - $dx}] [expr {$x + $dx}] [expr {$ya - $w / 2.0 + 0.07}] [expr {$ya + $w / 2.0 - 0.07}] $head]
}

# A row: fingers at a pitch set by the longest gate, dummies at both ends, every source
# and drain up or down on Metal2 to its own Metal3 strap. Sources go below the row and
# drains above it. A row with one gate net a side takes its gates on Metal1 straps
# through the heads, which the dummies share; any other row takes each gate up on
# Metal2, which needs gates of 0.5 um or longer to clear the stripes.
proc draw_row {name kind fingers y_base order} {
    global strap_pitch strap_w strap_ends
    set rail [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    set l_max 0
    set w_max 0
    set gates [dict create top {} bottom {}]
    foreach finger $fingers {
        lassign $finger device w l gate source drain side
        set l_max [expr {max($l_max, $l)}]
        set w_max [expr {max($w_max, $w)}]
        if {[lsearch [dict get $gates $side] $gate] < 0} { dict lappend gates $side $gate }
    }
    set vertical [expr {[llength [dict get $gates top]] > 1 || [llength [dict get $gates bottom]] > 1}]
    set dummy_side [expr {[llength [dict get $gates top]] ? "top" : "bottom"}]
    set dummy_gate $rail
    set first [lindex $fingers 0]
    set last [lindex $fingers end]
    set fingers [concat [list [list dummy [lindex $first 1] [lindex $first 2] $dummy_gate $rail $rail $dummy_side]] \
                     $fingers [list [list dummy [lindex $last 1] [lindex $last 2] $dummy_gate $rail $rail $dummy_side]]]
    set pitch [expr {$l_max + 0.38 + 0.9}]

    set below {}
    set above {}
    if {!$vertical && [llength [dict get $gates top]]} { lappend above [dict get $gates top] }
    foreach finger $fingers {
        lassign $finger device w l gate source drain side
        if {[lsearch $below $source] < 0} { lappend below $source }
    }
    foreach finger $fingers {
        lassign $finger device w l gate source drain side
        if {[lsearch $below $drain] < 0 && [lsearch $above $drain] < 0} { lappend above $drain }
        if {$vertical && $device ne "dummy" && [lsearch $above $gate] < 0} { lappend above $gate }
    }
    if {!$vertical && [llength [dict get $gates bottom]]} {
        set gate [dict get $gates bottom]
        if {[lsearch $below $gate] >= 0} { error "ota: row $name has $gate as a source and a bottom gate" }
        lappend below $gate
    }

    # A row may set its own strap order, lowest first, with - for an empty track. Two
    # empty tracks cut the sidewall coupling of a 0.4 um gap to a fifth.
    if {[llength $order]} {
        lassign $order ordered_below ordered_above
        set ordered_nets [lsearch -all -inline -not [concat $ordered_below $ordered_above] -]
        if {[lsort [concat $below $above]] ne [lsort $ordered_nets]} {
            error "ota: row $name orders [concat $ordered_below $ordered_above] but has [concat $below $above]"
        }
        set below $ordered_below
        set above $ordered_above
    }
    set y_bottom_straps [expr {$y_base + 1.05}]
    set ya [expr {$y_bottom_straps + [llength $below] * $strap_pitch + 1.0 + $w_max / 2.0}]
    set y_top_straps [expr {$ya + $w_max / 2.0 + 1.0}]
    proc strap_y {net} [list expr "\[lsearch {$below} \$net\] >= 0 ? $y_bottom_straps + \[lsearch {$below} \$net\] * $strap_pitch : $y_top_straps + \[lsearch {$above} \$net\] * $strap_pitch"]

    set x 0.0
    set index 0
    set head_y [dict create]
    set x_heads [dict create top {} bottom {}]
    foreach finger $fingers {
        lassign $finger device w l gate source drain side
        set x [expr {$x + $pitch}]

        # narrower fingers keep their gate heads in line with the widest
        set shift [expr {($w_max - $w) / 2.0}]
        set ya_finger [expr {$side eq "top" ? $ya + $shift : $ya - $shift}]
        lassign [finger $kind ${name}_$index $x $ya_finger $w $l $side] left right stripe_low stripe_high head
        incr index
        if {$device ne "dummy"} {
            dict set head_y $side $head
            dict lappend x_heads $side $x
        }

        if {$device eq "dummy"} {
            set reach [expr {min($x + 0.1, $right - 0.31)}]
            rect m1 [expr {$left - 0.13}] [expr {$stripe_high - 0.1}] $reach [expr {$head + 0.08}]
        }
        foreach {stripe net} [list $right $source $left $drain] {
            set strap [strap_y $net]
            # Cuts only: the stripe, the Metal2 drop and the strap give the enclosures, and
            # 0.4 um pads would crowd the drops of neighbouring stripes.
            if {$strap < $ya} {
                square via1 $stripe [expr {$stripe_low + 0.15}] 0.2
                vwire m2 $stripe [expr {$stripe_low + 0.3}] [expr {$strap - 0.25}] 0.2
            } else {
                square via1 $stripe [expr {$stripe_high - 0.15}] 0.2
                vwire m2 $stripe [expr {$stripe_high - 0.3}] [expr {$strap + 0.25}] 0.2
            }
            square via2 $stripe $strap 0.2
        }
        if {$source eq $drain} {
            set strap [strap_y $source]
            set end [expr {$strap < $ya ? $stripe_low + 0.3 : $stripe_high - 0.3}]
            rect m2 [expr {$left - 0.2}] [expr {min($strap, $end) - 0.2}] [expr {$right + 0.2}] [expr {max($strap, $end) + 0.2}]
        }
        if {$vertical && $device ne "dummy"} {
            set pad [expr {$head + 0.07}]
            square m1 $x $pad 0.3
            square m2 $x $pad 0.2
            rect m2 [expr {$x - 0.1}] [expr {$pad - 0.15}] [expr {$x + 0.1}] [expr {$pad + 0.15}]
            square via1 $x $pad 0.2
            set strap [strap_y $gate]
            vwire m2 $x [expr {$pad - 0.15}] [expr {$strap + 0.25}] 0.2
            square via2 $x $strap 0.2
        }
    }
    set x_end [expr {$x + $pitch}]

    foreach net [lsearch -all -inline -not [concat $below $above] -] {
        set y [strap_y $net]
        hwire m3 $y -1.0 $x_end $strap_w
        lappend strap_ends [list $net $y $x_end]
    }

    # gate straps on Metal1, up or down at the row's left end to their Metal3 strap
    if {!$vertical} {
        dict for {side list} $x_heads {
            if {[llength $list] == 0} continue
            # The strap jogs outward past the dummy's head, whose gate sits on the rail.
            set y [dict get $head_y $side]
            set out [expr {$side eq "top" ? 0.4 : -0.4}]
            set x_first [lindex $list 0]
            hwire m1 $y [expr {$x_first - 0.08}] [expr {[lindex $list end] + 0.3}] 0.16
            vwire m1 $x_first $y [expr {$y + $out}] 0.16
            hwire m1 [expr {$y + $out}] 0.05 [expr {$x_first + 0.08}] 0.16
            set strap [strap_y [lindex [dict get $gates $side] 0]]
            set reach [expr {$strap > $y ? $y + $out - 0.08 : $y + $out + 0.08}]
            vwire m1 0.2 $reach $strap 0.3
            stack 0.2 $strap 1 3
        }
    }

    row_tap $kind $y_base $x_end [expr {$ya + $w_max / 2.0 + 0.9}]

    return [list [expr {$y_top_straps + [llength $above] * $strap_pitch + 0.2}] $x_end]
}

# A row of one multi-finger device whose fingers share their diffusion: fingers go in
# pairs around a shared drain, with sources on the rail between pairs, and one dummy
# finger with its gate on the rail at each end. pairs lists each pair's device as
# name width length gate drain.
proc draw_shared_row {name kind pairs y_base order} {
    global strap_pitch strap_w strap_ends
    set rail [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    lassign [lindex $pairs 0] - w l gate
    set fingers [expr {2 * [llength $pairs] + 2}]
    set step [expr {$l + 0.38}]
    lassign $order below above
    set y_bottom_straps [expr {$y_base + 1.05}]
    set ya [expr {$y_bottom_straps + [llength $below] * $strap_pitch + 1.0 + $w / 2.0}]
    set y_top_straps [expr {$ya + $w / 2.0 + 1.0}]
    set strap_of [dict create]
    foreach net $below k [lsearch -all $below *] { dict set strap_of $net [expr {$y_bottom_straps + $k * $strap_pitch}] }
    foreach net $above k [lsearch -all $above *] { dict set strap_of $net [expr {$y_top_straps + $k * $strap_pitch}] }

    set x_centre [expr {1.5 + ($fingers / 2.0) * $step}]
    set origin [expr {$ya + 0.095}]
    set centre [expr {$kind eq "pmos" ? $origin - 0.065 : $origin}]
    device sg13_lv_$kind ${name}_shared $x_centre $centre w $w l $l nf $fingers viasrc 0 viadrn 0 viagate 0 botc 0
    set stripe_low [expr {$ya - $w / 2.0 + 0.07}]
    set stripe_high [expr {$ya + $w / 2.0 - 0.07}]
    set head [expr {$ya + $w / 2.0 + 0.22}]
    proc stripe_x {k} [list expr "$x_centre + (\$k - $fingers / 2.0) * $step"]

    for {set k 0} {$k <= $fingers} {incr k} {
        set x [stripe_x $k]
        set net $rail
        if {$k % 2 == 0 && $k > 0 && $k < $fingers} { set net [lindex $pairs [expr {$k / 2 - 1}] 4] }
        set strap [dict get $strap_of $net]
        if {$strap > $ya} {
            square via1 $x [expr {$stripe_high - 0.15}] 0.2
            vwire m2 $x [expr {$stripe_high - 0.3}] [expr {$strap + 0.25}] 0.2
        } else {
            square via1 $x [expr {$stripe_low + 0.15}] 0.2
            vwire m2 $x [expr {$stripe_low + 0.3}] [expr {$strap - 0.25}] 0.2
        }
        square via2 $x $strap 0.2
    }

    # dummy gates to their outer stripe, the others on one strap jogged past the dummy
    set half_head [expr {$l / 2.0 - 0.02}]
    foreach finger [list 0 [expr {$fingers - 1}]] outer [list 0 $fingers] {
        set gx [expr {([stripe_x $finger] + [stripe_x [expr {$finger + 1}]]) / 2.0}]
        vwire m1 [stripe_x $outer] $stripe_high [expr {$head + 0.08}] 0.26
        hwire m1 $head [stripe_x $outer] $gx 0.16
    }
    set first_gate [expr {([stripe_x 1] + [stripe_x 2]) / 2.0}]
    set last_gate [expr {([stripe_x [expr {$fingers - 1}]] + [stripe_x [expr {$fingers - 2}]]) / 2.0}]
    hwire m1 $head [expr {$first_gate - $half_head}] [expr {$last_gate + $half_head}] 0.16
    set jog [expr {$head + 0.4}]
    vwire m1 [expr {$first_gate - $half_head + 0.08}] $head $jog 0.16
    hwire m1 $jog 0.05 [expr {$first_gate - $half_head + 0.16}] 0.16
    set strap [dict get $strap_of $gate]
    vwire m1 0.2 [expr {$jog - 0.08}] $strap 0.3
    stack 0.2 $strap 1 3

    set x_end [expr {[stripe_x $fingers] + 1.5}]
    foreach net [lsearch -all -inline -not [concat $below $above] -] {
        set y [dict get $strap_of $net]
        hwire m3 $y -1.0 $x_end $strap_w
        lappend strap_ends [list $net $y $x_end]
    }

    row_tap $kind $y_base $x_end [expr {$ya + $w / 2.0 + 0.9}]

    set top_used [expr {[llength $above] ? [llength $above] : 0}]
    return [list [expr {$y_top_straps + $top_used * $strap_pitch + 0.2}] $x_end]
}

set y 0.0
set width 0.0
foreach row $rows {
    lassign $row name kind fingers order shared
    if {$shared eq "shared"} {
        lassign [draw_shared_row $name $kind $fingers $y $order] y x_end
    } else {
        lassign [draw_row $name $kind $fingers $y $order] y x_end
    }
    dict set row_base $name $y
    dict set row_end $name $x_end
    set width [expr {max($width, $x_end)}]
    puts "ota: row $name ends at [format %.2f $y]"
}
set height $y

# Resistor of straight segments side by side in series, jumpered on Metal2 at the heads.
# Returns its two ends as {x y} at their head pads.
proc resistor_chain {name x0 y w l_total segments pitch} {
    set l [expr {$l_total / $segments}]
    set head [expr {$l / 2.0 + 0.24}]
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        device rppd ${name}_$k $x $y w $w l $l bar 0 guard 0
        if {$k > 0} {
            set end [expr {$k % 2 ? -1 : 1}]
            hwire m2 [expr {$y + $end * $head}] [expr {$x - $pitch}] $x 0.3
        }
    }
    set last [expr {$segments - 1}]
    set far [expr {$segments % 2 ? -1 : 1}]
    return [list [list $x0 [expr {$y + $head}]] [list [expr {$x0 + $last * $pitch}] [expr {$y + $far * $head}]]]
}

# degeneration: two halves of xrd side by side right of the input rows, s1 and s2 each on
# its own trunk beside its own half
foreach {name a b w l segments} $resistors {
    if {$name eq "xrd"} { lassign [list $w $l $segments] rd_w rd_l rd_segments }
}
set x_s1 [expr {max([dict get $row_end bias_p], [dict get $row_end tail], [dict get $row_end pair]) + 1.5}]
set x_ra [expr {$x_s1 + 1.6}]
set x_s2 [expr {$x_ra + 2 * 1.9 + 1.6}]
set y_rd [expr {[dict get $row_base tail] + 12.0}]
lassign [resistor_chain xrd $x_ra $y_rd $rd_w $rd_l $rd_segments 1.9] end_a end_b
foreach net {s1 s2} end [list $end_a $end_b] {
    lassign $end ex ey
    stack $ex $ey 2 3
    lappend strap_ends [list $net $ey $ex]
}

# input group right of the degeneration: the gate nets and inputs on their own trunks,
# then the shift resistors and the bypass caps, so gp and gn stay within the input rows
set right_trunks [dict create s1 $x_s1 s2 $x_s2]
set x $x_s2
foreach net {gn inn - inp gp} {
    set x [expr {$x + $trunk_pitch}]
    if {$net ne "-"} { dict set right_trunks $net $x }
}

set x_shift [expr {$x + 1.8}]
set y_shift 1.0
set k 0
foreach {name a b w l segments} $resistors {
    if {$name ni {xrs1 xrs2}} continue
    set y_res [expr {$y_shift + $l / $segments / 2.0 + 0.6}]
    lassign [resistor_chain $name $x_shift $y_res $w $l $segments 1.3] end_a end_b
    foreach net [list $a $b] end [list $end_a $end_b] {
        lassign $end ex ey
        set sy [expr {$ey + 1.0 + $k * $strap_pitch}]
        incr k
        vwire m2 $ex [expr {$ey - 0.15}] [expr {$sy + 0.25}] 0.2
        square via2 $ex $sy 0.2
        lappend strap_ends [list $net $sy [expr {$ex + 0.2}]]
    }
    set x_shift [expr {$x_shift + $segments * 1.3 + 1.0}]
}

# The first Metal3 track at or above y that keeps clear of every strap drawn so far
proc clear_track {y} {
    global strap_ends
    foreach end $strap_ends {
        if {abs([lindex $end 1] - $y) < 0.9} { return [clear_track [expr {$y + 0.1}]] }
    }
    return $y
}

# bypass caps one above the other, long and low so both fit under the folding row:
# top plate to the gate net, bottom plate to the input
set plate_w [expr {$cap_w + 1.2}]
set plate_l [expr {$cap_l + 1.2}]
set x_cap [expr {$x_shift + 2.5 + $plate_w / 2.0}]
set y_cap [expr {$plate_l / 2.0 + 0.5}]
foreach {name top bottom} {xcs2 gn inn xcs1 gp inp} {
    device cap_cmim $name $x_cap $y_cap w $cap_w l $cap_l
    set left_edge [expr {$x_cap - $plate_w / 2.0}]

    # bottom plate: Metal5 tab to a via stack down to Metal3
    set yb [clear_track [expr {$y_cap - 2.0}]]
    rect m5 [expr {$left_edge - 1.5}] [expr {$yb - 0.3}] [expr {$left_edge + 0.5}] [expr {$yb + 0.3}]
    stack [expr {$left_edge - 1.2}] $yb 3 5
    lappend strap_ends [list $bottom $yb [expr {$left_edge - 1.0}]]

    # top plate: TopMetal1 out past the bottom plate, a TopVia1 onto a Metal5 island
    set yt [clear_track [expr {$y_cap + 2.0}]]
    set island [expr {$left_edge - 2.0}]
    rect m6 [expr {$island - 0.7}] [expr {$yt - 0.82}] [expr {$x_cap - $cap_w / 2.0 + 1.0}] [expr {$yt + 0.82}]
    rect m5 [expr {$island - 0.4}] [expr {$yt - 0.4}] [expr {$island + 0.4}] [expr {$yt + 0.4}]
    square via5 $island $yt 0.62
    stack $island $yt 3 5
    lappend strap_ends [list $top $yt $island]

    set y_cap [expr {$y_cap + $plate_l + 2.0}]
}

# other resistors in one row above the transistors, ends taken to stubs above and below
set y_stub_low [expr {$height + 1.0}]
set res_l_max 0
foreach {name a b w l segments} $resistors {
    if {$name ni {xrd xrs1 xrs2}} { set res_l_max [expr {max($res_l_max, $l / $segments)}] }
}
set stub_count 0
foreach {name a b w l segments} $resistors { if {$name ni {xrd xrs1 xrs2}} { incr stub_count } }
set y_res [expr {$y_stub_low + $stub_count * $strap_pitch + 1.5 + $res_l_max / 2.0 + 0.6}]
set y_stub_high [expr {$y_res + $res_l_max / 2.0 + 0.6 + 1.5}]
set x 2.0
set low 0
set high 0
foreach {name a b w l segments} $resistors {
    if {$name in {xrd xrs1 xrs2}} continue
    lassign [resistor_chain $name $x $y_res $w $l $segments 1.3] end_a end_b
    foreach net [list $a $b] end [list $end_a $end_b] {
        lassign $end ex ey
        if {$ey > $y_res} {
            set sy [expr {$y_stub_high + $high * $strap_pitch}]
            incr high
            vwire m2 $ex [expr {$ey - 0.15}] [expr {$sy + 0.25}] 0.2
        } else {
            set sy [expr {$y_stub_low + $low * $strap_pitch}]
            incr low
            vwire m2 $ex [expr {$ey + 0.15}] [expr {$sy - 0.25}] 0.2
        }
        square via2 $ex $sy 0.2
        hwire m3 $sy -1.0 [expr {$ex + 0.2}] $strap_w
        lappend strap_ends [list $net $sy [expr {$ex + 0.2}]]
    }
    set x [expr {$x + $segments * 1.3 + 1.0}]
}
set height [expr {$y_stub_high + $high * $strap_pitch + 0.6}]

# trunks: one Metal4 line a net, left of the rows, with the source nets on the right
# Every trunk of a differential net has quiet trunks on both sides.
set trunk_order {vss inp vdd inn bias outp vcp outn vcn gp pr gn vref fp pf fn rp ap rn an sa da sb db cmfb_in cmfb_out}
set nets [lsort -unique [lmap end $strap_ends {lindex $end 0}]]
foreach net $nets {
    if {[lsearch $trunk_order $net] < 0 && ![dict exists $right_trunks $net]} { error "ota: net $net has no trunk place" }
}
set trunk_x [dict create]
set x -2.0
foreach net $trunk_order {
    if {[lsearch $nets $net] < 0} continue
    if {[dict exists $right_trunks $net]} continue
    dict set trunk_x $net $x
    set x [expr {$x - $trunk_pitch}]
}
foreach end $strap_ends {
    lassign $end net y x_end
    if {[dict exists $right_trunks $net]} {
        set tx [dict get $right_trunks $net]
        hwire m3 $y $x_end $tx $strap_w
    } else {
        set tx [dict get $trunk_x $net]
        hwire m3 $y $tx -1.0 $strap_w
    }
    via via3 $tx $y
}
set ports {inp inn outp outn vdd vss bias cmfb_out cmfb_in}
dict for {net tx} $trunk_x {
    set ys [concat {*}[lmap end $strap_ends {expr {[lindex $end 0] eq $net ? [lindex $end 1] : [list]}}]]
    set top [expr {[lsearch $ports $net] >= 0 ? $height + 0.5 : [tcl::mathfunc::max {*}$ys] + 0.3}]
    vwire m4 $tx [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] $top 0.3
}
dict for {net tx} $right_trunks {
    set ys [concat {*}[lmap end $strap_ends {expr {[lindex $end 0] eq $net ? [lindex $end 1] : [list]}}]]
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    vwire m4 $tx [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] $top 0.3
    dict set trunk_top $net $top
}

# ports on their trunks, the inputs at the top of theirs beside the input group
foreach port $ports {
    if {[dict exists $right_trunks $port]} {
        label_at $port m4 [dict get $right_trunks $port] [expr {[dict get $trunk_top $port] - 0.2}]
    } else {
        label_at $port m4 [dict get $trunk_x $port] [expr {$height + 0.3}]
    }
}

select top cell
puts "ota: [llength $nets] nets, bbox [box values]"
cd $out
save ota
gds write ota_magic.gds
quit -noprompt
