# cap_bank: common-centroid cap_cmim array, each unit with its resistor and switches beside it
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cap_bank.tcl
# writes cap_bank.mag and cap_bank_magic.gds into $OUT (default build/layout).

# sizes, from circuits/cap_bank.sp
set unit_side 3.22
set fixed_cells 5
set bits 5
set res_w 0.5
set res_l 9.6
set switch_w 2
set clamp_w 1
set gate_l 0.13

# array
set columns {p n n p n p p n}
set channel 7.0
set plate_gap 0.66
set line_w 0.3

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out

set groups [list f]
for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} { lappend groups b$i }
set count(f) $fixed_cells
for {set i 0} {$i < $bits} {incr i} { set count(b$i) [expr {1 << $i}] }

set plate [expr {$unit_side + 1.2}]
set half_plate [expr {$plate / 2.0}]
set half_top [expr {$unit_side / 2.0 - 0.2}]
set res_height [expr {$res_l + 1.22}]
set pitch_y [expr {max($plate + $plate_gap, $res_height + 0.68)}]
set pair_pitch [expr {2 * $plate + $channel + $plate_gap}]

source [file join [file dirname [info script]] draw.tcl]

proc nmos {name x y w} {
    global gate_l
    device sg13_lv_nmos $name $x $y w $w l $gate_l nf 1 viasrc 0 viadrn 0 viagate 0 botc 0
}

drc off
units microns
snap internal
cellname rename (UNNAMED) cap_bank
load cap_bank

# site assignment
# Each n unit sits in the next column of the same row as its p twin, so both halves see
# the same gradient and a slice's switches sit between its two units. The column pairs
# alternate pn, np, np, pn, so the p columns are the n columns turned half about the
# centre and both nodes see the same surroundings. Sites are dealt in quads of one site
# in each p column, on rows placed evenly about the middle row, so every group of a
# multiple of four has its centroid at the array centre. What is left over (bit 0 and
# bit 1) takes the middle row, bit 0 nearest the centre.
set per_side [expr {$fixed_cells + (1 << $bits) - 1}]
set rows [expr {($per_side + 3) / 4}]
if {$rows % 2 == 0} { incr rows }
set middle [expr {$rows / 2}]
set last_column [expr {[llength $columns] - 1}]
set p_columns [lsearch -all $columns p]
set n_columns [lsearch -all $columns n]
set twin [dict create]
foreach column $p_columns { dict set twin $column [expr {$column ^ 1}] }
if {[llength $p_columns] != 4 || [lsort [concat $p_columns [dict values $twin]]] ne [lsort -integer [lsearch -all $columns *]]} {
    error "cap_bank: the columns must be four twin pairs"
}
lassign $p_columns first_column second_column third_column fourth_column

set quads {}
for {set r 0} {$r < $middle} {incr r} {
    set mirror [expr {$rows - 1 - $r}]
    lappend quads [list [list $first_column $r] [list $second_column $mirror] [list $third_column $r] [list $fourth_column $mirror]]
    lappend quads [list [list $first_column $mirror] [list $second_column $r] [list $third_column $mirror] [list $fourth_column $r]]
}
set middle_quad [list [list $second_column $middle] [list $first_column $middle] [list $fourth_column $middle] [list $third_column $middle]]

set need_quads [dict create]
set rest_pairs {}
set rest_singles {}
foreach group [lreverse $groups] {
    dict set need_quads $group [expr {$count($group) / 4}]
    set left_over [expr {$count($group) % 4}]
    if {$left_over >= 2} { lappend rest_pairs $group }
    if {$left_over % 2} { lappend rest_singles $group }
}

# Deal the quads to the groups by largest deficit, so each group spreads over the array.
set given [dict create]
foreach group $groups { dict set given $group 0 }
set spare_quads {}
set k 0
foreach quad $quads {
    set best spare
    set best_deficit -1e9
    foreach group $groups {
        set wanted [dict get $need_quads $group]
        if {[dict get $given $group] >= $wanted} continue
        set deficit [expr {$wanted * ($k + 1.0) / [llength $quads] - [dict get $given $group]}]
        if {$deficit > $best_deficit} {
            set best $group
            set best_deficit $deficit
        }
    }
    if {$best eq "spare"} {
        lappend spare_quads $quad
    } else {
        dict incr given $best
    }
    foreach site $quad { set site_group([join $site ,]) $best }
    incr k
}
if {[tcl::mathop::+ {*}[dict values $given]] < [tcl::mathop::+ {*}[dict values $need_quads]]} {
    error "cap_bank: $per_side units a side do not fit $rows rows"
}

# Left-over pairs keep their two units on mirrored rows: the middle quad holds one pair
# between two singles, and spare quads take two pairs each.
set slots [list [list [lindex $middle_quad 0]] [lrange $middle_quad 1 2] [list [lindex $middle_quad 3]]]
foreach quad $spare_quads {
    lassign $quad first second third fourth
    lappend slots [list $first $fourth] [list $second $third]
}
set taken {}
foreach group $rest_pairs {
    set found ""
    foreach slot $slots { if {[llength $slot] == 2 && [lsearch -exact $taken $slot] < 0} { set found $slot; break } }
    if {$found eq ""} { error "cap_bank: no room left for the rest of group $group" }
    lappend taken $found
    foreach site $found { set site_group([join $site ,]) $group }
}
set free_sites {}
foreach slot $slots { if {[lsearch -exact $taken $slot] < 0} { lappend free_sites {*}$slot } }
foreach group $rest_singles site [lrange $free_sites 0 [expr {[llength $rest_singles] - 1}]] {
    if {$site eq ""} { error "cap_bank: no room left for the rest of group $group" }
    set site_group([join $site ,]) $group
}
foreach site [lrange $free_sites [llength $rest_singles] end] {
    if {![info exists site_group([join $site ,])]} { set site_group([join $site ,]) spare }
}
foreach site $middle_quad {
    if {![info exists site_group([join $site ,])]} { set site_group([join $site ,]) spare }
}

# geometry of a column and a row
proc site_x {column} {
    global pair_pitch plate channel
    expr {($column / 2) * $pair_pitch + ($column % 2) * ($plate + $channel)}
}
proc site_y {r} { global pitch_y; expr {$r * $pitch_y} }

# Slice in the channel of one column pair, at the row centre y. x is the channel's left
# edge. Each plate drops through a via stack to the top of its resistor; the bottom ends
# meet the switch between them and the clamps to vss.
set x_gl 2.0
set x_sw [expr {$channel / 2.0}]
set x_gr [expr {$channel - 2.0}]
set x_line {}
foreach offset {-1.35 -0.75 0.75 1.35 1.95} { lappend x_line [expr {$x_sw + $offset}] }
set y_head [expr {$res_l / 2.0 + 0.24}]
set y_switch [expr {-$y_head + 0.43 + $switch_w / 2.0}]
set y_clamp [expr {$y_switch + ($switch_w - $clamp_w) / 2.0}]
set y_gate [expr {$y_switch + $switch_w / 2.0 + 0.125}]
set y_tap [expr {-$pitch_y / 2.0}]

proc plate_drop {x_plate_edge x_res y side} {
    global y_head
    set inner [expr {$x_plate_edge - 0.5 * $side}]
    set outer [expr {$x_res + 0.3 * $side}]
    rect m5 [expr {min($inner, $outer)}] [expr {$y + 1.5}] [expr {max($inner, $outer)}] [expr {$y + $y_head + 0.2}]
    stack $x_res [expr {$y + $y_head}] 2 5
}

proc slice {name x y group} {
    global channel half_plate res_w res_l switch_w clamp_w x_gl x_sw x_gr x_line
    global y_head y_switch y_clamp y_gate y_tap
    set x_left [expr {$x + 0.75}]
    set x_right [expr {$x + $channel - 0.75}]
    device rppd ${name}_rl $x_left $y w $res_w l $res_l bar 0 guard 0
    device rppd ${name}_rr $x_right $y w $res_w l $res_l bar 0 guard 0
    plate_drop $x $x_left $y 1
    plate_drop [expr {$x + $channel}] $x_right $y -1

    # substrate tap and its drop to the vss line
    box [format %.3fum [expr {$x + 1.6}]] [format %.3fum [expr {$y + $y_tap - 0.15}]] \
        [format %.3fum [expr {$x + $channel - 1.6}]] [format %.3fum [expr {$y + $y_tap + 0.15}]]
    sg13g2::subconn_draw
    stack [expr {$x + $x_sw}] [expr {$y + $y_tap}] 1 4

    set y_bottom [expr {$y - $y_head}]
    if {$group eq "f"} {
        hwire m2 $y_bottom $x_left $x_right 0.2
        stack [expr {$x + $x_sw}] $y_bottom 2 4
        return
    }

    set xl [expr {$x + $x_gl}]
    set xs [expr {$x + $x_sw}]
    set xr [expr {$x + $x_gr}]
    nmos ${name}_gl $xl [expr {$y + $y_clamp}] $clamp_w
    nmos ${name}_sw $xs [expr {$y + $y_switch}] $switch_w
    nmos ${name}_gr $xr [expr {$y + $y_clamp}] $clamp_w

    # bottom plate nets, Metal2 at the resistor ends
    set y_stripe_switch [expr {$y + $y_switch - $switch_w / 2.0 - 0.025}]
    set y_stripe_clamp [expr {$y + $y_clamp - $clamp_w / 2.0 - 0.025}]
    # The switch reaches its clamps on Metal1, so no Metal2 runs between its two sides.
    foreach {clamp_x switch_x} [list [expr {$xl + 0.255}] [expr {$xs - 0.255}] [expr {$xr - 0.255}] [expr {$xs + 0.255}]] {
        vwire m1 $clamp_x [expr {$y_stripe_clamp + 0.1}] [expr {$y_bottom - 0.15}] 0.26
        vwire m1 $switch_x [expr {$y_stripe_switch + 0.1}] [expr {$y_bottom - 0.13}] 0.26
        hwire m1 $y_bottom $clamp_x $switch_x 0.26
        via via1 $clamp_x $y_bottom
    }
    hwire m2 $y_bottom $x_left [expr {$xl + 0.255}] 0.2
    hwire m2 $y_bottom [expr {$xr - 0.255}] $x_right 0.2

    # clamp sources down to the tap
    foreach sx [list [expr {$xl - 0.255}] [expr {$xr + 0.255}]] {
        vwire m1 $sx [expr {$y_stripe_clamp + 0.1}] [expr {$y + $y_tap}] 0.26
    }

    # gates to this bit's line
    set bit [string range $group 1 end]
    set line [expr {$x + [lindex $x_line $bit]}]
    hwire m1 [expr {$y + $y_gate}] [expr {$xl - 0.13}] [expr {max($xr + 0.13, $line)}] 0.16
    square m1 $line [expr {$y + $y_gate + 0.07}] 0.3
    stack $line [expr {$y + $y_gate + 0.07}] 1 3
}

# Spare site: its plates are shorted through a TopVia1 beside the plate, so it is no
# device and the array stays uniform.
proc spare_short {x y side} {
    global half_plate half_top
    set via_x [expr {$x + ($half_plate + 0.46) * $side}]
    set plate_edge [expr {$x + ($half_plate - 0.3) * $side}]
    set top_edge [expr {$x + ($half_top - 0.3) * $side}]
    set via_far [expr {$via_x + 0.31 * $side}]
    rect m5 [expr {min($plate_edge, $via_far)}] [expr {$y - 0.31}] [expr {max($plate_edge, $via_far)}] [expr {$y + 0.31}]
    square via5 $via_x $y 0.62
    set far [expr {$via_x + 0.73 * $side}]
    rect m6 [expr {min($top_edge, $far)}] [expr {$y - 0.82}] [expr {max($top_edge, $far)}] [expr {$y + 0.82}]
}

# capacitor array and slices
foreach key [lsort [array names site_group]] {
    lassign [split $key ,] column r
    set p_column $column
    set n_column [dict get $twin $column]
    set group $site_group($key)
    set y [site_y $r]
    foreach c [list $p_column $n_column] {
        device cap_cmim c_${c}_$r [site_x $c] $y w $unit_side l $unit_side
    }
    set left [expr {min($p_column, $n_column)}]
    set channel_x [expr {[site_x $left] + $half_plate}]
    if {$group eq "spare"} {
        spare_short [site_x $left] $y 1
        spare_short [site_x [expr {$left + 1}]] $y -1
        continue
    }
    slice s_${left}_$r $channel_x $y $group
}

# top plates, one TopMetal1 stripe a column
set y_first [site_y 0]
set y_last [site_y [expr {$rows - 1}]]
foreach column [concat $p_columns $n_columns] {
    vwire m6 [site_x $column] [expr {$y_first - $half_top}] [expr {$y_last + $half_top}] [expr {2 * $half_top}]
}

# dummy ring, both plates on vss
set ring_left [expr {[site_x 0] - $plate - $plate_gap}]
set ring_right [expr {[site_x $last_column] + $plate + $plate_gap}]
set y_ring_bottom [site_y -1]
set y_ring_top [site_y $rows]
set ring_x [list $ring_left]
foreach column [lsearch -all $columns *] { lappend ring_x [site_x $column] }
lappend ring_x $ring_right
set k 0
foreach x $ring_x {
    device cap_cmim d_bottom_$k $x $y_ring_bottom w $unit_side l $unit_side
    device cap_cmim d_top_$k $x $y_ring_top w $unit_side l $unit_side
    incr k
}
for {set r 0} {$r < $rows} {incr r} {
    device cap_cmim d_left_$r $ring_left [site_y $r] w $unit_side l $unit_side
    device cap_cmim d_right_$r $ring_right [site_y $r] w $unit_side l $unit_side
}
foreach {layer half} [list m5 $half_plate m6 $half_top] {
    foreach y [list $y_ring_bottom $y_ring_top] {
        hwire $layer $y [expr {$ring_left - $half}] [expr {$ring_right + $half}] [expr {2 * $half}]
    }
}
foreach x [list $ring_left $ring_right] {
    vwire m5 $x [expr {$y_ring_bottom - $half_plate}] [expr {$y_ring_top + $half_plate}] $plate
}

# The side dummies tie their top plates outward, so no vss TopMetal1 runs beside the
# outer columns, which belong to one side only.
for {set r 0} {$r < $rows} {incr r} {
    spare_short $ring_left [site_y $r] -1
    spare_short $ring_right [site_y $r] 1
}
set channel_centres {}
for {set column 0} {$column < $last_column} {incr column 2} {
    lappend channel_centres [expr {[site_x $column] + $half_plate + $channel / 2.0}]
}
foreach x $channel_centres {
    foreach y [list $y_ring_bottom $y_ring_top] { square via5 $x $y 0.62 }
}

# node buses on TopMetal2, p over the top row and n over the bottom row
set bus_left [expr {$ring_left - $half_plate - 6.0}]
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
label_at vss m6 $ring_left $y_ring_top

# bit lines and vss lines down every channel
# Every bit's gate runs the same path: one line in each channel and one bus below the ring.
set y_line_top [expr {$y_last + $pitch_y / 2.0}]
set y_bus0 [expr {$y_ring_bottom - $half_plate - 0.8}]
for {set i 0} {$i < $bits} {incr i} {
    set y_bus [expr {$y_bus0 - $i * 0.8}]
    foreach centre $channel_centres {
        set line [expr {$centre - $channel / 2.0 + [lindex $x_line $i]}]
        vwire m3 $line $y_line_top [expr {$y_bus - 0.25}] $line_w
        via via2 $line $y_bus
    }
    hwire m2 $y_bus [expr {$bus_left}] [expr {[lindex $channel_centres end] + $channel / 2.0}] 0.4
    label_at b$i m2 [expr {$bus_left + 0.3}] $y_bus
}
foreach centre $channel_centres {
    vwire m4 $centre [expr {$y_ring_top + 0.3}] [expr {$y_ring_bottom - 0.3}] $line_w
    via via4 $centre $y_ring_bottom
    via via4 $centre $y_ring_top
}

select top cell
puts "cap_bank: [array size site_group] site pairs, $rows rows, bbox [box values]"
cd $out
save cap_bank
gds write cap_bank_magic.gds
quit -noprompt
