# cap_bank: common-centroid cap_cmim array with its resistors and switches beside it
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cap_bank.tcl
# with OUT set to the folder that receives cap_bank.mag and cap_bank_magic.gds.

# sizes, from circuits/cap_bank.sp
set unit_side 3.34
set fixed_cells 12
set bits 5
set res_w 0.5
set res_l 7.3
set switch_w 2
set clamp_w 1
set gate_l 0.13

# array
set columns {p n n p p n n p}
set channel 3.9
set plate_gap 0.66
set track_pitch 0.6
set track_w 0.3

# bottom region
set bus_pitch 0.8
set bus_w 0.4
set res_pitch 1.0
set bit_gap 1.0

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out

# groups of one side, in track slot order
set groups [list f]
for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} { lappend groups b$i }
set count(f) $fixed_cells
for {set i 0} {$i < $bits} {incr i} { set count(b$i) [expr {1 << $i}] }

set plate [expr {$unit_side + 1.2}]
set half_plate [expr {$plate / 2.0}]
set half_top [expr {$unit_side / 2.0 - 0.2}]
set pitch_x [expr {$plate + $channel}]
set pitch_y [expr {$plate + $plate_gap}]

# drawing helpers, in microns
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# Vias below Metal5 are single 0.19 um cuts. Magic draws the metal of a contact no
# larger than the contact itself, so the wires around each one carry the enclosure.
proc via {type x y} {
    square $type $x $y 0.2
}

proc label_at {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Each generated cell is centred on its own origin. The first copy of a size is
# measured, and every copy is then placed by its centre.
proc device {kind name x y args} {
    global device_size
    set key [list $kind {*}$args]
    if {![info exists device_size($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$kind probe {*}$args
        select cell probe
        lassign [box values] llx lly urx ury
        set device_size($key) [list [expr {$urx - $llx}] [expr {$ury - $lly}]]
        delete
    }
    lassign $device_size($key) width height
    set x0 [expr {$x - $width / 2.0}]
    set y0 [expr {$y - $height / 2.0}]
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
    magic::gencell sg13g2::$kind $name {*}$args
}

proc unit_cap {name x y} {
    global unit_side
    device cap_cmim $name $x $y w $unit_side l $unit_side
}

drc off
units microns
snap internal
cellname rename (UNNAMED) cap_bank
load cap_bank

# site assignment
# Sites pair up by a half turn about the array centre, so every group placed in pairs
# has its centroid there. The columns of one side follow ABBA, and the n side copies the
# p side one column inward, so both halves see the same gradient. The odd singles (bit 0,
# and the fixed group if its count is odd) take the centre pair of the inner columns.
set per_side [expr {$fixed_cells + (1 << $bits) - 1}]
set rows [expr {($per_side + 3) / 4}]
set middle [expr {$rows / 2}]
set p_columns {}
set n_columns {}
foreach side $columns column [lsort -integer [lsearch -all $columns *]] {
    lappend ${side}_columns $column
}
lassign $p_columns outer_left inner_left inner_right outer_right
set last_column [expr {[llength $columns] - 1}]

set pairs {}
for {set r 0} {$r < $rows} {incr r} {
    foreach column [list $outer_left $inner_left] {
        set partner [list [expr {$last_column - $column}] [expr {$rows - 1 - $r}]]
        if {$column == $inner_left && $rows % 2 == 1 && $r == $middle} continue
        lappend pairs [list [list $column $r] $partner]
    }
}

set singles {}
set need_pairs {}
foreach group $groups {
    if {$count($group) % 2} { lappend singles $group }
    dict set need_pairs $group [expr {$count($group) / 2}]
}
set spare_pairs [expr {[llength $pairs] - [tcl::mathop::+ {*}[dict values $need_pairs]]}]
if {$spare_pairs < 0 || [llength $singles] > 2} {
    error "cap_bank: $per_side units a side do not fit $rows rows"
}
if {$rows % 2 == 0 && [llength $singles] > 0} {
    error "cap_bank: odd groups need an odd row count"
}

# Deal the pairs to the groups by largest deficit, so each group spreads over the array.
set total_pairs [llength $pairs]
set given [dict create]
foreach group $groups { dict set given $group 0 }
set k 0
foreach pair $pairs {
    set best ""
    set best_deficit -1e9
    foreach group $groups {
        set wanted [dict get $need_pairs $group]
        if {[dict get $given $group] >= $wanted} continue
        set deficit [expr {$wanted * ($k + 1.0) / $total_pairs - [dict get $given $group]}]
        if {$deficit > $best_deficit} {
            set best $group
            set best_deficit $deficit
        }
    }
    if {$best eq ""} { set best spare }
    if {$best ne "spare"} { dict incr given $best }
    foreach site $pair { set site_group(p,[join $site ,]) $best }
    incr k
}

# centre pair: the singles, else spares
set centre_left [list $inner_left $middle]
set centre_right [list $inner_right $middle]
lassign [concat $singles spare spare] first second
set site_group(p,[join $centre_left ,]) $first
set site_group(p,[join $centre_right ,]) $second

# n side, one column inward; its centre pair is mirrored so bit 0 sits on both sides of the middle
set inward [dict create $outer_left 1 $inner_left -1 $inner_right 1 $outer_right -1]
foreach key [array names site_group p,*] {
    lassign [split [string range $key 2 end] ,] column r
    set n_column [expr {$column + [dict get $inward $column]}]
    set site_group(n,$n_column,$r) $site_group($key)
}
set n_centre_left [expr {$inner_left + [dict get $inward $inner_left]}]
set n_centre_right [expr {$inner_right + [dict get $inward $inner_right]}]
set site_group(n,$n_centre_left,$middle) $second
set site_group(n,$n_centre_right,$middle) $first

proc site_x {column} { global pitch_x; expr {$column * $pitch_x} }
proc site_y {r} { global pitch_y; expr {$r * $pitch_y} }
proc slot_x {column group} {
    global groups half_plate track_pitch
    expr {[site_x $column] + $half_plate + 0.45 + [lsearch $groups $group] * $track_pitch}
}

# capacitor array
set track_top [dict create]
foreach key [lsort [array names site_group]] {
    lassign [split $key ,] side column r
    set group $site_group($key)
    set x [site_x $column]
    set y [site_y $r]
    unit_cap c_${side}_${column}_$r $x $y
    if {$group eq "spare"} {
        # Spare site: its plates are shorted through a TopVia1 beside the plate, so
        # it is no device and the array stays uniform.
        set via_x [expr {$x + $half_plate + 0.46}]
        rect m5 [expr {$x + $half_plate - 0.3}] [expr {$y - 0.31}] [expr {$via_x + 0.31}] [expr {$y + 0.31}]
        square via5 $via_x $y 0.62
        rect m6 [expr {$x + $half_top - 0.3}] [expr {$y - 0.82}] [expr {$via_x + 0.73}] [expr {$y + 0.82}]
        continue
    }
    set track_x [slot_x $column $group]
    rect m5 [expr {$x + $half_plate - 0.3}] [expr {$y - 0.2}] [expr {$track_x + 0.2}] [expr {$y + 0.2}]
    via via4 $track_x $y
    set track_key $side,$group,$column
    if {![dict exists $track_top $track_key] || [dict get $track_top $track_key] < $y} {
        dict set track_top $track_key $y
    }
}

# top plates, one TopMetal1 stripe a column
set y_first [site_y 0]
set y_last [site_y [expr {$rows - 1}]]
foreach column [concat $p_columns $n_columns] {
    vwire m6 [site_x $column] [expr {$y_first - $half_top}] [expr {$y_last + $half_top}] [expr {2 * $half_top}]
}

# dummy ring, both plates on vss
set ring_left -1
set ring_right [llength $columns]
set ring_bottom -1
set ring_top $rows
for {set column $ring_left} {$column <= $ring_right} {incr column} {
    foreach r [list $ring_bottom $ring_top] { unit_cap d_${column}_$r [site_x $column] [site_y $r] }
}
for {set r 0} {$r < $rows} {incr r} {
    foreach column [list $ring_left $ring_right] { unit_cap d_${column}_$r [site_x $column] [site_y $r] }
}
set x_ring_left [site_x $ring_left]
set x_ring_right [site_x $ring_right]
set y_ring_bottom [site_y $ring_bottom]
set y_ring_top [site_y $ring_top]
foreach {layer half} [list m5 $half_plate m6 $half_top] {
    foreach y [list $y_ring_bottom $y_ring_top] {
        hwire $layer $y [expr {$x_ring_left - $half}] [expr {$x_ring_right + $half}] [expr {2 * $half}]
    }
    foreach x [list $x_ring_left $x_ring_right] {
        vwire $layer $x [expr {$y_ring_bottom - $half}] [expr {$y_ring_top + $half}] [expr {2 * $half}]
    }
}
for {set column $ring_left} {$column < $ring_right} {incr column} {
    foreach y [list $y_ring_bottom $y_ring_top] {
        square via5 [expr {[site_x $column] + $pitch_x / 2.0}] $y 0.62
    }
}

# node buses on TopMetal2, p over the top row and n over the bottom row
set bus_left [expr {$x_ring_left - $half_plate - 6.0}]
foreach {side r} [list p [expr {$rows - 1}] n 0] {
    set y [site_y $r]
    set right 0
    foreach column [set ${side}_columns] {
        square via6 [site_x $column] $y 1.9
        set right [expr {max($right, [site_x $column] + 1.2)}]
    }
    hwire m7 $y $bus_left $right 2.4
    label_at $side m7 [expr {$bus_left + 1.2}] $y
}
label_at vss m6 $x_ring_left [site_y $middle]

# bottom region: plate buses, resistors, bit straps and switches
set y_bus0 [expr {$y_ring_bottom - $half_plate - 0.9}]
set bus_list {}
foreach side {p n} { foreach group $groups { lappend bus_list $side,$group } }
foreach name $bus_list {
    set bus_y($name) [expr {$y_bus0 - [lsearch $bus_list $name] * $bus_pitch}]
    set bus_span($name) {}
}
set y_res [expr {$bus_y([lindex $bus_list end]) - 1.0 - 4.26 - ($res_l - 7.3) / 2.0}]
set res_half [expr {$res_l / 2.0 + 0.28}]
set y_head_top [expr {$y_res + $res_half}]
set y_head_bottom [expr {$y_res - $res_half}]

set y_strap_p [expr {$y_head_bottom - 0.8}]
set y_strap_n [expr {$y_strap_p - 0.9}]
set y_row_a [expr {$y_strap_n - 0.6 - $switch_w / 2.0 - 0.275}]
set y_row_b [expr {$y_row_a - $switch_w / 2.0 - 0.275 - 0.5 - $clamp_w / 2.0 - 0.275}]
set y_tap_b [expr {$y_row_b - $clamp_w / 2.0 - 0.275 - 0.55}]
set y_row_c [expr {$y_tap_b - 0.7 - $clamp_w / 2.0 - 0.275}]
set y_tap_c [expr {$y_row_c - $clamp_w / 2.0 - 0.275 - 0.55}]
set y_vss [expr {$y_tap_c - 0.8}]
set y_pin [expr {$y_vss - 1.0}]

# gate head and source/drain stripes of a generated single-finger nmos, from its centre
proc gate_y {y w} { expr {$y + $w / 2.0 + 0.125} }
proc stripe_bottom {y w} { expr {$y - $w / 2.0 - 0.025} }

set region_width [expr {2 * $fixed_cells * $res_pitch}]
for {set i 0} {$i < $bits} {incr i} {
    set region_width [expr {$region_width + $bit_gap + (2 << $i) * $res_pitch}]
}
set centre_x [expr {([site_x 0] + [site_x $last_column]) / 2.0}]
set region_left [expr {$centre_x - $region_width / 2.0}]

proc resistor {name x plate_bus} {
    global res_w res_l y_res y_head_top bus_y bus_span
    device rppd $name $x $y_res w $res_w l $res_l bar 0 guard 0
    vwire m2 $x [expr {$y_head_top - 0.2}] [expr {$bus_y($plate_bus) + 0.25}] 0.2
    via via2 $x $bus_y($plate_bus)
    lappend bus_span($plate_bus) $x
}

# fixed pair resistors, straight down to vss
set x $region_left
foreach side {p n} {
    for {set k 0} {$k < $fixed_cells} {incr k} {
        set rx [expr {$x + $k * $res_pitch + 0.755}]
        resistor r_${side}_f_$k $rx $side,f
        vwire m2 $rx [expr {$y_head_bottom + 0.2}] [expr {$y_vss - 0.25}] 0.2
        via via1 $rx $y_tap_b
        via via1 $rx $y_tap_c
        via via2 $rx $y_vss
    }
    set x [expr {$x + $fixed_cells * $res_pitch}]
}

# bits
for {set i 0} {$i < $bits} {incr i} {
    set n_units [expr {1 << $i}]
    set spine_x [expr {$x + $bit_gap / 2.0}]
    set left [expr {$x + $bit_gap}]
    set right [expr {$left + 2 * $n_units * $res_pitch}]

    foreach side {p n} offset [list 0 $n_units] {
        for {set k 0} {$k < $n_units} {incr k} {
            set rx [expr {$left + ($offset + $k) * $res_pitch + 0.755}]
            resistor r_${side}_b${i}_$k $rx $side,b$i
            set strap [set y_strap_$side]
            vwire m2 $rx [expr {$y_head_bottom + 0.2}] [expr {$strap - 0.25}] 0.2
            via via2 $rx $strap
        }
    }
    hwire m3 $y_strap_p [expr {$left + 0.1}] [expr {$right - 0.1}] $bus_w
    hwire m3 $y_strap_n [expr {$left + 0.1}] [expr {$right - 0.1}] $bus_w

    # Switch between the plates in row a, clamps to vss in rows b and c, one of each in every 2 um cell
    for {set k 0} {$k < $n_units} {incr k} {
        set cell [expr {$left + 2 * $k * $res_pitch}]
        set xa [expr {$cell + 0.5}]
        set xb [expr {$cell + 1.5}]
        device sg13_lv_nmos s_b${i}_$k $xa $y_row_a w $switch_w l $gate_l nf 1 viasrc 0 viadrn 0 viagate 0 botc 0
        device sg13_lv_nmos g_p_b${i}_$k $xb $y_row_b w $clamp_w l $gate_l nf 1 viasrc 0 viadrn 0 viagate 0 botc 0
        device sg13_lv_nmos g_n_b${i}_$k $xb $y_row_c w $clamp_w l $gate_l nf 1 viasrc 0 viadrn 0 viagate 0 botc 0

        set bottom_a [stripe_bottom $y_row_a $switch_w]
        set bottom_b [stripe_bottom $y_row_b $clamp_w]
        set bottom_c [stripe_bottom $y_row_c $clamp_w]
        foreach {sx y_from strap} [list \
                [expr {$xa - 0.255}] $bottom_a $y_strap_p \
                [expr {$xa + 0.255}] $bottom_a $y_strap_n \
                [expr {$xb - 0.255}] $bottom_b $y_strap_p \
                [expr {$xb + 0.255}] $bottom_c $y_strap_n] {
            via via1 $sx [expr {$y_from + 0.2}]
            vwire m2 $sx [expr {$y_from + 0.05}] [expr {$strap + 0.25}] 0.2
            via via2 $sx $strap
        }
        vwire m1 [expr {$xb + 0.255}] [expr {$bottom_b + 0.1}] $y_tap_b 0.26
        vwire m1 [expr {$xb - 0.255}] [expr {$bottom_c + 0.1}] $y_tap_c 0.26
    }

    # gate straps to the spine; every spine has the same length
    foreach y [list [gate_y $y_row_a $switch_w] [gate_y $y_row_b $clamp_w] [gate_y $y_row_c $clamp_w]] {
        hwire m1 $y $spine_x [expr {$right - 0.37}] 0.16
        square m1 $spine_x $y 0.3
        via via1 $spine_x $y
    }
    vwire m2 $spine_x [expr {[gate_y $y_row_a $switch_w] + 0.15}] $y_pin 0.2
    label_at b$i m2 $spine_x [expr {$y_pin + 0.1}]

    set x $right
}
set region_right $x

# substrate taps under rows b and c, and the vss strap
foreach y [list $y_tap_b $y_tap_c] {
    box [format %.3fum [expr {$region_left + 0.3}]] [format %.3fum [expr {$y - 0.15}]] \
        [format %.3fum [expr {$region_right - 0.3}]] [format %.3fum [expr {$y + 0.15}]]
    sg13g2::subconn_draw
}
set vss_left [expr {min($region_left, $x_ring_left - 0.5)}]
set vss_right [expr {max($region_right, $x_ring_right + 0.5)}]
hwire m3 $y_vss $vss_left $vss_right $bus_w
foreach x [list $x_ring_left $x_ring_right] {
    vwire m4 $x [expr {$y_vss - 0.25}] [expr {$y_ring_bottom + 0.25}] 0.3
    via via3 $x $y_vss
    via via4 $x $y_ring_bottom
}

# plate tracks down the channels to their buses
dict for {track_key y_top} $track_top {
    lassign [split $track_key ,] side group column
    set track_x [slot_x $column $group]
    set y_bus $bus_y($side,$group)
    vwire m4 $track_x [expr {$y_top + 0.2}] [expr {$y_bus - 0.25}] $track_w
    via via3 $track_x $y_bus
    lappend bus_span($side,$group) $track_x
}
foreach name $bus_list {
    set xs [lsort -real $bus_span($name)]
    hwire m3 $bus_y($name) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $bus_w
}

select top cell
puts "cap_bank: [llength [array names site_group]] sites, $rows rows, bbox [box values]"
cd $out
save cap_bank
gds write cap_bank_magic.gds
quit -noprompt
